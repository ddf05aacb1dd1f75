# maegate: design notes

Each design failure met while building, with its cause and fix, and each recorded attempt at a limit that
was still missed. Figures name the run that made them. "Development run" means a deck outside the project:
the block alone in ngspice with the kit's combined models at the named corner (tt 27 C; ss_cold: ss, 0 C,
res/cap high; ff_hot: ff, 70 C, res/cap low); the project's benches are named by their `signoff sim` command.

## rect

### R-1. The gate network as first drawn in the plan loses to a plain cross-coupled rectifier (replaced by R-5)
- Seen: the plan's wiring (pass-device gate CP held by a MIM to VSS, baseline set by the diode-connected M7
  from VRECT, pulled down by the RF-gated M9 through RP) gave VCR 69 to 72% and PCE 54 to 66% at tt
  (development run: rect, coil, 32 pF, 10 kohm, 1.5 V, M1-M4 20/0.15, M7 2.5/0.15, RP 100 kohm, CP 0.21 pF),
  while the same devices with each PMOS gate tied to the opposite pin gave 78.1% and 62.4%.
- Cause: a MIM to VSS makes CP a DC node (RP*CP = 21 ns, nine RF cycles). M9 pulls it to ~0.4 V, so the pass
  device has only ~0.85 V of gate drive while it conducts and is still on (Vsg ~0.65 V) while its pin is low:
  the reverse current returns charge from the store to the coil every cycle.
- Fix: the MIM couples the opposite pin onto the gate (a bootstrap capacitor), and the diode-connected device
  with its RF-gated feed sets the gate's baseline one |Vth| below VRECT. The gate now swings with the RF
  around a compensated baseline: on hard while the pin conducts, above VRECT while it blocks. Same devices:
  VCR 74.2%, PCE 74.1% at tt. This is the specification's "parallel capacitor holds the baseline" read as the
  bootstrap capacitor, which holds the baseline's offset from the RF; the architecture's "CP/CN to VSS" is
  not followed.

### R-2. The bootstrap rectifier with the source's ratios misses 75% on this kit (review R8)
- Seen: M1-M4 at 20/0.15 with the bootstrap gate network: VCR 74.2% at tt (development run as above).
- Cause: the 100 ohm source and the peak currents; the pass devices' on-resistance is still a large share.
- Fix: M1/M2 30/0.15, M3/M4 80/0.15, bootstrap MIMs 20 x 20 um: VCR 82.1 / 82.0 / 81.4% and PCE 76.8 / 79.4 /
  71.3% at tt / ss_cold / ff_hot (development run, rect alone). Wider pass devices gained under a point more.

### R-3. With no RF the RF-gated feed latches on and drains the store (review R6)
- Seen: development run at 1.2 V, no RF, RFP started at VRECT: 7 uA would flow through M7, RP and M9, since
  RFP high keeps M9 on, M9 keeps CP low, CP keeps M3 on and M3 keeps RFP high. A pull-down on the pins can't
  break it: M3 passes (W3/W7) times the feed current.
- Fix: the M9/M10 gates are AC-coupled from the pins (7 x 7 um MIM, 200 kohm bleed to VSS, 20 ns), so with no
  RF they sit at VSS whatever the pins do; weak long NMOS (0.42/8, gate at VRECT) give the pins a DC level.

### R-4. With no RF the pass gates creep up too slowly, and the pass devices leak
- Seen: with the AC-coupled feed, no RF, 1.2 V: 1.34 uA at 5 us, 0.34 uA over 15 to 20 us at tt (1.0 uA at
  ff_hot), the gates CP/CN still 0.25 V below VRECT after 20 us.
- Cause: only the diode-connected M7/M8 pull CP/CN up, and their current vanishes near the top, while the
  80 um pass devices leak in proportion to exp(Vsg).
- Fix: keepers M13/M14 (PMOS 0.42/4, gate at VSS) return CP/CN to VRECT: 2.3 nA at tt and 0.42 uA at ff_hot
  over 15 to 20 us (development run), with VCR and PCE unchanged to 0.1 point.

### R-5. The specified gate network alone misses 75% at ff_hot (review L1)
- Seen: CP/CN from the gate to VSS beside the RF-gated feed, with no coupling, on
  `signoff sim signoff/maegate.toml steady --corner X` (1.5 V, 10 kohm). At the first cut's sizes VCR/PCE are
  74.6/50.8% at tt, 75.9/65.8% at ss_cold and 70.8/32.3% at ff_hot. The best sizing we found (M1 45, M3 160,
  M7 20/0.15, CP 3.2 pF) gives 75.5/61.7%, 75.5/70.0% and 73.4/46.1%. Wider M7 and M3 and a larger CP were
  tried, and none reached 74% at ff_hot.
- Cause: at 434 MHz the gate is a DC node, so M3 works as a diode with static compensation. While its pin is
  low, M3 mirrors M7 and returns about (W3/W7) I7 from the store. A lower floor buys forward drop with reverse
  current, and at ff_hot the reverse current wins.
- Fix: the specified network stays, and two MIM units from the opposite pin are added to each gate as a named
  addition (xcouplep1/2, xcouplen1/2). The A/B on the same bench:

  | Network | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | First cut, coupling only | 82.02 / 75.26 | 81.81 / 78.21 | 81.24 / 68.52 |
  | Specified alone, first cut's sizes | 74.64 / 50.85 | 75.93 / 65.84 | 70.83 / 32.26 |
  | Specified alone, best sizing | 75.48 / 61.66 | 75.53 / 70.01 | 73.35 / 46.11 |
  | Specified plus the addition (landed) | 82.43 / 71.43 | 82.70 / 75.91 | 81.06 / 63.12 |

  (VCR % / PCE %, schematic.)

### R-6. The baseline capacitor cost VCR and release time in the first sizing
- Seen: M1 30, M3 80, CP 0.4 pF, coupling 0.6 pF, M9 1/0.15 gave VCR 80.2/78.5/80.1% at tt/ss_cold/ff_hot and
  release 1.056 us at tt and 1.431 us at ss_cold (burst), against 1.022 and 1.360 us with the coupled network.
- Cause: CP divides the coupled swing, so about half of it reaches the gate instead of nearly all of it. VRECT
  then sits 30 to 50 mV lower, and the reference and comparator, biased from VRECT, release later.
- Fix: M9/M10 go to 2/0.15 so the feed still flows at ss_cold, M1/M2 to 40 um and M3/M4 to 120 um, and one
  baseline unit faces two coupling units: VCR 82.4/82.7/81.1%, release 1.017 and 1.347 us.

### R-7. The coupled network overstressed the pass gates
- Seen: with the coupling alone, M3's gate-to-drain voltage reached 2.18/2.11/2.21 V at 1.8 V amplitude
  (tt/ss_cold/ff_hot) and 2.59 V in the 2.5 V overvoltage at tt (development runs of the rectifier alone, and a
  copy of the ovp bench with more nodes saved).
- Cause: nearly the whole swing of the opposite pin rides on a floor about 0.8 V under VRECT.
- Fix: the baseline unit divides the swing: 1.61/1.54/1.68 V at 1.8 V and 1.93 V in the overvoltage. The cost
  is PCE (71.4% against 75.3% at tt) and a longer reverse window at ss_cold (31% of the time against 25%).

