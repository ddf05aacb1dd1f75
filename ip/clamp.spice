* clamp: shunt overvoltage clamp of the store, knee set by its own reference
.subckt clamp VRECT VSS NB

* ripple filter for the ladder, ~2 ns
xrf VRECT quiet VSS sky130_fd_pr__res_high_po w=0.35 l=11

* ladder: two equal diodes in their own wells, so half = VRECT/2 by count
* l=0.5 carries ~3 nA at ss_cold, against ~0.1 uA at ff_hot (1.5 V)
xs1 half half quiet quiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 VSS VSS half half sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* caps hold the ratio on edges and while the diodes settle (microseconds at ss_cold), with the charge xch
* sends through xrh; xc2 is sized by a run so that half starts at VRECT/2 after a fast charge
xc1 quiet half sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xc2 half VSS sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3

* lead: sense jumps with a fast rise of VRECT and returns to half in ~40 ns
* xrc keeps the RF ripple off the lead
xrc VRECT lead VSS sky130_fd_pr__res_high_po w=0.35 l=9
xch lead sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrh half sense VSS sky130_fd_pr__res_high_po w=0.35 l=200

* local reference: an NMOS Vgs, which falls with temperature and a fast process, plus I R from the NB
* current, which rises with both, so their sum holds over the corners
xkn mirror NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd mirror mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp1 local mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp2 local mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the mirror's gate to VRECT on a fast edge
xkc VRECT mirror sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* six equal units, ~1.4 Mohm, I R ~0.16 V
xkr1 local join1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xkr2 join1 join2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xkr3 join2 join3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xkr4 join3 join4 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xkr5 join4 join5 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xkr6 join5 diode VSS sky130_fd_pr__res_high_po w=0.35 l=250
* the VREF diode's unit, at about its current density
xkg diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair: trips at 2 I(mc) = 24 I(mv), with mc twice mv, so sense = local + nVt ln 6 (~85 mV)
xmc1 pullup sense tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 pullup sense tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv refleg local tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail from the local reference, ~30 nA at tt; on half it drew uA below the knee at ff_hot
xmt1 tail local stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2 stack local VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* edge boost: xbd passes xcb's current on a rising store, and eight copies add it to the tail
* ripple only pumps boost below ground, so nothing flows at rest
xcb quiet boost sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbd boost boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt1 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt2 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt3 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt4 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt5 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt6 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt7 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt8 surge boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no tail at all until the local reference is up, so the pair cannot lift the gate on a start
xbe tail local surge VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pull-up of the gate, 2 I(mc)
xpd pullup pullup VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1 gate pullup VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 gate pullup VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down of the gate, 2 x 12 = 24 I(mv); the low first ratio keeps the idle draw at 3 I(tail)
xpv refleg refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1 pulldown refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2 pulldown refleg VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd pulldown pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng1 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng2 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng3 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng4 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng5 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng6 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng7 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng8 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng9 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng10 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng11 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng12 gate pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate held low while NB is off
* nobias rises with VRECT through xcf and leaks up through xfl, and one NB unit clears it
xfl nobias VRECT VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf VRECT nobias sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfn nobias NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdf gate nobias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up hold
* Cc would lift the gate while the empty store charges, so xhold clamps it until half turns xdet on
xchl VRECT hold sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xdet hold half VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold gate hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt, > 10 mA at gate = 1 V (ss_cold); six 10 um fingers, no matching at stake
xsh VRECT gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
* Cc = 300 fF, proportional path of the loop
xcc VRECT gate sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

.ends clamp
