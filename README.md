# maegate

maegate is a 433.92 MHz differential RF-to-DC power front end for a duty-cycled wireless biomedical implant,
on SKY130 (sky130A, 1.8 V devices only: nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1). Each burst from the
external coil charges a 32 pF MIM store through a cross-coupled bootstrap rectifier with dynamic threshold
compensation; a shunt clamp caps the store; a beta-multiplier reference and a reset detector decide, under a
dummy load equal to the rated one, that the store is good; a PMOS switch then connects the load, and the
power-on reset RSTN, driven from the switched supply, releases once the load has its supply. There is no
logic and no trim; EN is a pin. Every block is a hand-written SPICE subcircuit under ip/.

```
        coil model (bench/coil.spice)                 maegate (ip/maegate.spice)
 EMF/2 --L/2--R_Q/2--2C_t--50R-- RFP --+-----------------------------------------------------+
 (amp)                                 | rect --VRECT--+-- store, 32 pF MIM                    |
 EMF/2 --L/2--R_Q/2--2C_t--50R-- RFN --+               +-- clamp (biased stack, inverter, shunt)
                                       |               +-- ref --VREF, NB, REFOK--+             |
                                       |               +-- div --TAP--------------+-- por --DEC, RSTN --> RSTN
                                       |               +-- lsw <-- DEC, EN ----------------------- EN
                                       |                    +-- VOUT -----------------------------> VOUT -- load
                                       +------------------------------------------ VSS ----------> VSS
```

## Results

Every figure below is on the schematic (nothing is drawn yet), at tt, from
`signoff sim signoff/maegate.toml BENCH --corner tt` (BENCH named in the row); "met" means met at every corner
the row names in `signoff run signoff/maegate.toml`, and "pending" that the row stands on signoff/pending, with
its figures at the failing corners and its reason. Rows marked "extracted core" in the specification are judged
on the schematic until the core is drawn (pending: core).

| Row | Limit | tt figure (bench) | Status | Source |
|---|---|---|---|---|
| vcr | >= 75% | 82.02% (steady) | met | schematic |
| pce | >= 40% | 75.26% (steady) | met | schematic |
| pce_50 (stretch, tt) | >= 50% | 75.26% (steady) | met | schematic |
| release | <= 2 us | 1.022 us (burst) | met | schematic |
| step_settle | <= 1 us | 0.060 us (step) | met | schematic |
| step_reset | 0 | 0 (step) | met | schematic |
| ovp | <= 1.90 V | 1.788 V (ovp) | met | schematic |
| rst_rise | 0.70 to 1.00 V | 0.898 V (rst) | met | schematic |
| rst_rise_mm | 0.70 to 1.00 V, 3 sigma of 30 | 0.812 to 0.995 V (rst) | pending (ss_cold, ff_hot) | schematic |
| rst_hyst | 50 to 150 mV | 116 mV (rst) | met | schematic |
| rst_hyst_mm | 50 to 150 mV, 3 sigma of 30 | 106 to 127 mV (rst) | pending (ss_cold) | schematic |
| iq (tt) | <= 2 uA | 0.847 uA (iq) | met | schematic |
| function_tt | 0 misses | 0 (tran) | met | schematic |
| function | 0 misses | 0 (tran) | pending (ss_cold: 1) | schematic |
| ref_start | <= 2 us | 0.844 us (startup) | met | schematic |
| ref_start_1us (stretch) | <= 1 us | 0.844 us (startup) | met | schematic |
| clamp_pm | >= 45 deg | 89.3 deg (clamp_loop) | met | schematic |
| model | the model against the transistors | no figure: the model is not built | pending | - |
| en_low_reset_first (project) | >= 0 ns | 6.30 ns (tran) | met | schematic |
| en_high_fresh_reset (project) | >= 50 ns | 78.5 ns (tran) | met | schematic |
| second_burst_release (project) | <= 2 us | 0.727 us (tran) | met | schematic |

`make tran-typ` runs the whole circuit at tt in about 6 to 7 minutes on one core (382 s in CI of this commit).

## Commands

    make tran-typ    the whole circuit at typical: burst, step, overvoltage, RF off, 1.1 V burst,
                     second burst and an EN cycle (signoff sim signoff/maegate.toml tran --corner tt)
    make test        what CI runs (.ci/run): the measures' tests, the project's own cases, then
                     `signoff run` on each configuration in signoff/

Both set up what they need (a Python venv in build/venv from requirements.txt). Tools the project needs, all
on this machine: `signoff`, the sign-off command, which runs the benches at every corner of the locked
limits and judges each figure (its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means every failing item is on signoff/pending); ngspice 45; the sky130A kit under $PDK_ROOT; Python 3
with venv and pip (numpy, pinned in requirements.txt).

## Layout of the repository

- ip/: one block a file (rect, clamp, ref, div, por, lsw) and the top, maegate.spice.
- bench/: plain ngspice decks, one per bench of the architecture, and the coil model.
- tools/: the measures of the steady, burst, step, ovp and tran benches (post scripts), with tests in tests/.
- tests/: the measures' tests, the project's own cases (tests/cases/, run by tests/run_cases.py) and the
  deliberate test bug that signoff plants (tests/faults/).
- signoff/: the configuration, the locked limits (an unchanged copy) and the pending list.
- doc/: the review table (design_review.rst), the design notes (design-notes.md) and the recorded results of the
  longer make targets (records/).
