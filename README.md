# maegate

maegate is a 433.92 MHz differential RF-to-DC power front end for a duty-cycled wireless biomedical implant,
on SKY130 (sky130A, 1.8 V devices only: nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1). Each burst from the
external coil charges a 32 pF MIM store through a cross-coupled bootstrap rectifier with dynamic threshold
compensation; a shunt clamp caps the store; a beta-multiplier reference and a reset detector decide, under a
dummy load equal to the rated one, that the store is good; a PMOS switch then connects the load, and the
power-on reset RSTN, driven from the switched supply, releases once the load has its supply. There is no
logic and no trim; EN is a pin. Every block is a hand-written SPICE subcircuit under ip/, and the rectifier
and the clamp are drawn (layout/) and judged extracted.

```
        coil model (bench/coil.spice)                 maegate (ip/maegate.spice)
 EMF/2 --L/2--R_Q/2--2C_t--50R-- RFP --+-----------------------------------------------------+
 (amp)                                 | rect --VRECT--+-- store, 32 pF MIM                    |
 EMF/2 --L/2--R_Q/2--2C_t--50R-- RFN --+               +-- clamp (own knee reference, pair, shunt)
                                       |               +-- ref --VREF, NB, REFOK--+             |
                                       |               +-- div --TAP--------------+-- por --DEC, RSTN --> RSTN
                                       |               +-- lsw <-- DEC, EN ----------------------- EN
                                       |                    +-- VOUT -----------------------------> VOUT -- load
                                       +------------------------------------------ VSS ----------> VSS
```

## Pins

| Pin | Function |
|---|---|
| RFP, RFN | differential RF input from the coil, 433.92 MHz; 0.9 to 1.8 V operating amplitude |
| VRECT | the store (32 pF MIM inside): the rectifier's output, held by the clamp; supplies the reference, the reset detector and EN's logic |
| VOUT | the switched supply of the load, VRECT through the PMOS switch once the reset decision is released |
| RSTN | power-on reset, active low, driven from VOUT; rises 61 to 114 ns after the switch closes (row en_high_fresh_reset) |
| EN | load enable, a CMOS input in the VRECT domain; high lets the switch close once the reset decision is released, low holds the switch open and RSTN low; tie it to VRECT or drive it from logic supplied by VRECT, never from VOUT |
| VSS | ground and substrate |

## Results

Figures are from `signoff run signoff/maegate.toml` in CI (a clean clone of commit 5c8e738), with rect and clamp
extracted (their drawn netlists, capacitance only) and ref, div, por and lsw on their schematics. The
per-bench tables of every corner are in doc/records/corners.md (`make corners MC=40`); that record judges
every row at all three corners, also those that the sign-off applies at one corner only (iq at tt, each
slowfall_reset row at its own corner), so its misses of those rows at other corners are not misses of the row. "Pending" rows
stand on signoff/pending with their cause.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vcr, 1.5 V into 10 kohm | >= 75% | 82.08% | 82.05% | 80.84% | met |
| pce, 1.5 V into 10 kohm | >= 40% | 70.83% | 74.48% | 62.48% | met |
| pce_50 (stretch, tt) | >= 50% | 70.83% | - | - | met |
| release, from an empty store | <= 2 us | 0.578 us | 0.783 us | 0.457 us | met |
| step_settle, 1.5 to 1.4 V | <= 1 us | 0.062 us | 0.297 us | 0.048 us | met |
| step_reset | 0 | 0 | 0 | 0 | met |
| ovp, 2.5 V into 100 kohm, step from a store settled at 1.5 V | <= 1.90 V | 1.834 V | 1.867 V | 1.795 V | met |
| ovp_burst, 2.5 V burst from an empty store, 100 kohm * | <= 1.90 V | 2.103 V | 2.145 V | 2.024 V | pending |
| ovp_from_1v8, step to 2.5 V from a store settled at 1.8 V * | <= 1.90 V | 1.937 V | 1.966 V | 1.897 V | ff_hot met, tt and ss_cold pending |
| rst_rise, slow ramp | 0.70 to 1.00 V | 0.879 V | 0.931 V | 0.814 V | met |
| rst_hyst, slow ramp | 50 to 150 mV | 88.8 mV | 82.0 mV | 98.9 mV | met |
| rst_rise_mm, 30 samples | 0.70 to 1.00 V over 3 sigma | no figure | no figure | no figure | pending |
| rst_hyst_mm, 30 samples | 50 to 150 mV over 3 sigma | no figure | no figure | no figure | pending |
| iq, 1.2 V, no RF (tt) | <= 2 uA | 1.891 uA | - | - | met |
| function_tt, function (tran) | 0 misses | 0 | 0 | 0 | met |
| ref_start | <= 2 us | 0.369 us | 0.558 us | 0.208 us | met |
| ref_start_1us (stretch) | <= 1 us | 0.369 us | 0.558 us | 0.208 us | met |
| clamp_pm | >= 45 deg | 104.2 deg | 104.1 deg | 104.5 deg | met |
| model | <= 30 mV | - | - | - | pending (not built) |
| en_low_reset_first (project) | >= 0 ns | 9.5 ns | 9.7 ns | 9.2 ns | met |
| en_high_fresh_reset (project) | >= 50 ns | 78.4 ns | 113.7 ns | 60.7 ns | met |
| second_burst_release (project) | <= 2 us | 0.181 us | 0.407 us | 0.164 us | met |
| clamp_share, 1.8 V into 10 kohm (project) | <= 1% | 0.22% | 0.11% | 0.49% | met |
| clamp_ring, 2.0 to 2.5 V step (project) | <= 10 mV | 8.16 mV | 6.82 mV | 6.40 mV | met |
| rst_vref_err (project) | <= 5% | 3.51% | 3.57% | 3.72% | met |
| rst_vref_err_mm, 30 samples (project) | <= 5% | no figure | no figure | no figure | pending |
| burst_low_refalls, RSTN falls after its first rise, 1.0 to 1.3 V bursts from empty (project) | 0 | 0 | 0 | 0 | met |
| tap_tracking, burst (project) | <= 1% | 0.91% | 0.94% | 0.58% | met |
| slowfall_reset_* (project, one row a corner) | >= 0.763 / 0.822 / 0.687 V | 0.777 V | 0.807 V | 0.707 V | tt and ff_hot met, ss_cold pending |
| slowfall_vout (project) | >= 90% | 99.10% | 96.76% | 99.60% | met |

