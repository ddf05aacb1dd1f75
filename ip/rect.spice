* rect: cross-coupled bootstrap rectifier with dynamic threshold compensation
.subckt rect RFP RFN VRECT VSS

* cross-coupled NMOS pair
* 40/0.15 in 8 fingers of 5 um, drains inside so the pin sees less junction
* junctions as drawn, with the row's end sources on M1
xm1  RFP RFN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=8.05 pd=42.64 ps=53.22
xm2  RFN RFP VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=6.6 pd=42.64 ps=42.64

* PMOS pass devices
* 120/0.15 in 24 fingers, for ~1 mA crests from the 100 ohm source
* junctions as drawn, with the row's end sources on M3
xm3  RFP CP VRECT VRECT sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=19.8 as=21.25 pd=127.92 ps=138.5
xm4  RFN CN VRECT VRECT sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=19.8 as=19.8 pd=127.92 ps=127.92

* diode-connected baseline devices
* 1/0.15, so about 1 uA of feed puts the gate's floor some 0.8 V under VRECT
xm7  CP CP VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xm8  CN CN VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* RF-gated feed
* 100 kohm caps the feed near 4 uA while M9 is on
xrp  CP FEEDP VSS sky130_fd_pr__res_high_po w=0.35 l=107.7
xrn  CN FEEDN VSS sky130_fd_pr__res_high_po w=0.35 l=107.7
* 2/0.15, so the feed still flows at ss_cold, where the gate's crest of about 0.7 V barely clears Vth
xm9  FEEDP RFGATEP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.62 as=0.62 pd=4.62 ps=4.62
xm10 FEEDN RFGATEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.62 as=0.62 pd=4.62 ps=4.62

* feed gates
* The M9/M10 gates are AC-coupled from the pins (0.1 pF, 200 kohm, 20 ns) so that a pin left at VRECT with
* no RF cannot hold the feed on and drain the store.
xccp RFGATEP RFP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn RFGATEN RFN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrbp RFGATEP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215.4
xrbn RFGATEN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215.4

* baseline capacitors
* one 10 x 10 um unit, 0.2 pF as in the source
xcp  CP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn  CN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* opposite-pin coupling
* An addition to the specified network. Two units from the opposite pin swing each gate by about half of
* that pin, so the pass device is driven hard at its crest and held off near VRECT while it blocks. With the
* baseline unit in the ratio, the gate stays within 1.8 V of its drain at 1.8 V amplitude.
xcouplep1 CP RFN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouplep2 CP RFN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouplen1 CN RFP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouplen2 CN RFP sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up paths
* 1/0.15, a threshold drop from pin to VRECT before any gate is driven
xm5  VRECT VRECT RFP VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
xm6  VRECT VRECT RFN VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62

* pin level with no RF
* 0.42/8, about 0.1 uA while a pin swings
xm11 RFP VRECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.13 as=0.13 pd=1.46 ps=1.46
xm12 RFN VRECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.13 as=0.13 pd=1.46 ps=1.46

* gate keepers
* 0.42/4, return CP and CN to VRECT with no RF so the pass devices end fully off
xm13 CP VSS VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.13 as=0.13 pd=1.46 ps=1.46
xm14 CN VSS VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends rect
