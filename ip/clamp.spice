* clamp: shunt overvoltage clamp of the store, knee at three times VREF plus a ratio offset
*
* VRECT/3 from a diode ladder is compared with VREF by an NMOS pair whose tail grows with the tap, so the knee
* (about 1.6 V) follows VREF and a weak-inversion ratio, not a threshold, and the drive grows fast above it. The
* pair's currents pull the shunt gate up and down through mirrors, and the gate integrates their difference.
* Cc from VRECT to the gate is the fast proportional path of the loop.
.subckt clamp VRECT VSS NB VREF

* ripple filter for the ladder, ~2 ns
xrf VRECT quiet VSS sky130_fd_pr__res_high_po w=0.35 l=11

* ladder: equal diodes in their own wells, so tap1 = VRECT/3 by count
xs1 tap2 tap2 quiet quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 tap1 tap1 tap2 tap2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 VSS VSS tap1 tap1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the same ratio for fast edges: xc3 = xc1 + 2 xch less the sense node's gates,
* so the charge xch sends through xrh does not move tap1 off VRECT/3
xc1 quiet tap2 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xc2 tap2 tap1 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xc3 tap1 VSS sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1

* lead: sense jumps with a fast rise of VRECT and returns to tap1 in ~40 ns
* xrc keeps the RF ripple off the lead
xrc VRECT lead VSS sky130_fd_pr__res_high_po w=0.35 l=9
xch lead sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrh tap1 sense VSS sky130_fd_pr__res_high_po w=0.35 l=200

* pair: trips at 2 I(mc) = 24 I(mv), with mc twice mv, so sense = VREF + nVt ln 6 (~70 mV)
xmc1 pullup sense tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 pullup sense tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the only gate on VREF, 0.7 um2
xmv refleg VREF tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail on the tap: nA below the knee, uA on an overvoltage edge
xmt1 tail sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release tail: two NB units join the tail while the gate is up, to keep the pull-down alive at a low tap
xsw tail gate spare VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx1 spare NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx2 spare NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up of the gate, 2 I(mc)
xpd pullup pullup VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1 gate pullup VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 gate pullup VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down of the gate, 4 x 6 = 24 I(mv)
xpv refleg refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1 pulldown refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2 pulldown refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc3 pulldown refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc4 pulldown refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd pulldown pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng1 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng2 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng3 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng4 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng5 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng6 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate held low while NB is off
* nobias rises with VRECT through xcf and leaks up through xfl, and one NB unit clears it
xfl nobias VRECT VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf VRECT nobias sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfn nobias NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdf gate nobias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up hold
* Cc would lift the gate while the empty store charges, so xhold clamps it until tap2 turns xdet on
xchl VRECT hold sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xdet hold tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold gate hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt, > 10 mA at gate = 1 V (ss_cold); six 10 um fingers, no matching at stake
xsh VRECT gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
* Cc = 300 fF, proportional path of the loop
xcc VRECT gate sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

.ends clamp