### R-8. First drawing of the rectifier: DRC and LVS failures
- A lone PMOS gate bar 0.11 um from its diffusion broke Magic's poly contact rule (licon.9 with psdm.5a,
  0.235 um to p diffusion), which KLayout's deck does not check. The small PMOS now take a 0.17 um gap.
- Magic keeps a MIM 1.34 um from met3 that is not its own plate (capm.11), where KLayout asks 0.5 um. The
  coupling units were moved 0.3 um further from the baseline unit.
- Single-cut stacks to met4 left met3 landings under the 0.24 um2 minimum area. They are drawn 0.5 x 0.6 um.
- The feed and bleed resistors had select implants 0.21 um apart. One implant now covers both.
- LVS: on the mirrored half a start-up device reached for its pin at the other pin's track height and shorted
  CP to RFN. Each pin device now has its own stub to its pin bus.

### R-9. The feed node acts as a switched capacitor
- Seen: the first drawing gave PCE 70.02 / 74.22 / 60.45% at tt / ss_cold / ff_hot
  (`signoff sim signoff/maegate.toml steady --corner X`, extracted rect), against 72.46% at tt on the schematic
  with drawn junctions and no wire loads. In development runs of the extracted rectifier alone (coil, 32 pF,
  10 kohm, 1.5 V, tt) the feed node's couplings were put back one at a time into a netlist with no wiring
  capacitance: its 1.2 fF to the feed-gate net alone cost 2.9 points of PCE, and its 1.7 fF to VSS alone 2.2.
- Cause: M9 empties the feed node once a cycle, which at about 3 fF and 0.7 V is near 1 uA beside a feed of
  1.7 uA. The gate's baseline sat 24 mV lower (mean 0.757 V against 0.781 V), so M3 conducted longer. The first
  drawing ran the feed node 12 um beside the feed-gate net.
- Fix: M9/M10 beside the feed resistor's end. The node is about 2 um long and carries 0.9 fF. PCE is now
  71.12 / 74.72 / 62.42% (same runs). PCE moves by roughly half a point to a point per fF on this node, RP's
  own capacitance included, so a later change to M9/M10 or RP should keep the node small.

## clamp

Development runs: the clamp alone, NB from a 50 nA stand-in into one w=1 l=4 unit (bench, not IP).

### C-1. A stack of three PMOS drops and an inverter trip spreads its knee by ~1 V (review R1)
- Seen: the planned stack of three short PMOS diodes on a fixed sink, sensed by an inverter, knees about 1 V
  apart between ss_cold and ff_hot against a 0.5 V window (1.30 to 1.80 V).
- Cause: each drop moves ~-2.6 mV/K and ~0.14 V over process, and the inverter's trip adds its own spread.
- Fix: the same three PMOS (own wells) run to VSS as an exact divide-by-three; an NMOS on VRECT/3 is compared
  with an NB-defined current, so the knee is about three times one NMOS Vgs: 1.56 / 1.70 / 1.38 V (tt / ss_cold /
  ff_hot, 10 uA point on a 5 mV/us ramp).

### C-2. A rail-to-rail inverter chain on the shunt gate is an unstable loop
- Seen: 94 dB of loop gain and -88 deg of phase margin at the clamping point.
- Fix: the comparator integrates on the single shunt-gate node, and a 300 fF MIM from VRECT to that gate is the
  fast proportional path: phase margin 89 / 73 / 100 deg (`signoff sim signoff/maegate.toml clamp_loop`, each
  corner).

### C-3. Smaller failures on the way
- A long default NMOS with its gate at VRECT (w=0.42 l=20) carried uA and swamped a 50 nA sink; nfet l=20 also
  failed the ss_cold operating point. Fix: l <= 16, two in series, on the shunt gate, where they draw nothing.
- A mirror of devices of different widths landed in another model bin (ratio 1.7 for 5). Fix: copies of one unit.
- A lead capacitor straight onto the divider tap latched the clamp at 0.95 V during start-up. Fix: a separate
  lead node restored through 100 kohm, slow divide ratio kept <= 1/3.
- The MIM from VRECT to the shunt gate lifted the gate during start-up before any sensor worked (store stalled
  0.7 to 0.9 us near 0.8 V). Fix: a bias-free start-up hold on the gate.
- Switching Cc from the release logic formed a relaxation oscillator near the release threshold at ff_hot. Dropped.

### C-4. The overvoltage row missed at ss_cold: the bench started from a state silicon never reaches
- Seen: `signoff sim signoff/maegate.toml ovp --corner ss_cold` (bench precharged by `.ic v(vrect)=1.2` with
  uic): vout_max_v 2.076 V (limit 1.90 V); VRECT sat at ~2.07 V for 0.3 us after the step to 2.5 V.
- Cause: with uic only VRECT was precharged; every internal node started at 0 V. The reference then starts
  (~2.5 us at ss_cold) and the clamp's divider and lead nodes (t1, h) must be charged from 0 V through the
  diode stack (~0.9 pC, ~1 us at tt, ~20 us at ss_cold), so the clamp was not yet working when the step came.
  A store charged by RF never leaves those nodes at 0 V.
- Attempt (development runs, not kept): a bias-free clamp (sensor and sink set by its own devices, NB not used):
  on the uic-precharged bench 2.075 V at ss_cold, the same miss, since the cause was the bench.
- Fix: the ovp bench charges the store from empty through a 1.5 V burst, as burst and tran do, and steps to
  2.5 V at 3.0 us, once released (the post voids the run unless RSTN is high then). With the first clamp:
  `signoff sim signoff/maegate.toml ovp --corner X` (X = tt, ss_cold, ff_hot): 1.788 V tt, 1.863 V ss_cold,
  1.705 V ff_hot, met; after F-4, `signoff run signoff/maegate.toml` gives 1.788, 1.860 and 1.705 V.

### C-5. Knee inside the operating range at ff_hot (review L7)
- Seen: three NMOS Vgs put the knee at 1.38 V at ff_hot (10 uA), below the normal store at 1.8 V amplitude:
  `signoff sim signoff/maegate.toml steady --corner ff_hot --at amp=1.8` gave VOUT 1.41 V and PCE 41%.
- Fix (first): VRECT/3 is compared with VREF by an NMOS pair, so the knee is 3 (VREF + nVt ln 6). The pair's tail
  is gated by the tap, which gives nA below the knee and uA on an overvoltage edge. On the first reference
  (VREF corner-compensated to ~1%) `make clamp-iv` gave the knee at 10 uA as 1.567 / 1.560 / 1.619 V (tt / ss_cold
  / ff_hot), and `signoff sim signoff/maegate.toml clamp_share --corner ff_hot` 0.83% of the load current and
  PCE 56.7% at 1.8 V. See C-7 for what the reworked reference did to it.

### C-6. Failures on the way to C-5
- A tail fixed by NB capped the drive at the tail current, and ovp rose to 1.93 V at ss_cold. Fix: the tail is
  gated by the tap (exponential drive).
- The old default pull-down (two long NMOS with their gate at VRECT, ~280 kohm) outweighed the nA comparator and
  raised the knee to 2.0 V. Fix: the gate is pulled down only while NB is off (NB flag).
