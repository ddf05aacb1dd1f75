* lsw: load switch of maegate, with the dummy load that stands in for the load while reset is asserted

.subckt lsw VRECT VOUT DEC EN VSS

* ---- gate = nand(DEC, EN)
* DEC's pull-up: 40 um with nothing in series. On a brown-out the gate must follow a VRECT falling at
* 3 V/us against its own ~1.5 pF dragging it down with VRECT and VOUT (~5 uA), down to VRECT ~0.6 V.
xpd gate DEC VRECT VRECT sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* EN's pull-up through ~6 kohm (0.69 x 13 um): slower than RSTN's path on purpose, so on EN low RSTN
* falls first
xpe slow EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xre slow gate VSS sky130_fd_pr__res_high_po w=0.69 l=13
xna gate  DEC stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb stack EN  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- the switch
* 960 um at minimum L: at ss_cold its Ron climbs steeply below 0.9 V, and with 640 um VOUT had fallen to
* 91% of VRECT at RF off before the reset. Drawn as 96 fingers of 10 um, no matching at stake, so m=.
xsw VOUT gate VRECT VRECT sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=96

* ---- dummy load while DEC is low
xd1p asserted DEC VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n asserted DEC VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ~10 kohm (8.8 to 11 kohm over corners)
xrd VRECT dummy VSS sky130_fd_pr__res_high_po w=0.69 l=20
* 80 um: a few hundred ohm down to VRECT = 0.6 V, so the store keeps emptying at a low VRECT
xdn dummy asserted VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- wire loads
cw_vrect    VRECT    VSS 5f
cw_vout     VOUT     VSS 5f
cw_gate     gate     VSS 1f
cw_slow     slow     VSS 1f
cw_stack    stack    VSS 1f
cw_asserted asserted VSS 1f
cw_dummy    dummy    VSS 1f
.ends lsw