\* ovp_burst and ovp_from_1v8 judge the specification's overvoltage limit on two more cases, a 2.5 V burst from
an empty store (bench/ovp_burst.spice) and the ovp bench from 1.8 V; one of them alone runs as `signoff sim
signoff/maegate.toml ovp_burst --corner tt`. The limit is not met where a burst meets the clamp: a 2.5 V burst
from an empty store passes 1.90 V at every corner, and so does a step from 1.8 V at tt and ss_cold (design notes
C-13; the attempts at a fix in C-14). burst_low_refalls is the worst of four amplitudes (1.0, 1.1, 1.2 and 1.3
V): no burst from an empty store releases the reset and takes it back (design notes P-14).

The mismatch rows have no figure because one ff_hot sample of 30 voids its fast ramp (signoff/pending). On the
slow ramp of all 90 runs the thresholds that rst reads, the first release and the first assertion, lie inside
the limits: rising trip 0.789 to 0.955 V and hysteresis 72 to 107 mV over 3 sigma; VREF's error at the
decisions of the other 89 runs is at most 4.35%. rst reads only the first crossing of each edge, so the slow
falling trip is not shown free of a second release under mismatch.

The reset thresholds depend on the ramp (`signoff sim signoff/maegate.toml rst --corner X`):

| Ramp of VRECT | tt | ss_cold | ff_hot |
|---|---|---|---|
| slow (0 to 1.2 V in 40 ms), rising / falling | 0.879 / 0.790 V | 0.931 / 0.849 V | 0.814 / 0.715 V |
| 1 V/us, the pace of a burst, decision DEC rising / falling | 1.003 / 0.877 V | 1.083 / 0.877 V | 0.907 / 0.849 V |

rst reads the internal decision DEC, not RSTN. On a 1 V/us rise the comparator's delay adds 80 to 150 mV to
DEC's release; RSTN is released later than the table shows, by its own delay after the switch closes (Pins),
0.06 to 0.11 V of VRECT at this pace. The specification's window applies to the slow ramp. On a fast fall the
brown-out path (a lag detector and a level pair near 0.95 V) asserts before the comparator, so the falling
threshold at 1 V/us lies above the slow one, and at ff_hot even above the slow rising one.

`make tran-typ` runs the whole circuit at tt in about 7 minutes on one core. In CI, with every bench at
three corners, the longest bench is slowfall (20 us of RF, about 16 minutes a corner on the extracted core).

## The drawn core