- The mirror diodes of l=0.5 PMOS held a 0.5 V swing on ~35 fF, and at the onset the pull-up came late. Fix: a
  wider sense pair and fewer copies.
- With only a capacitor on the tap to VSS, the tap lagged VRECT/3 by 13% after a step (the ladder carries 0.3 nA
  at ss_cold). Equal caps on the ladder alone let the lead capacitor's charge lift the tap to 0.57 of VRECT.
  Fix: a MIM ladder with its bottom cap equal to the top one plus twice the lead cap, and the ladder behind a
  10 kohm ripple filter.
- A start-up with VREF late pulled the store down at ss_cold (0.6 mA at 1.8 V amplitude). Fix: two NB units join
  the tail while the gate is up, and the pair moved to l=0.18.
- clamp_ring (the project's row on the 2.0 to 2.5 V step, at most 10 mV past the first overshoot) missed at tt
  and ff_hot, 15.4 and 24.8 mV (`signoff sim signoff/maegate.toml clamp_step --corner X`). With the clamp's VREF
  pin held constant in a development copy it gave 2.3 mV at tt: the ringing was the first reference's line
  transient (VREF rose 11 to 18% on the step), not the clamp's loop.

### C-7. The reworked reference moved the knee out of its window
- Seen: VREF became a plain NMOS Vgs (about 0.53 V at tt, 6% higher at ss_cold and 8% lower at ff_hot). With the
  clamp of C-5 unchanged, `signoff sim bench/sweeps.toml clamp_iv --corner tt,ss_cold,ff_hot` gave the knee at
  10 uA as 1.830 / 1.914 / 1.747 V, which misses the knee's own rows at ss_cold and would miss ovp there.
- Cause: a knee referenced to VREF carries VREF's whole corner spread, times three.
- Fix: see C-8.

### C-8. The clamp's own knee reference
- Change: the clamp drops its VREF pin and compares VRECT/2 with a local Vgs + I R, an NMOS diode and a
  res_high_po fed by NB-mirrored current. The beta multiplier's I R goes as 1/(mu R), low at ss_cold and high
  at ff_hot, against the Vgs, which moves the other way. The pair's tail is biased from the local reference,
  since on the half tap it drew microamps below the knee at ff_hot, and an edge boost (a diode on a MIM from the
  store, with eight copies in the tail) gives the gate its drive on an overvoltage edge.
- Seen on the way: from a precharged store (clamp_share at ss_cold) the boost's pulse as the ladder charged,
  and the old release tail with NB lifted by the reference's kick, held the shunt gate up before the local
  reference existed: 1.1 to 1.4 mA for 2.5 us, and the run never settled. Fix: the boost reaches the tail only
  through a switch gated by the local reference (w=16; at w=4 it limited the boost and ovp rose from 1.808 to
  1.892 V at ss_cold), and the release tail went.
- Seen: `signoff sim signoff/maegate.toml iq --corner tt` 2.077 uA against 2 uA, the clamp drawing 0.41 uA,
  five tails' worth below the knee. Fix: the tail as two l=16 devices in series and the pull-down mirror 2 x 12
  in place of 4 x 6 (the trip ratio 24 kept): iq 1.906 uA.
- Result (schematic, each at tt / ss_cold / ff_hot): `make clamp-iv`: knee at 10 uA 1.572 / 1.599 / 1.571 V, at
  1.5 mA 1.579 / 1.606 / 1.578 V, 0.26 / 0.21 / 0.35 uA at 1.2 V.

### C-9. Failures on the way to C-8
- Eight resistor units (I R 0.22 V) with the tail (w=0.42 l=8) on the sense node put the knee at 1.670 / 1.673 /
  1.708 V, and the clamp drew 1.53 uA at 1.5 V at ff_hot: a tail gated near 0.75 V sits in moderate inversion
  below the knee. Six units with a w=0.42 l=16 tail gave 1.551 / 1.571 / 1.553 V (development runs).
- With that weak tail ovp reached 2.066 V at ss_cold, the gate rising at about 2 uA on the edge. Development runs
  at ss_cold: a second VRECT/3 ladder for the old tail gave 1.816 V but 2.17 uA at 1.5 V at ff_hot; the edge
  boost gave 1.870 V (98 fF, four copies), 1.837 V (200 fF, four copies) and 1.808 V (200 fF, eight copies).
- Ladder diodes with l=1 carry 0.7 nA at ss_cold, so the half tap kept the capacitive ratio it got at start-up,
  and with l=0.15 they drew 3.8 uA at ff_hot; l=0.5 gives 3 nA and 0.1 uA. The lower ladder MIM was sized by runs
  (15.3 um kept), since the gate, well and resistor capacitances on the tap are not linear.

### C-10. First drawing of the clamp: the loop relaxed on the extracted netlist
- Seen: with every net on a channel spine and dummies at both ends of every row, `signoff sim signoff/core.toml
  clamp_alone --corner tt` gave the store at 1.5 mA as 2.506 V extracted (1.513 V on the schematic), swinging
  between 1.14 and 2.5 V from 5 uA to 2 mA.
- Cause: capacitance on the diode nodes of the loop's mirrors. refleg carried 17 fF of wiring and a w=4 dummy; in
  development runs of the schematic 10 fF more on refleg set the clamp relaxing up to about 0.4 mA, and 3 fF did
  not. The reference's mirror gate came next, its capacitance to VSS working against its MIM.
- Fix: the pair sits under the PMOS mirrors with refleg as one met1 strap, pullup and pulldown on short met3
  straps, no dummies on those diode nodes, and the reference's NB unit and MIM beside its mirror: refleg 2.8 fF,
  pullup 5.0 fF, pulldown 11.8 fF, the mirror gate 8.8 fF, and the store at 1.5 mA 1.516 V (tt, extracted). At
  5 uA the extracted clamp still rings for about 10 us where the schematic has settled (21 / 51 / 3 mV peak to peak
  at tt / ss_cold / ff_hot, development runs of the clamp_alone deck).

### C-11. The shunt gate's wiring took from Cc's kick
- Seen: the clamp alone on a 1 to 6 mA current step overshot by 277 mV extracted against 264 mV on the schematic
  (development runs); removing only the gate's parasitic capacitors brought it back to 263 mV.
- Fix: the gate rises on a met3 riser beside the rows with short wires instead of a channel spine. Gate wiring fell
  from 46 to 33 fF and the overshoot to 271 mV; most of what is left is Cc's own bottom plate.
- Cost on the whole circuit (extracted against schematic): ovp 22 to 30 mV higher at every corner (1.868 V at
  ss_cold), and clamp_step's first overshoot 217 mV against 121 mV at tt, its ring 7.9 mV (limit 10 mV). The
  cause of the larger overshoot in the whole circuit was not found; the clamp alone moves only 5%.

### C-12. Smaller failures while drawing the clamp
- A tie rail that met a row's tie strip only at a corner broke tap width and spacing: the rail now runs along the
  strips' ends.
- Resistor via stacks left met3 under its least area: they are now 0.65 um tall.
- Two wires of one net landing close together on a spine overlapped their via3 arrays: a wire that lands near
  another's via now shares it.
- The two meanders' select implants were 0.3 um apart (0.38 um needed): the meanders are now 2 um apart.

### C-13. Overvoltage at the start of a 2.5 V burst and on a step from 1.8 V (open, see the pending list)
- Seen: two rows for the specification's overvoltage limit (VOUT at most 1.90 V at 2.5 V into 100 kohm): ovp_burst,
  a 2.5 V burst from an empty store (bench/ovp_burst.spice), and ovp_from_1v8, the ovp bench from a store
  released and settled at 1.8 V. Figures: see the pending list and the README's results. The burst releases
  the reset at 0.18 to 0.27 us onto a store at about 2 V and stays above 1.90 V for microseconds; the step
  from 1.8 V passes 1.90 V for 10 to 20 ns after the edge.
- Cause, burst: the reference's start-up kick lifts NB, which comes back over about a microsecond. Through
  the clamp's NB mirror `local` follows it up to 1.9 to 2.0 V, near VRECT, and falls back only through the
  ~1.4 Mohm chain, so the pair holds the shunt gate low and the knee stands above 2 V for about 1.5 us.
- Cause, step: the pair's tail is tens of nA and the edge boost (eight copies through the enable switch into
  a w=1 l=0.5 pull-up) carries too little of xcb's current, so the gate rises too slowly for the first
  10 to 20 ns of the edge.
