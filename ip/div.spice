* div: TAP = 5/8 of VRECT for the reset comparator

.subckt div VRECT VSS TAP

* eight equal sections of ~0.75 Mohm, 200 nA at 1.2 V tt and still ~120 nA at 0.8 V ss_cold, so TAP
* holds its ratio through a burst at every corner
xr1 VSS    lower1 VSS sky130_fd_pr__res_high_po w=0.35 l=750
xr2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=0.35 l=750
xr3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=0.35 l=750
xr4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=0.35 l=750
xr5 lower4 TAP    VSS sky130_fd_pr__res_high_po w=0.35 l=750
xr6 TAP    upper1 VSS sky130_fd_pr__res_high_po w=0.35 l=750
xr7 upper1 upper2 VSS sky130_fd_pr__res_high_po w=0.35 l=750
xr8 upper2 VRECT  VSS sky130_fd_pr__res_high_po w=0.35 l=750

* fast edges split by capacitance in the same 5:3 ratio; the upper MIM is trimmed for the resistors'
* own capacitance and the comparator's input gates on TAP
xctop TAP VRECT sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcbot TAP VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

cw_lower1 lower1 VSS 1f
cw_lower2 lower2 VSS 1f
cw_lower3 lower3 VSS 1f
cw_lower4 lower4 VSS 1f
cw_upper1 upper1 VSS 1f
cw_upper2 upper2 VSS 1f
.ends div
