* maegate: 433.92 MHz differential RF-to-DC power front end, top level

.subckt maegate RFP RFN VRECT VOUT RSTN EN VSS

* blocks
xrect  RFP RFN VRECT VSS rect
xclamp VRECT VSS NB clamp
xref   VRECT VSS VREF NB REFOK ref
xdiv   VRECT VSS TAP div
xpor   VRECT VOUT VSS TAP VREF NB REFOK EN DEC RSTN por
xlsw   VRECT VOUT DEC EN VSS lsw

* store: 32 pF of MIM (2 fF/um2), 16 plates of 31.6 x 31.6 um; no matching at stake, so one device with m
xstore VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16

* wire loads of the top-level nets, estimated until the top is drawn
cw_rfp   RFP   VSS 5f
cw_rfn   RFN   VSS 5f
cw_vrect VRECT VSS 5f
cw_vout  VOUT  VSS 1f
cw_rstn  RSTN  VSS 1f
cw_en    EN    VSS 1f
cw_vref  VREF  VSS 1f
cw_nb    NB    VSS 1f
cw_refok REFOK VSS 1f
cw_tap   TAP   VSS 1f
cw_dec   DEC   VSS 1f
.ends maegate