- Not fixed yet: the attempts are in C-14. The circuit is unchanged.

### C-14. Attempts at C-13 (none landed)
Figures are the highest VOUT of ovp_burst and of the step from 1.8 V. "Dev" runs put a schematic clamp
into the decks of a `signoff run signoff/maegate.toml` folder (rect extracted), at tt unless named.
1. A copy of VREF into the chain in place of the NB mirror (1:2 mirror): the knee rose with the copy's I R
   (x1.85); with seven chain units it came back to 1.581 / 1.605 / 1.579 V at 10 uA (tt / ss_cold / ff_hot).
   Without the MIM on the copy's mirror, `local` rode the edges (+80 mV on the step).
2. A start-up path (the shunt gate one PMOS diode under VRECT, pulled down through ~0.28 Mohm) while NB
   settles, with the tail gated by REFOK: the burst met; the step gave 1.87 / 1.75 / 1.86 V.
3. Sixteen boost copies, xcb 14 x 14 um and the pull-up at w=2 l=0.25: the step at 1.799 V tt and 1.839 V
   ff_hot; a 600 fF Cc made it worse.
4. The start path ended by a buffered REFOK: at ff_hot REFOK came before `local` had settled, 2.014 V on
   the burst. Ended by a timer discharged from NB: NB's kick emptied it at once. The copy of 1 taken from the
   reference's own mirror: it followed the kick, 2.09 V on the burst.
5. A timer discharged by a VREF unit after REFOK ("young") with the VREF copy of 1: met on the schematic,
   1.95 to 2.00 V on the step extracted: the copy rode the store's ripple and steps, and the drawn chain of
   22 segments had ~20% more resistance than seven schematic units (knee +90 mV).
