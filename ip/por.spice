* por: reset detector (decision DEC, reset RSTN)

.subckt por VRECT VOUT VSS TAP VREF NB REFOK EN DEC RSTN

* A fall too fast for the comparator (RF off into the load) is caught by the brown-out path, a lag
* detector AND a level pair, so a fall that ends higher (an amplitude step, the end of an overvoltage)
* does not assert.

* ---- comparator, stage 1
* tail: eight units of the reference's NB (~400 nA tt): what the falling decision on a slow fall
* needs (about 15 mV of VRECT late at 20 mV/us); the tail sits at ~50 mV of VDS, so it starves a little
xmt1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt7 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt8 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input units 8/0.5 in weak inversion: the trips are TAP = VREF + nVt*ln(4/2) asserted and
* VREF + nVt*ln(1/2) released, about +-25 mV at TAP, 80 to 100 mV of hysteresis at VRECT
xmia n1 TAP  tail  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmib n1 TAP  tail  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmra n2 VREF tail  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrb n2 VREF steer VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrc n2 VREF steer VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrd n2 VREF steer VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* steering switch, closed while asserted; ~1 mV of drop at the tail current
xmsw steer asserted tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror 30/0.15: short for headroom (long pfet_01v8 need ~0.7 V of Vsg), 4.5 um2 for matching
xmla n2 n2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmlb n1 n2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* held in its asserted state (n1 up, out down) until refready, so that every release is a decision
* against the rising trip. Starved of NB near the bottom of the range (NB still half-way 1 us into a
* 1.1 V burst), n1 slews at ~20 mV/us and kept the released state it powers up in, while VREF > TAP
xmpre n1  refready VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpro out refwb    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- comparator, stage 2: n1 against n2
xm8 n8  n2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9 out n1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.25:1, so n1 = n2 reads asserted (out low)
xm10 n8  n8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 out n8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* ---- steering: asserted = not out
xs1p asserted out VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n asserted out VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- brown-out: a fast fall (lag detector) below ~0.95 V (level pair) asserts, no bias in its path
* delayed is VRECT through 0.5 Mohm and 1 pF (0.5 us); it powers the lag detector's gates
xrd VRECT delayed VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcd delayed VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* bias: one unit through eight diodes puts bias a weak-inversion Vsg below VRECT; the MIM keeps it
* there through a fast fall
xmbn bias NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg0 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg1 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg3 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg4 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg5 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg6 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg7 bias bias VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcg bias VRECT sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* one copy from delayed against two units (each diode above carries an eighth): lag rises once delayed
* stands ~120 mV above VRECT, a fall faster than ~0.25 V/us; four copies (~70 mV) fired on the 50 to 80 mV
* sag of the store after the peak of a burst near 1.2 V
xml0 lag bias delayed delayed sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmln0 lag NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln1 lag NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steady = not lag, skewed low so a slowly rising lag trips it early; falling = not steady
xmdp steady lag delayed delayed sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn steady lag VSS     VSS     sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfp falling steady delayed delayed sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfn falling steady VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* once fired, two more copies join through a switch, so the detector holds through the fall
xmh0 hold bias delayed delayed sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh1 hold bias delayed delayed sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhs lag steady hold delayed sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* supply is VRECT through 0.1 Mohm and 2 pF (0.2 us): it powers the level pair and the brown-out
* gates, still ~0.2 V above VRECT while VRECT passes 0.9 V on a fall
xrs VRECT supply VSS sky130_fd_pr__res_high_po w=0.35 l=108
xcs supply VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* level pair, NMOS, on supply: two TAP units against eight VREF units mirrored 1:2 into low, so low is
* pulled up while TAP < VREF + nVt*ln(8), VRECT below ~0.95 V at tt. Its tail only conducts while
* falling (a few uA), so the pair decides in a few ns and costs nothing at rest. After an overvoltage
* the lag detector is still firing when RF goes off, so the pair starts balanced near its level: the
* 1:2 mirror and the wide tail make it rise ~0.1 V sooner there.
xmpt0 low  TAP   ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt1 low  TAP   ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr0 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr1 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr2 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr3 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr4 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr5 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr6 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr7 lmir VREF  ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpm0 lmir lmir pairsup supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpm1 low  lmir pairsup supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpm2 low  lmir pairsup supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmptail ntail falling VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* at rest the mirror's supply is switched off, its gate parked on a replica diode at ~10 nA and low held
* down, so the pair draws nothing and starts just under its working point. A gate left floating low
* lifted low for a few ns at turn-on, which the latch kept (a false reset at an overvoltage's end); one
* held at supply took ~70 ns to come down at ss_cold (the reset at 0.6 V on RF off)
xmpsw pairsup steady supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrep  replica replica supply supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrepn replica NB      VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpoff lmir    steady  replica VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprst low steady VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* brownb = nand(low, falling): both the fall and the level; brown = not brownb, both on supply
xb1pa brownb low     supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1pb brownb falling supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1na brownb low     bstack VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1nb bstack falling VSS    VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p brown brownb supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n brown brownb VSS    VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch: low held up once brownb falls, so the pair regenerates through its level. It runs from pairsup,
* so it lets go when the fall ends: from supply it held for as long as supply stood, and a brown-out at
* power-up kept the reset asserted at 1.2 V in one ff_hot sample.
xmlatch low brownb pairsup supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* brown also pulls the comparator's output to asserted, so its steering holds the reset after the fall
* until VRECT is back above the rising trip
xmbo out brown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* brown pulls DEC and RSTN down itself; it swings to supply, above VRECT in a fall
xmbd DEC  brown VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbr RSTN brown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- REFOK's wait: refready rises ~0.25 us after REFOK, by when VREF has come within a few % of its
* value; emptied in ~1 ns whenever REFOK falls, so every rise gives a fresh wait. REFOK itself only drives a
* gate: its pull-up is a mirror copy of ~0.1 uA
xw0p refokb REFOK VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw0n refokb REFOK VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1p refbuf refokb VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw1n refbuf refokb VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwr refbuf refdel VSS sky130_fd_pr__res_high_po w=0.35 l=800
xwc refdel VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xwd refdel refokb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw2p refwb refdel VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw2n refwb refdel VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3p refready refwb VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw3n refready refwb VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- decision: held = nand(out, REFOK, refready, brownb); decision = not held
xd1pa held out    VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1pb held REFOK  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1pc held brownb VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1pd held refready VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1na held   out    hstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1nb hstack REFOK  hlow   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1nc hlow   brownb hwait  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1nd hwait  refready VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p decision held VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n decision held VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DEC two gates after held, so RSTN (from held directly) always falls first
xd3p decb decision VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3n decb decision VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4p DEC decb VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4n DEC decb VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- RSTN
* switched = nand(DEC, EN): low while the switch is closed
xr1pa switched DEC VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1pb switched EN  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1na switched DEC sstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1nb sstack   EN  VSS    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p closed switched VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2n closed switched VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* delay: 190 kohm * 0.5 pF, so RSTN rises 60 to 120 ns after the switch closes
xrdl closed delay VSS sky130_fd_pr__res_high_po w=0.35 l=190
xcdl delay VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* emptied in ~1 ns whenever the switch opens, so every closing gives a fresh delay
xmdis delay switched VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3p waiting delay VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr3n waiting delay VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RSTN = nor(switched, waiting, held), powered from VOUT (own well on VOUT)
xr4pa ra       switched VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4pb rb       waiting  ra   VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4pc RSTN     held     rb   VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4na RSTN switched VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4nb RSTN waiting  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4nc RSTN held     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wire loads
cw_tail     tail     VSS 1f
cw_n1       n1       VSS 1f
cw_n2       n2       VSS 1f
cw_steer    steer    VSS 1f
cw_n8       n8       VSS 1f
cw_out      out      VSS 1f
cw_asserted asserted VSS 1f
cw_delayed  delayed  VSS 1f
cw_bias     bias     VSS 1f
cw_lag      lag      VSS 1f
cw_steady   steady   VSS 1f
cw_falling  falling  VSS 1f
cw_hold     hold     VSS 1f
cw_supply   supply   VSS 1f
cw_ntail    ntail    VSS 1f
cw_pairsup  pairsup  VSS 1f
cw_replica  replica  VSS 1f
cw_low      low      VSS 1f
cw_lmir     lmir     VSS 1f
cw_brownb   brownb   VSS 1f
cw_bstack   bstack   VSS 1f
cw_brown    brown    VSS 1f
cw_held     held     VSS 1f
cw_hstack   hstack   VSS 1f
cw_hlow     hlow     VSS 1f
cw_decision decision VSS 1f
cw_decb     decb     VSS 1f
cw_switched switched VSS 1f
cw_sstack   sstack   VSS 1f
cw_closed   closed   VSS 1f
cw_delay    delay    VSS 1f
cw_waiting  waiting  VSS 1f
cw_ra       ra       VSS 1f
cw_rb       rb       VSS 1f
.ends por
