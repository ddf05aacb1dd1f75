maegate design review
=====================

One row for each finding of the reviews of the plan (R1 to R9 and the two cases of the second review), of
the review of the first landed circuit (L1 to L9) and of later ones (O1, O2). Each row gives the case that
failed, its severity, the fix and the run that covers it, with the result now. Results are from ``signoff
run signoff/maegate.toml`` in CI, with rect and clamp extracted and the other blocks on their schematics, at
tt / ss_cold / ff_hot. The sweeps are the recorded ones in ``doc/records``, made by ``make clamp-iv``,
``make chatter-sweep``, ``make crossings`` and ``make corners MC=40``.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 26 16 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1 clamp knee spread
     - A plain stack's knee moves 0.5 to 0.9 V over the corners: off at 1.2 V at ff_hot, it needs ~2.2 V at ss_cold for milliamps.
     - serious
     - The knee is a comparison of VRECT/2 with the clamp's own reference (a Vgs plus a PTAT I R), not a sum of drops (design notes C-5, C-8).
     - make clamp-iv; make crossings; ovp
     - Knee at 10 uA 1.572 / 1.599 / 1.571 V, 1.543 to 1.621 V at the crossings; ovp from 1.5 V 1.834 / 1.867 / 1.795 V. Met; the overvoltage at a burst's start is not (last row).
   * - R2 reset trusts an invalid VREF
     - During start-up and collapse VREF sags while TAP does not, so the reset releases at 0.55 to 0.65 V.
     - serious
     - VREF is the core's own NMOS Vgs, valid below every falling trip; REFOK gates the release (F-5).
     - rst at every corner, rows rst_vref_err and rst_vref_err_mm; make corners MC=40
     - VREF within 3.51 / 3.57 / 3.72% of settled at every decision. One ff_hot sample of 30 gave no fast-ramp release (pending).
   * - R3 brown-out faster than the detector
     - RF off into 10 kohm empties the store in ~0.3 us, faster than a 0.5 us comparator.
     - serious
     - A bias-free brown-out path, a lag detector AND a level pair, asserts the decision (P-7, P-9).
     - tran condition: RSTN low and the switch open before VRECT < 0.6 V
     - Met at every corner (tran misses 0).
   * - R4 reset chatter at 0.9 to 1.1 V
     - At ~1.0 V the unloaded store releases, the load pulls it under the falling trip, and the reset cycles.
     - serious
     - A dummy load stands in for the load while the reset is asserted.
     - tran's 1.1 V burst; make chatter-sweep
     - One rise and one fall through the 1.0 to 1.3 V sweep at each corner. Met.
   * - R5 RSTN before the load has a supply
     - RSTN drove the switch, so reset released with VOUT still near 0.
     - serious
     - DEC closes the switch; RSTN is driven from VOUT and rises after a fresh delay; EN low pulls it low first.
     - tran conditions at every RSTN rise, at RF off and at EN low
     - Met at every corner.
   * - R6 no-RF latch drains the store
     - With no RF one pin latches at VRECT and the feed draws ~3.5 uA at 1.2 V.
     - serious
     - The pins get a DC level with no RF and the feed gates are AC-coupled with a bleed (R-3).
     - iq from the latched state
     - 1.891 uA at tt (limit 2 uA). Met.
   * - R7 steady and burst measure before release
     - steady could read an unreleased plateau, burst a near-zero release time.
     - moderate
     - steady opens its window once released; burst counts only a rise after VRECT > 0.6 V with RSTN seen low.
     - tests/cases: both benches with the reset held (make cases)
     - Both print no figure, as they must.
   * - R8 the source's ratios miss 75%
     - M1 to M4 at 10/0.15 give 73 to 74.5% at 1.5 V into 10 kohm.
     - serious
     - Larger pass devices and a rebuilt output budget (R-2, R-5).
     - steady at every corner, extracted rectifier
     - VCR 82.08 / 82.05 / 80.84%, PCE 70.83 / 74.48 / 62.48%. Met.
   * - R9 overvoltage onset with the load connected
     - ovp started empty, so the onset with the load connected was never tried.
     - moderate
     - ovp starts released at 1.5 V into 100 kohm and steps to 2.5 V and back (C-4); the clamp has an edge boost (C-8).
     - ovp at every corner; tran's overvoltage
     - ovp from 1.5 V 1.834 / 1.867 / 1.795 V (limit 1.90 V), met. From 1.8 V and from an empty store it is not (last row).
   * - Second review, case 1: RSTN could not follow EN
     - por had no EN port, so RSTN was timed from DEC alone.
     - serious
     - por takes EN; RSTN falls in two gates on EN low and rises after a fresh delay on EN high.
     - tran's EN cycle; rows en_low_reset_first and en_high_fresh_reset
     - RSTN leads the switch by 9.5 / 9.7 / 9.2 ns and rises 78 / 114 / 61 ns after it closes. Met.
   * - Second review, case 2: no release asked of a second burst
     - No check required a release on a burst that follows another.
     - moderate
     - tran adds a second 1.5 V burst from the state the earlier one left.
     - row second_burst_release
     - 0.181 / 0.407 / 0.164 us. Met.
   * - L1 gate network not the specified one
     - The pass gates were coupled from the opposite pin, with no capacitor to VSS.
     - serious
     - CP/CN from each gate to VSS beside the RF-gated feed; the opposite-pin coupling kept as a named addition (R-5).
     - steady at every corner; the A/B in the design notes (R-5)
     - VCR 82.08 / 82.05 / 80.84%. Met.
   * - L2 reset can release with VREF invalid
     - rst at ss_cold, 30 samples: releases at 0.73 V with 2 to 4 mV of hysteresis.
     - serious
     - VREF from the core's own NMOS diode, valid down to 0.64 / 0.75 / 0.60 V (F-5).
     - rst at every corner and over mismatch (rows rst_vref_err_mm, rst_rise_mm, rst_hyst_mm)
     - Nominal met. The mismatch rows are pending: in one ff_hot sample of 30 the reset was already released at the 0.75 V hold before the fast ramp, so those rows have no figure.
   * - L3 a slow fall is not detected
     - At tt, VRECT falling at 50 mV/us, RSTN stayed high down to 0.66 V.
     - serious
     - A plain comparator on a valid VREF, which decides at any slope (P-9).
     - slowfall at every corner, rows slowfall_reset_*
     - Reset at 0.777 / 0.807 / 0.707 V. tt and ff_hot met. ss_cold misses its 0.822 V limit (pending).
   * - L4 divider does not track in a burst
     - ~20 pA near the threshold at ss_cold; TAP/VRECT wandered by 8% in a burst.
     - serious
     - A resistive 5/8 ladder carrying ~120 nA at 0.8 V ss_cold, with a matched capacitive split (P-10). The specification names a MOS divider; a diode stack cannot carry 10 nA there within the quiescent row.
     - burst at every corner (row tap_tracking); rst's 1 V/us ramp
     - TAP/VRECT within 0.91 / 0.94 / 0.58% from 0.5 us. Met; 1.07% at the ff_rc_high crossing (P-14).
   * - L5 detector grown past the specified block
     - 128 MOS, four RC timers, a REFOK hold, an equaliser and a latch.
     - serious
     - Hold, equaliser, bias flag and output clamp removed. One brown-out path remains, with each device's reason beside it (P-9).
     - tran and rst at every corner
     - function met at every corner.
   * - L6 load on a sagging supply at ss_cold
     - VOUT fell under 90% of VRECT from 0.85 V with the switch closed.
     - serious
     - The switch is 960 um (P-11) and the falling trip is higher with the new VREF.
     - tran condition vout_90pct; row slowfall_vout
     - VOUT at least 96.75% of VRECT while released. Met.
   * - L7 clamp knee inside the operating range
     - ff_hot, 1.8 V into 10 kohm: the knee at 1.38 V took the load current (PCE 41%).
     - serious
     - A knee above the operating range that holds over the corners (C-8).
     - clamp_share at every corner; make clamp-iv
     - The clamp draws 0.22 / 0.11 / 0.49% of the load current. Met.
   * - L8 clamp loop shown with a stand-in bias
     - clamp_loop fed NB from an ideal source.
     - minor
     - NB from the reference in the bench; a 2.0 to 2.5 V step with RF (clamp_step).
     - clamp_loop and clamp_step at every corner
     - Phase margin 104 deg; ring 8.16 / 6.82 / 6.40 mV (limit 10 mV). Met.
   * - L9 pending list and documents
     - The pending list lacked the unbuilt targets, the table was in the wrong file, and the headers summarised their ports.
     - minor
     - The pending list is kept true, this table is in doc/design_review.rst, and the headers are cut to one line.
     - signoff/pending, printed by CI
     - Only the model, its rows, its fault, the datasheet and the rows listed as unmet remain open.
   * - O1 overvoltage where a burst meets the clamp
     - A 2.5 V burst from empty reaches 2.10 V; a step from 1.8 V, 1.94 V (tt; signoff sim).
     - serious
     - None landed: the reference's kick blinds the clamp's local reference (C-13, C-14).
     - rows ovp_burst, ovp_from_1v8
     - Pending.
   * - O2 false release at 1.0 to 1.3 V
     - Bursts from empty at 1.1 to 1.2 V release the reset and take it back (tt, ss_cold; signoff sim).
     - serious
     - The comparator is held asserted until a wait after REFOK; the lag detector's trip is raised (P-14).
     - row burst_low_refalls
     - 0 falls in all twelve cases. Met.