6. The NB mirror kept, with the timer of 5 shorting the chain onto its diode, the start path of 2 and the
   boost of 3, drawn (DRC and LVS clean, 9300 um2). `signoff run signoff/maegate.toml`, stopped after its
   benches, figures read with tools/post.py from its raw files: ovp_burst 1.616 / 1.694 V (tt / ss_cold),
   the step from 1.8 V 1.869 V at tt, ovp from 1.5 V 1.766 / 1.785 / 1.737 V, and iq 1.950 uA; but
   clamp_share 1.51% at tt, 1.67% at ff_hot and no figure at ss_cold (limit 1%). Two causes: the w=2 l=0.25
   pull-up's drain-induced leakage at ~1.4 V of Vsd lowered the knee (`signoff sim bench/sweeps.toml
   clamp_iv --corner tt`, schematic: 10 uA at 1.531 V against 1.572 V before); and in clamp_share's start
   (store precharged, every other node at 0) REFOK rises within 20 ns, so the timer never fills and the
   start path is never on, while the mirror's MIM starts the clamp's mirror gate at VRECT: `local` rises
   over 1 to 2 us, the pair acts on it with the tail on and holds the gate up (0.1 to 1 mA), and the gate
   then comes down at tens of nA.
7. 6 with the tail switch in series with one gated by `local` and the pull-up at w=2 l=0.5 (dev runs,
   tt / ss_cold / ff_hot): knee at 10 uA 1.562 / 1.584 / 1.558 V (clamp_iv, schematic), ovp_burst 1.574 /
   1.683 / 1.693 V, the step from 1.8 V 1.792 / 1.731 / 1.851 V, but clamp_share 0.82% / no figure / 0.87%.
   Started from an empty store instead, clamp_share reads 184% at tt: while young the start path holds the
   store at 1.35 V (1.18 V at ff_hot, 600 uA), and that plateau is steady.
8. Runs at the cause, not a fix (development runs at tt on the ovp_burst and burst decks, the reference's
   netlist swapped in, rect and clamp extracted). Unchanged, NB peaks at 1.43 V during the kick and `local` at
   1.96 V; it is 1.39 / 0.87 / 0.75 V at 0.5 / 1.0 / 1.5 us, and once it is below `sense` the gate rises at
   only ~0.3 V/us (0.34 V at 1.5 us, 0.66 V at 3.0 us: tens of nA into ~0.4 pF). With the NB lift removed, or
   made w=0.42 l=8, NB peaks at 0.563 / 0.579 V (final 0.56 V), but `local` then stays near 0.16 V for 1.5 us
   (0.8 us with l=8). The likely cause, estimated and not probed: the clamp's mirror gate, dragged up with
   VRECT by its MIM and its gates, comes down at the NB unit's ~58 nA through ~0.14 pF. The clamp stays off as
   long, and VOUT peaks at 2.10 V either way; with no lift the slow NB also moves DEC's release at 1.5 V past 1
   us. With `local` forced by an ideal source (schematic clamp, development runs only): to its settled 0.69 V
   from 20 ns, the gate stands at 0.80 V by 50 ns and VOUT peaks at 1.54 V; ramped from 0 to 0.69 V over 0.3
   us, VOUT peaks at 2.08 V, the gate at 0.63 V when the ramp ends and 0.79 V only at 3 us. So the clamp
   catches a burst only if its reference is right while VRECT still rises (the first ~50 ns); after that its
   gate moves at the pair's tens of nA. A mend needs a knee reference right within tens of ns of a burst, which
   no reference here gives, or a gate drive of ~1 uA while VRECT stands far above the knee; neither is built.
9. The boost of 3 (sixteen copies, xcb 14 x 14 um) with the pull-up of 7 (w=2 l=0.5), no start path, drawn
   (`signoff run signoff/core.toml --only drc,lvs`: DRC and LVS clean, clamp 5852 um2 against 5783). `signoff sim
   signoff/maegate.toml ovp clamp_share clamp_step clamp_loop iq --corner tt,ss_cold,ff_hot`, rect and clamp
   extracted (tt / ss_cold / ff_hot): the step from 1.8 V 1.899 / 1.933 / 1.862 V, ovp from 1.5 V 1.803 / 1.843 /
   1.759 V, clamp_ring 4.4 / 4.8 / 1.2 mV, clamp_pm 104 deg at each, iq 1.927 uA at tt (1.891 before), but
   clamp_share 0.67 / 0.20 / 1.01% (limit 1%). With the clamp schematic in the decks (dev runs) the step gives
   1.827 / 1.813 / 1.848 V, against 1.905 / 1.924 / 1.881 V for the clamp on main: drawing costs this clamp 72 /
   120 / 14 mV of the peak, against 32 / 42 / 16 mV on main (runs at the cause in 11). At ff_hot the schematic
   clamp draws 0.71 uA at clamp_share's point with the sixteen copies and 0.49 uA with the wider pull-up alone,
   as much as main; drawn, the clamp of 10 with eight copies also reads 0.99%, so most of the drawn rise comes
   with the w=2 pull-up (not probed further). On ovp_burst (schematic clamp, tt / ss_cold) VOUT still peaks at
   2.102 / 2.142 V: the gate stays at 0 V for the first ~0.5 us while `local` stands above `sense`, and VRECT
   falls under 1.90 V by 1.5 / 2.2 us (3.5 / 5.0 us on main). Kept on the branch attempt/clamp-boost16.
10. The boost MIM at 20 x 20 um with the pull-up of 9 and eight copies, drawn (DRC and LVS clean, clamp 6366 um2,
    the reference's resistor 6 um further right). `signoff sim signoff/maegate.toml ovp clamp_share --corner
    tt,ss_cold,ff_hot`, rect and clamp extracted: the step from 1.8 V 1.897 / 1.935 / 1.858 V, ovp from 1.5 V
    1.807 / 1.848 / 1.756 V, clamp_share 0.72 / 0.20 / 0.99%. Dev runs of schematic variants (ss_cold / ff_hot),
    the step from 1.8 V: this one 1.812 / 1.842 V; xcb 14 x 14 um with the w=2 pull-up 1.888 / 1.861 V; sixteen
    copies and their diode at l=1 with xcb 14 x 14 um and the w=2 pull-up 1.810 / 1.856 V. Kept on the branch
    attempt/clamp-xcb20.
11. Runs at the gap between drawn and schematic (dev runs at ss_cold on the deck of the step from 1.8 V, not a
    fix). The extracted clamp of 9 gives 1.932 V in that deck, and 1.925 V with every parasitic capacitor
    removed, so the gap is not wiring capacitance. At 2.9 us, before the step, with VRECT at 1.585 V in both
    (VRECT/2 = 0.792 V), the extracted clamp holds `sense` at 0.764 V and the gate at 0.03 V, the schematic one
    `sense` at 0.802 V and the gate at 0.52 V: at ss_cold the ladder's diodes carry ~3 nA, so half and `sense`
    still hold the ratio of the start-up's charge, and that ratio differs by ~38 mV between the two netlists. The
    clamp on main shows the same: `sense` 0.766 V and the gate 0.03 V drawn, 0.803 V and 0.20 V schematic, for
    peaks of 1.964 and 1.924 V. The peaks follow where the gate starts, near its threshold or at 0 V. On main's
    extracted clamp the gate climbs from 0.03 V at ~25 mV/ns, following ~90% of VRECT's rise through Cc and the
    shunt's gate-drain capacitance, and reaches 0.7 V 30 ns after the edge, as VRECT peaks. Devices added to that
    extracted netlist (ss_cold, development runs only) barely move it: the boost's switch three times as wide
    1.960 V, with eight more boost copies as well 1.944 V, the pull-up twice as wide 1.965 V. So in the first ~15
    ns the pair's drive adds little to Cc's kick, and a mend of the step needs a gate that starts near its
    threshold in every start without drawing at rest, or a ladder that settles within the bench's 3 us at
    ss_cold.
- What the attempts show: a start path referenced to device thresholds spreads by about 0.4 V over the
  corners, so while it acts it clamps inside the operating range at 1.8 V; it can only act while the
  reference settles, and ending it cleanly needs a timer that both starts full in every start and leaves
  `local` settled. The netlists of 6 and 7 are kept on the branch attempt/clamp-start-path.
- A hold of the reset while VRECT stands over a level, so that the switch waits for the clamp (analysis, not
  built): a level set from VREF moves with it, +5.9% at ss_cold and -7.4% at ff_hot from tt (rst's slow
  rising trip 0.931 / 0.814 V against 0.879 V), so a level that keeps VOUT under 1.90 V at ss_cold lies at
  most near 1.66 V at ff_hot, where the clamped store settles at 1.57 to 1.59 V (ovp and ovp_burst in CI's
  run of 5c8e738); the reset threshold's mismatch, ~3% at 3 sigma or ~50 mV there, closes that window. The
  clamp's own knee reference is precise, but it is the node that is wrong at the start of a burst.

## lsw

### L-1. A plain pull-up on the switch gate opens in 36 ns at 1.0 V ss_cold but 4.5 ns at 1.8 V ff_hot
- Fix: a wide PMOS through 6.5 kohm: the switch opens 3.9 to 8.1 ns after DEC or EN falls over 1.0 to 1.8 V
  (development run); Ron 22 / 40 / 14 ohm at 1.0 V (tt / ss_cold / ff_hot) against 50 ohm.

### L-2. At RF off the switch gate was dragged below ground and the switch never opened (tt)
- Seen: `signoff sim signoff/maegate.toml tran --corner tt`: misses 1 (brownout). In a development block run,
  DEC fell at VRECT ~0.63 V and the switch gate went from 0 to -0.2 V while VRECT fell to 0.4 V.
- Cause: the gate's ~1 pF of switch capacitance couples the falling VRECT and VOUT into it (~3 uA at -3 V/us);
  once the NMOS stack let go, a minimum NAND, an inverter and a 12 um PMOS through 6.5 kohm, all at 0.6 V, could
  not lift it.
- Fix: sg = NAND(DEC, EN) in one stage: DEC's pull-up is a 40 um PMOS with nothing in series; EN's keeps the
  ~6 kohm, so on EN low RSTN still falls first (en_low_rstn_lead_ns 6.3 ns tt). With P-7 the switch opens
  within ~2 ns of the brown-out decision.

## div and por

Development runs: div and por with stand-ins (VREF 0.425 V from a source, NB from 50 nA, REFOK = VRECT).

### P-1. Systematic offsets of the first comparator
- Seen: +24 mV at TAP (a one-sided stage 2 and an L=0.15 mirror), then 8 mV from a bias-limiter PMOS in stage 2
  (DIBL at low Vsd), then -10 to -20 mV at ff_hot (DIBL of a single-PMOS stage 2).
- Fix: the hysteresis units are switched at their source, and stage 2 compares the two stage-1 nodes with two
  equal PMOS into an NMOS mirror: |mean| + 3 sigma offset <= 9.1 mV at TAP over the corners (30 seeds each).

### P-2. Divider with pA at the threshold, then 1.05% ratio error
- Cause: long pfet_01v8 have |Vth| near 1 V; 48/0.25 was too small an area.
- Fix: w=64 l=0.3: ratio error 0.84% (3 sigma) at 0.85 V, 0.60% at 1.2 V; but at ss_cold the pair still
  carries only ~20 pA near the threshold, so TAP follows fast edges by its capacitive split (balanced with a
  74 fF MIM against the comparator's input load) and the rst bench ramps over 40 ms.

### P-3. Brown-out detection too slow and too weak at ss_cold
- Seen: a static level detector running on nA was too slow; then a plain lag PMOS tripped statically at
  0.80 V at ss_cold; then DEC never fell at ss_cold with VRECT ~0.7 V (PMOS pull-ups with |Vtp| ~0.64 V).
- Fix: a lag switch on a 0.5 us delayed copy of VRECT, pre-biased one weak-inversion Vsg below VRECT (1:40),
  with NMOS pull-downs on DEC and RSTN driven from inverters powered by the delayed node: DEC falls 33 to 50 ns
  after the falling threshold at -3 V/us.

### P-4. False releases after fast ramps into the hysteresis band
- Cause: the comparator kept whatever state an edge or a low VREF left; a first reset that pulled n1 to VRECT
  slowed the release by ~0.4 us at ss_cold, one without it left a 0.5 us DEC glitch, equalising n1 to n2 left
  o2 at mid-rail.
- Fix: while the bias flag is high, REFOK low, and for 0.4 us after REFOK rises, n1 is equalised to n2 and o2
  held low, with stage 2 biased 1.25:1; DEC has 20 fF to VSS (it rose to half VRECT on a 5 V/us power-up).

### P-5. Release and RSTN delay too long at ss_cold
- Release 465 ns: three tail units in place of two. RSTN delay 148 ns: the delay resistor cut from 250 to 190 um.

### P-6. At RF off at ss_cold the switch began to open before RSTN fell
- Seen: `signoff sim signoff/maegate.toml tran --corner ss_cold`: RSTN fell ~40 ns after the switch began to
  open, following VOUT down to ~0.6 V (rfoff_rstn_lead_ns -4139, a miss of the brownout condition; the measure
  then searched past the RF-off interval, since fixed to that interval).
- Cause: RSTN and the switch both took DEC through a NAND with EN; at ~0.8 V at ss_cold the gates are slow and
  lsw's NAND tripped first on DEC's slow fall.
- Fix: the decision is an internal node (deci); a fast inverter of it (nd) asserts RSTN directly, and DEC, the
  port to lsw, follows deci two inverters later. A first try that held DEC's fall back with a weak PMOS into a
  MIM to VRECT kept DEC high through the whole fall at ff_hot (the MIM to a falling VRECT pulled the node down
  faster than the weak PMOS could lift it): dropped for two plain inverters.
- Seen on the way: at ss_cold VOUT sags below 90% of VRECT from VRECT ~0.85 V with the switch still closed
  (Ron rises steeply below 1.0 V at ss_cold), before the brown-out asserts at ~0.78 V. The tran measure reads the
  switch as open from its gate (within 0.3 V of VRECT), and prints VOUT/VRECT at the reset as its own figure.

### P-7. The brown-out decided at ~0.69 V, too late to open the switch before 0.6 V (tt)
- Seen: `signoff sim signoff/maegate.toml tran --corner tt`: misses 1 (brownout), the decision at ~0.69 V; on
  top of L-2, DEC followed ~30 to 50 ns later through two minimum inverters at 0.65 V.
- Cause: the lag switch was held off by an NMOS on TAP that wins above ~0.9 V only at rest; in a fall its
  limit current lost to it until ~0.7 V. The comparator's own falling trip (~0.78 V) plus its delay at
  -2.5 V/us comes at ~0.6 V.
- Fix: brown-out = fast fall AND level, latched: a lag detector (four copies of a pre-biased diode from the
  0.5 us delayed X against two NB units) flags a fall faster than ~0.12 V/us; a PMOS pair, TAP against VREF at
  2:1 and powered from a second delayed copy Y (0.2 us), flags VRECT below ~0.94 V; their NAND drives bo,
  which also pulls the DEC port down directly. Result: `signoff sim signoff/maegate.toml tran --corner tt`:
  misses 0, the switch open 102 ns before VRECT < 0.6 V, RSTN low 6.9 ns before it (ff_hot: 108 ns, 0.9 ns).
  Development block runs (the por, lsw, ref, div and clamp with the store and 10 kohm, VRECT from a source):
  no trip on falls that end at 1.0, 1.09 or 1.15 V at the three corners.
- Cost: start-up `signoff sim signoff/maegate.toml startup --corner tt` 1.79 us (was 1.59 to 1.68 us: NB carries
  one more unit gate and VREF four small ones; see F-4 for the fix); iq 0.860 uA tt.

### P-8. At ss_cold the brown-out still does not fire after the overvoltage (closed by F-5 and P-9)
- Seen: `signoff sim signoff/maegate.toml tran --corner ss_cold`: misses 1 (brownout): RF off at 5.0 us, 0.5 us
  after the overvoltage; the switch gate stays at 0 V; VOUT collapses from VRECT ~0.79 V with the switch closed
  (its Ron rises steeply below ~0.8 V at ss_cold), RSTN follows VOUT down.
- Cause (development block run: ref, div, clamp, por and lsw with the store and 10 kohm, VRECT from the tran
  run's own waveform at ss_cold): VREF is 0.432 V at 1.22 V before the overvoltage, 0.53 V during it, and
  0.355 V at 1.22 V 0.5 us after it, still recovering when RF goes off; it falls with VRECT to ~0.29 V by
  0.74 V, so the level pair (TAP < VREF + 45 mV) never flags, and the comparator's falling trip rests on the
  same VREF. In the reference the core current is ~17% low then, and the CTAT node dd sits 80 mV low: Md
  carries only a few nA there and recovers with a time constant near 1 us. From a steady 1.24 V with no
  overvoltage before it the same block run (por as before F-4) trips at 0.83 V at ss_cold and opens the switch
  at 0.75 V.
- Fix: open; it rests on the reference's recovery after an overvoltage (F-2): the VREF network needs more
  current in Md, or a VREF that does not ride the line up during an overvoltage.

### P-9. The detector pared back once VREF was valid (review L3, L5)
- Change: with F-5 in place, the REFOK hold, the equaliser, the bias flag and the output clamp went. The
  comparator is the plain two-stage one, with hysteresis from its output steering three more VREF-side units
  in while asserted. The brown-out path is one lag detector AND an NMOS level pair whose tail conducts only
  while VRECT falls.
- Seen on the way: the comparator was ~50 mV of VRECT late on a 50 mV/us fall. Fix: eight NB units of tail
  and half the load, ~15 mV late at 20 mV/us. The level pair's mirror, held down at rest, drew 1.2 uA through
  the pair. Fix: switched off at rest.
- Seen: after an overvoltage the lag detector still fires at RF off, so the level pair starts balanced near
  its level and at ss_cold asserted only at VRECT 0.75 V (block run). Fix: the pair mirrored 1:2 with a wider
  tail (0.85 V). Its mirror gate, left low at rest, lifted the output for a few ns at turn-on and the latch
  kept it, a false reset at the end of the overvoltage. Fix: the gate parked on a replica diode at ~10 nA.
- Seen: the latch on the level pair ran from VRECT and held while VRECT stood, so a brown-out at power-up
  kept the reset asserted at 1.2 V in one ff_hot mismatch sample of rst. Fix: the latch runs from the pair's
  switched supply, and the brown-out pulls the comparator's output low, so its own hysteresis holds the
  reset until VRECT is back above the rising trip.
- Result: `signoff sim signoff/maegate.toml tran --corner X`: misses 0 at tt, ss_cold and ff_hot, VOUT at
  least 98.9% of VRECT whenever RSTN is high; `signoff sim signoff/maegate.toml slowfall --corner X`: reset at
  VRECT 0.778 / 0.832 / 0.708 V (tt / ss_cold / ff_hot) on a ~20 mV/us fall, against falling trips of 0.790 /
  0.849 / 0.715 V.

### P-10. The divider: ~20 pA near the threshold, then a capacitive split that lagged (review L4)
- Cause: a stack of diode-connected PMOS cannot carry 10 nA at 0.8 V at ss_cold and stay under the
  quiescent row at 1.2 V at tt (its current rises ~500 times between the two).
- Fix: eight res_high_po sections, ~200 nA at 1.2 V tt and ~120 nA at 0.8 V ss_cold, with two MIMs that
  split fast edges in the same 5:3 ratio.
- Seen: `signoff sim signoff/maegate.toml burst --corner X`: TAP/VRECT 1.31 / 1.37 / 0.81% (tt / ss_cold /
  ff_hot) from its settled value 0.5 us into the burst, low, relaxing over ~1 us: the upper MIM was too small
  for the comparator's input gates on TAP. Fix: the upper MIM from 16.2 to 16.5 um: 0.50 / 0.66 / 0.05%.
- Cost: iq at tt 1.73 uA (`signoff sim signoff/maegate.toml iq --corner tt`; 0.85 uA with the PMOS stack).

### P-11. lsw: the switch widened to 960 um
- Seen: with 640 um, VOUT fell to 91% of VRECT at RF off at ss_cold before the reset (block run). Fix: 960 um.

### P-12. The slow fall at ss_cold resets late (open, see the pending list)
- Seen: `signoff run signoff/maegate.toml` (rect and clamp extracted): slowfall at ss_cold resets at VRECT
  0.807 V, 42 mV of VRECT under the slow-ramp falling trip (0.849 V) and under its row's 0.822 V. tt and ff_hot
  reset 13 and 8 mV late. Before the clamp took its own reference and before the core was drawn, the same bench
  gave 0.832 V at ss_cold (schematic).
- Split (`signoff sim` of slowfall at ss_cold with one block drawn at a time): rect extracted, clamp schematic
  0.808 V, VRECT falling at 109 mV/us at the reset; clamp extracted, rect schematic 0.834 V at 10 mV/us; both
  schematic 0.833 V.
- Cause: near the trip at ss_cold the extracted rectifier's output falls away (109 mV/us where the amplitude
  asks ~20 mV/us), so the reset meets a fast fall and comes the comparator's delay late. Why the drawn rectifier
  loses its output there, at about 1.1 V of amplitude, has not been run yet; the fix belongs in the rectifier.

### P-13. One mismatch sample released during the hold before rst's fast ramp (open, see the pending list)
- Seen: `signoff run signoff/maegate.toml`, rst at ff_hot, sample 9 of 30: DEC was already high when the 1 V/us
  ramp began from the 0.75 V hold, so the fast-ramp figures have no value and the three mismatch rows none. That
  sample's slow rising trip is 0.786 V, the lowest of the 90 runs.
- Cause: the hold is 36 mV of VRECT under that trip, and the 0 to 0.75 V power-up before it passes through the
  reference's start. Whether the release comes from the start-up or from the hold alone has not been run yet; a
  release during start-up would be the L2 hazard again and must be closed at the reference, not in the bench.

### P-14. A burst near the thresholds from an empty store released the reset and took it back (closed)
- Seen: `signoff sim signoff/maegate.toml burst_low --corner tt,ss_cold,ff_hot` (bursts from an empty store at
  1.0, 1.1, 1.2 and 1.3 V into 10 kohm, rect and clamp extracted): RSTN rose and fell again at tt 1.1 V and 1.2
  V (rising once more at 1.2 V) and at ss_cold 1.2 V; every other case rose once or not at all.
- Cause 1: the comparator powers up released, and only REFOK held the decision. When REFOK rose (0.7 us at tt
  1.1 V), VREF was still 9% under its settled value, so DEC was released against the falling trip and a low
  VREF, at 0.79 V of VRECT, under the rising trip.
- Cause 2: the store peaks about 0.2 us into such a burst and sags by 50 to 80 mV as the draw settles. The lag
  detector (four copies against two units) read the sag as a fall, and with VRECT under the level pair's ~0.95
  V the brown-out path asserted.
- Attempt 1 (development runs, the por netlist swapped into those decks): the steering reads asserted until
  REFOK has risen, and the lag detector has one copy against two units (its trip up by nVt ln 4). tt 1.2 V and
  ss_cold 1.2 V then rose once and held; tt 1.1 V still rose and fell, released at REFOK's rise.
- Attempt 2: as 1, with REFOK reaching the steering and the decision through a wait of about 0.25 us (an RC
  after a buffer; driven from REFOK itself, the RC held REFOK low for microseconds, since its pull-up is a
  mirror copy, F-1). Every case held but tt 1.1 V, where DEC was released when the wait ended (1.25 us) with
  TAP 15 to 24 mV under VREF, and RSTN fell at 2.80 us.
- Cause 3, found on attempt 2 (node voltages of that run): at VRECT 0.78 V NB was still half-way (0.31 V at
  1.0 us, 0.50 V at 2.8 us), so the comparator's tail had about a nanoampere and n1 slewed at ~20 mV/us. Its
  output kept the released state it powered up in while VREF was low. At the same bias, held at DC, it reads
  asserted (a development operating point), so headroom was not the cause, as first written here.
- Fix (attempt 3): the comparator is held in its asserted state (n1 pulled up, out pulled down) until the
  wait after REFOK has passed, with the wait and the lag detector of attempt 2; the steering is a plain
  inverter again, since out is held low. Every release is then a decision against the rising trip.
- Runs (`signoff run signoff/maegate.toml`, rect and clamp extracted, por schematic): burst_low_refalls 0 in
  all twelve cases; every row that held still holds. The release comes later, by the wait: 0.578 / 0.783 /
  0.457 us (tt / ss_cold / ff_hot, was 0.300 / 0.458 / 0.228 us); iq 1.891 uA at tt (was 1.908); on the 1 V/us
  fall of rst the brown-out asserts later, at 0.877 / 0.877 / 0.849 V (was 0.935 / 0.956 / 0.990 V); VREF's
  error at the decisions of rst 3.51 / 3.57 / 3.72% (was 3.03 / 2.82 / 2.56%); tap_tracking 0.91 / 0.94 /
  0.58% (was 0.50 / 0.66 / 0.06%), nearer its 1%: its worst cycle comes as the switch closes (0.59 us at tt,
  0.77 us at ss_cold, read from the burst runs' raw files), now after the 0.5 us from which that row reads.
  At the crossings (`make crossings`, schematic) the burst's TAP ratio error is 0.96 / 0.94 / 1.07% (ss_cold /
  ss_rc_low / ff_rc_high), over the 1% of tap_tracking at ff_rc_high, a corner where that row is not judged;
  not mended. P-13 (the ff_hot mismatch sample of rst) still voids.

## ref

Development runs: the reference alone, NB loaded with eight unit sinks, VREF with one gate.

### F-1. First cut: failures met while building it
- REFOK falsely high at 0.4 to 0.8 V on a slow ramp: the logic PMOS had l=1 (|Vth| ~0.9 V), so its inverter
  lagged VRECT. Fix: short PMOS in the logic, and REFOK's pull-up a mirror copy (gate pb), so that with no
  reference current it cannot rise.
- The core looked stuck at ~25 nA: the cascode bias node had ~1 nA for ~0.6 pF of gates. Fix: 20/0.25
  cascodes and ~15 nA of cascode bias.
- Start-up of 2 to 3 us: the high-poly resistors' own capacitance grows the VREF network's RC with R^2, and the
  kick overshot. Fix: twice the current in the VREF branch (half the resistance), VREF held at 0 during the kick.
- REFOK rose before VREF (a false-release hazard): fix, a "VREF present" term in REFOK.
- A trip-point change in the start-up inverter helped an ss_cold collapse case but slowed the four ramps: reverted.

### F-2. The first cut misses its precision, floor and REFOK budgets (closed by F-5)
- Seen (development runs): VREF sigma 17.1 mV over 20 seeds at tt (3 sigma +-12% against +-2% budgeted); VREF
  within 2% only from 0.79 / 0.84 / 0.78 V (tt / ss_cold / ff_hot); REFOK falls late (0.48 to 0.72 V) and stays
  high after a partial collapse. In the whole circuit (`signoff sim signoff/maegate.toml startup`, each corner)
  start-up takes 1.59 / 2.57 / 1.16 us (limit 2 us; 0.95 / 1.09 / 0.73 us alone: the por's and the clamp's gates
  load NB and VREF); VREF rises to 0.50 V at VRECT 1.6 V and sits at 0.39 V for ~1 us after the overvoltage;
  `signoff sim signoff/maegate.toml rst --corner ss_cold --samples 30`: rising threshold mean +- 3 sigma 0.758 to
  1.015 V and hysteresis 19 to 234 mV (ff_hot: 0.835 to 1.008 V, 123 to 134 mV; tt 0.811 to 0.990 V, 110 to
  120 mV).
- Cause: weak-inversion PMOS mirrors of ~9 um2 (L = 0.18, chosen for start-up speed) set the current, and the
  PTAT I*R third of VREF carries their error with a gain of ~2.5; M2 has no cascode (no headroom).

### F-3. Attempt 1 at the reset-threshold mismatch rows: a Delta-VSG core with a degenerated VREF copy ("F2")
- Changed: PMOS Delta-VSG beta multiplier (diode pair 2 x 500/0.18, M2 4 x 200/0.18 over R1), the VREF copy
  matched to M2 and degenerated like it, so the current error is divided by (n VT + I R1)/(n VT); NMOS
  self-cascodes; REFOK from a MIM timer and a supply monitor.
- Figures (development runs): VREF sigma 3.3 mV at tt (30 seeds), 3.5 mV ss_cold, 2.4 mV ff_hot (10 seeds);
  line +0.5 to +1.1% from 1.0 to 1.8 V; floor 0.66 / 0.75 / 0.62 V static; but start-up 2.96 / 6.32 / 3.77 us on
  the startup bench (about 2.5 pF on the core's gate node: closed-loop pole ~150 to 200 kHz), 516 nA at tt, and
  REFOK high while VREF overshoots after the kick and after a collapse to 0.35 V (the timer keeps its charge).
- Not adopted: it would fail the start-up and release rows at every corner. Its designer's estimate: the same
  topology at the first cut's capacitance gives sigma ~8 mV, which would hold the threshold rows.

### F-4. Start-up missed 2 us at ss_cold in the whole circuit
- Seen: `signoff sim signoff/maegate.toml startup --corner ss_cold`: t_start_us 2.72 (limit 2); tt 1.79,
  ff_hot 1.31; the reference alone starts in ~1.1 us at ss_cold.
- Attempt 1 at this row (also attempt 2 at the threshold mismatch rows; development runs, not kept): a
  generated re-sizing of the reference (shorter mirrors, more kick current): start-up 1.35 us at ss_cold, iq
  1.23 uA, but rising threshold mean +- 3 sigma 0.41 to 1.14 V at ss_cold over 30 samples; not adopted.
- Cause (a development run of the first start-up case with waveforms, ss_cold): VREF crept up for ~2.5 us
  after the kick, 10% low at 1 us, and vi with it, while the core's own nodes had settled: VREF's source is the
  ~1 Mohm resistor tap, and the por's four 16/1 comparator units put 64 um2 of gate on it.
- Fix: the por's input units at 8/0.5 (the same W/L, a quarter of the area) and the TAP balance MIM with them:
  `signoff sim signoff/maegate.toml startup --corner X`: 0.84 us tt, 0.80 us ss_cold, 0.83 us ff_hot (also
  inside the 1 us stretch row). Cost: the pair's own sigma at TAP doubles (~1 to ~2 mV), small beside VREF's;
  `signoff sim signoff/maegate.toml rst --corner X` (30 samples): rising threshold 0.812 to 0.995 V at tt (met),
  0.835 to 1.012 V at ff_hot (was 1.008 V, a miss before), 0.647 to 1.073 V at ss_cold (was 0.665 to 1.067 V).

### F-5. VREF taken from the core's own NMOS diode (review L2)
- Change: VREF is the gate of the beta multiplier's NMOS diode, an NMOS Vgs at a PTAT/R current, so the PMOS
  mirror's error reaches it only through nVt*ln(I). Short cascodes biased from a longer PMOS diode keep the
  mirror ratio off VRECT. The start-up detector gained hysteresis and a 50 fF default on its sense node, and
  the kick is sized so VREF overshoots by 2% at most. A PMOS gated by the kick's complement lifts NB while the
  kick is on: NB took ~1 us to charge its ~0.5 pF of unit gates, and the comparator, unbiased, fell back to
  asserted in a tran burst at tt.
- Result: VREF within 2% of its settled value down to 0.64 / 0.75 / 0.60 V of VRECT (tt / ss_cold / ff_hot,
  development runs), below every falling trip; VREF sigma 3.8 mV (0.7%) at tt over 30 samples (rst run below);
  `signoff sim signoff/maegate.toml startup --corner X`: 0.39 / 0.57 / 0.21 us;
  `signoff sim signoff/maegate.toml rst --corner X --samples 30`: VREF within 3.8% of settled at every release
  and assertion (slow and 1 V/us ramps), rising trip 0.788 to 0.958 V over 3 sigma at the three corners,
  hysteresis 74 to 106 mV.
- Cost: VREF is 0.53 V at tt, 6% higher at ss_cold and 9% lower at ff_hot, so a block that compares with it
  follows that spread (C-7).
