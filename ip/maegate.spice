* maegate: 433.92 MHz differential RF-to-DC power front end (top level only; each block is its own file).
*
* Pins
*   RFP RFN  differential RF from the coil (AC-coupled by the coil; the rectifier sets their DC level)
*   VRECT    the store: rectifier output, 32 pF MIM, supply of every block
*   VOUT     switched supply to the implant load
*   RSTN     power-on reset, active low, driven from VOUT
*   EN       load enable, VRECT-domain CMOS input
*   VSS      ground and substrate
*
* Internal signals
*   VREF   reference voltage, 0.425 V nominal, valid from VRECT >= 0.65 V
*   NB     gate of the reference's NMOS mirror: a written-out nfet_01v8 w=1 l=4 on NB sinks I_unit = 50 nA (tt)
*   REFOK  high (VRECT level) only while the reference current is above ~75% of its settled value
*   TAP    VRECT/2 from a stack of two identical diode-connected PMOS
*   DEC    the reset decision: high = released, low = asserted (the default with no bias)
*
* Wire loads: estimated as plain C, 5 fF on RF nets and VRECT, 1 fF on the others, until the block is drawn.

.subckt maegate RFP RFN VRECT VOUT RSTN EN VSS
xrect  RFP RFN VRECT VSS rect
xclamp VRECT VSS NB clamp
xref   VRECT VSS VREF NB REFOK ref
xdiv   VRECT VSS TAP div
xpor   VRECT VOUT VSS TAP VREF NB REFOK EN DEC RSTN por
xlsw   VRECT VOUT DEC EN VSS lsw
* store: 32 pF of MIM (2 fF/um2), 16 plates of 31.6 x 31.6 um; no matching at stake, so one device with m
xstore VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=16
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
