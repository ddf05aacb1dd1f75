# maegate: review table

One row for each finding of the design review of the plan (R1 to R9), and a section for the cases of the
second review. Each row names the bench, condition or test that shows the finding closed, its result at tt and
the run that made it, and what is still open. "Schematic" throughout: nothing is drawn yet. Runs named
`sim BENCH X` are `signoff sim signoff/maegate.toml BENCH --corner X` on the sources of this commit.

## Design review of the plan

| Finding | Shown closed by | Result at tt (run) | Still open |
|---|---|---|---|
| R1 clamp knee spread | ovp (2.5 V into 100 kohm, load connected) at every corner; steady at ff_hot (the clamp must not eat the 1.5 V / 10 kohm point); clamp_loop | ovp vout_max_v 1.788 V (sim ovp tt; 1.860 V ss_cold, 1.705 V ff_hot in `signoff run signoff/maegate.toml`); vcr 82.02% (sim steady tt); pm 89.3 deg (sim clamp_loop tt) | the clamp I-V bench at the three corners and the crossings (ff_hot at 1.2 V, ss_cold at 2.5 V) is not built (pending: clamp_iv) |
| R2 decision trusts VREF where it is not valid | rst at every corner and over 30 mismatch samples; startup prints REFOK timing (to_*) beside VREF's (tv_*) | rising threshold 0.898 V, hysteresis 116 mV; 30 samples 0.812 to 0.995 V and 106 to 127 mV, 3 sigma (sim rst tt) | the mismatch rows at ss_cold and ff_hot miss (pending: rst_rise_mm, rst_hyst_mm); VREF sits low for ~1 us after an overvoltage (design notes F-2, P-8) |
| R3 brown-out faster than the detector | tran condition "RSTN low and the switch open before VRECT < 0.6 V" after RF off at 5.0 us; startup ramps also from 0.4 V | met: switch open 101 ns before VRECT < 0.6 V, RSTN low 7.3 ns before the switch opens (sim tran tt); start-up from 0.4 V 0.78 us (sim startup tt) | missed at ss_cold, where VREF is still low after the overvoltage (pending: function; design notes P-8) |
| R4 reset chatter at 0.9 to ~1.1 V | tran's 1.1 V burst at 6.0 us: at most one RSTN rise and no fall after it; the dummy load while asserted | met: 0 rises, 0 falls (sim tran tt) | the sweep of amplitude from 1.0 to 1.3 V is not built (pending: chatter_sweep) |
| R5 RSTN released before the load has a supply | tran: VOUT within 5% of VRECT before RSTN rises; RSTN falls before the switch opens (RF off, EN low) | met: VOUT 0.107% under VRECT at RSTN's rise (sim tran tt) | none at tt |
| R6 no-RF latch drains the store | iq starts from the latched state (RFP at VRECT) | iq 0.847 uA at 1.2 V (sim iq tt) | the model's rectifier current at zero amplitude: the model is not built (pending: model) |
| R7 steady and burst measure before release | tests/cases: steady and burst started with the reset held (EN held low) must print no figure (tests/run_cases.py, in make test) | both print no figure (make cases, tt) | none |
| R8 source ratios miss 75% | steady at the three corners, M1/M2 at 30/0.15 and M3/M4 at 80/0.15 (design notes R-2) | vcr 82.02%, pce 75.26% (sim steady tt) | none at the schematic; the extracted core is not built (pending: core) |
| R9 overvoltage onset with the load connected | ovp: store charged from empty by a 1.5 V burst, released, then 2.5 V for 1.5 us and back (void unless RSTN is high at the step; design notes C-4); tran's overvoltage at 10 kohm | ovp 1.788 V, dip 1.8 mV (sim ovp tt); tran vout_max_v 1.734 V (sim tran tt) | the extracted core (the row is written for it: pending core) |

## Second review of the plan

The issue that carried these cases asked for them in doc/design_review.rst; the project keeps one review file,
this one, so they are entered here.

1. RSTN could not follow EN. It held for the plan: por had no EN port and RSTN was timed from DEC alone.
   Fixed: por takes EN; RSTN = DEC AND EN AND (DEC AND EN delayed), the delay emptied whenever either falls,
   and EN low pulls RSTN low in two gates while lsw opens the switch through ~6 kohm. tran takes EN low at
   10.5 us and high at 10.9 us, with both orders as conditions and as the project's rows en_low_reset_first
   and en_high_fresh_reset: RSTN low 6.3 ns before the switch opens, and high 78 ns after it has closed (sim
   tran tt; 6.4 and 114 ns at ss_cold, 6.1 and 61 ns at ff_hot, each sim tran X).
2. No check required a release on a second burst. It held for the plan (the burst bench starts empty; tran's
   1.1 V burst accepts no rise). Fixed in the bench: tran adds a second 1.5 V burst at 8.5 us after RF off at
   8.0 us, from the state the first left, with a miss unless RSTN releases within 2 us (condition release2
   and the row second_burst_release). The reference's start-up does not rest on stored charge (its default
   is set by device ratios), and it releases: 0.73 us (sim tran tt), 1.44 us at ss_cold and 0.55 us at
   ff_hot (sim tran X).
