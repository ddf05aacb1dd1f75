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

## Results

@@RESULTS@@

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
- bench/: plain ngspice decks, one per bench of the architecture, and the coil model.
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