The rectifier and the clamp are drawn by layout/core.py (`make layout`), DRC-clean in KLayout's deck and
Magic's rules and LVS-matched with netgen (`signoff run signoff/core.toml`, SIGNOFF PASS). Every row of
signoff/maegate.toml simulates their extracted netlists (capacitance only); ref, div, por and lsw are
schematic, and the top-level nets carry estimated wire loads.

| Cell | Area | Wiring capacitance | Row on the block alone (tt / ss_cold / ff_hot) |
|---|---|---|---|
| rect | 3035 um2 | 301 fF | rect_vcr, output at 1.5 V into 10 kohm (at least 75%): 82.25 / 82.24 / 81.02% |
| clamp | 5783 um2 | 364 fF | clamp_ovp, store at 1.5 mA of clamp current (at most 1.90 V): 1.516 / 1.611 / 1.402 V |

The rectifier's two halves are mirror images about its vertical axis: the PMOS pass pair (common source VRECT,
one well) above the NMOS pair (common source VSS), the two bootstrap networks and their MIMs left and right,
and the pin buses at the outer edges. The clamp has its device rows on the left, a channel of met3 spines in
the middle and the MIMs and long resistors on the right; the shunt sits in the lower left corner between the
VSS and VRECT buses, and the loop's mirror nodes are wired locally without dummies, because the loop does not
tolerate capacitance there (design notes, C-10).

![rect](doc/layout-rect.png) ![clamp](doc/layout-clamp.png)

## Commands

    make tran-typ       the whole circuit at typical through bursts, a step, an overvoltage, RF off and an
                        EN cycle (signoff sim signoff/maegate.toml tran --corner tt), 6 to 7 minutes
    make corners MC=40  every bench at tt, ss_cold and ff_hot, then rst over MC mismatch samples at each;
                        writes doc/records/corners.md
    make crossings      each block's shortest bench at the crossings of the specification's ranges (slow and
                        cold, passives against transistors, fast and hot at 0.9 V); writes
                        doc/records/crossings.md; never run by CI
    make layout         draws rect and clamp (layout/core.py with $PYTHON_EXE, which has the klayout module)
                        into build/gds, and their pictures doc/layout-rect.png and doc/layout-clamp.png
    make clamp-iv       the clamp's I-V at the three corners (doc/records/clamp-iv.md)
    make chatter-sweep  the reset through an amplitude sweep from 1.0 to 1.3 V and back
                        (doc/records/chatter-sweep.md), about 30 minutes
    make test           what CI runs (.ci/run): the measures' tests, the project's own cases, then
                        `signoff run` on each configuration in signoff/ after make layout

make model and make datasheet, which the specification also lists, are not built yet (signoff/pending).
Every target sets up what it needs (a Python venv in build/venv from requirements.txt). Tools the project
needs, all on this machine: `signoff`, the sign-off command, which runs the benches at every corner of the
locked limits and judges each figure (its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failing item is on signoff/pending); ngspice 45; Magic and netgen (DRC, LVS and
extraction through signoff); the sky130A kit under $PDK_ROOT; a Python with the klayout module
($PYTHON_EXE); Python 3 with venv and pip (numpy, pinned in requirements.txt).

## Layout of the repository

- ip/: one block a file (rect, clamp, ref, div, por, lsw) and the top, maegate.spice.
- bench/: plain ngspice decks, one per bench of the architecture plus ovp_burst (a 2.5 V burst from an empty
  store) and burst_low (a 1.0 to 1.3 V burst from an empty store), and the coil model.
- layout/: the drawn core, core.py (device functions and the run) and one file a cell (rect.py, clamp.py).
- tools/: the waveform measures of the benches (post scripts) and the generator of the records, with tests in
  tests/.
- tests/: the measures' tests, the project's own cases (tests/cases/, run by tests/run_cases.py) and the
  deliberate test bugs that signoff plants (tests/faults/: one in the reference's netlist, one in the layout
  script).
- signoff/: maegate.toml (every row of the whole circuit), core.toml (the drawn core: DRC, LVS, extraction and
  one row on each drawn block alone), the locked limits (an unchanged copy) and the pending list.
- bench/sweeps.toml: the longer sweeps and the crossing corners, run by make targets and never by CI.
- doc/: the review table (design_review.rst), the design notes (design-notes.md), the pictures of the drawn
  cells (made by make layout) and the recorded results of the longer make targets (records/, each made by
  tools/record.py and saying so in its first line).
