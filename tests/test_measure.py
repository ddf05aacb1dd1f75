"""Tests of the benches' measures (tools/measure.py), the raw reader (tools/raw.py) and tools/post.py.

Each measure is fed synthetic waveforms with a known answer, tight enough to catch a factor of 2 or a
swapped edge or sign; where a measure picks a worst value, unequal values are tried in both orders; and
missing or garbled input must fail. Run: python -m unittest discover -s tests
"""

import io
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import post  # noqa: E402
import raw  # noqa: E402

T = measure.PERIOD


def write_raw(path, vectors, cut=0):
    """A binary ngspice raw file with the given vectors (time first); cut drops bytes from the end."""
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    data = ("\n".join(head) + "\nBinary:\n").encode() + body
    Path(path).write_bytes(data[: len(data) - cut] if cut else data)


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


def record(end, step=20e-12):
    return np.arange(0, end + step / 2, step)


class Primitives(unittest.TestCase):
    def test_mean_over_whole_cycles_takes_out_the_carrier(self):
        t = record(50 * T, 5e-12)
        y = 0.7 + 0.3 * np.sin(2 * np.pi * measure.F_RF * t)
        self.assertAlmostEqual(measure.mean(t, y, 10 * T, 30 * T), 0.7, places=5)
        ends, means = measure.cycle_means(t, y, 3 * T, 13.5 * T)
        self.assertEqual(len(means), 10)
        self.assertTrue(np.allclose(means, 0.7, atol=1e-5))

    def test_mean_of_a_ramp_is_its_midpoint(self):
        t = record(1e-6, 1e-9)
        self.assertAlmostEqual(measure.mean(t, 2 * t / 1e-6, 0.2e-6, 0.6e-6), 0.8, places=9)

    def test_window_outside_the_record_is_void(self):
        t = record(1e-6, 1e-9)
        with self.assertRaises(measure.Void):
            measure.mean(t, t, 0.5e-6, 2e-6)

    def test_crossing_direction(self):
        t = record(1e-6, 1e-9)
        y = np.sin(2 * np.pi * t / 1e-6)  # up through 0.5 at 1/12 us, down at 5/12 us
        self.assertAlmostEqual(measure.crossing(t, y, 0.5, 0, rising=True), 1e-6 / 12, delta=1e-9)
        self.assertAlmostEqual(measure.crossing(t, y, 0.5, 0, rising=False), 5e-6 / 12, delta=1e-9)

    def test_steps_of_an_envelope(self):
        t = record(10e-6, 1e-9)
        amp = np.interp(t, [0, 2.3e-9, 2e-6, 2.0023e-6], [0, 1.5, 1.5, 1.4])
        found = measure.steps(t, amp)
        self.assertEqual([round(level, 3) for _, level in found], [1.5, 1.4])
        self.assertAlmostEqual(found[1][0], 2e-6, delta=2e-9)


class Rstn(unittest.TestCase):
    def test_rise_is_the_half_vout_crossing_and_fall_follows(self):
        t = record(3e-6, 1e-9)
        vout = np.full_like(t, 1.2)
        rstn = ramp(t, 1.0e-6, 1.01e-6, 0, 1.2) - ramp(t, 2.0e-6, 2.01e-6, 0, 1.2)
        rises, falls = measure.rstn_edges(t, rstn, vout)
        self.assertEqual(len(rises), 1)
        self.assertAlmostEqual(rises[0], 1.005e-6, delta=1.5e-9)
        self.assertEqual(len(falls), 1)
        self.assertTrue(2.0e-6 < falls[0] < 2.01e-6)

    def test_rstn_that_follows_a_collapsing_vout_is_read_low(self):
        t = record(2e-6, 1e-9)
        vout = 1.2 - ramp(t, 1.0e-6, 1.1e-6, 0, 1.2)
        rises, falls = measure.rstn_edges(t, vout.copy(), vout)
        self.assertEqual(len(falls), 1)
        self.assertLess(falls[0], 1.1e-6)


def burst_record(t_rise, rstn_follows=False):
    t = record(3e-6, 1e-9)
    vrect = ramp(t, 0, 0.5e-6, 0, 1.2)
    vout = np.where(t > t_rise - 0.1e-6, vrect, 0.0)
    rstn = vrect.copy() if rstn_follows else np.where(t > t_rise, vout, 0.0)
    return t, vrect, vout, rstn


class Release(unittest.TestCase):
    def test_known_release_time(self):
        t, vrect, vout, rstn = burst_record(1.3e-6)
        seconds, level = measure.release(t, vrect, vout, rstn, 0.0)
        self.assertAlmostEqual(seconds, 1.3e-6, delta=2e-9)
        self.assertAlmostEqual(level, 1.2, places=6)

    def test_time_counts_from_the_burst(self):
        t, vrect, vout, rstn = burst_record(1.3e-6)
        self.assertAlmostEqual(measure.release(t, vrect, vout, rstn, 0.2e-6)[0], 1.1e-6, delta=2e-9)

    def test_rstn_high_when_vrect_passes_0v6_is_void(self):
        t, vrect, vout, rstn = burst_record(1.3e-6, rstn_follows=True)
        vout = vrect.copy()
        with self.assertRaises(measure.Void):
            measure.release(t, vrect, vout, rstn, 0.0)

    def test_no_release_is_void(self):
        t, vrect, vout, _ = burst_record(1.3e-6)
        with self.assertRaises(measure.Void):
            measure.release(t, vrect, vout, np.zeros_like(t), 0.0)


def steady_record(v_final=1.2, p_in=180e-6, rstn_end_low=False, rstn_never=False, drifting=False, end=3e-6):
    t = record(end, 10e-12)
    vrect = v_final + (0 if not drifting else 0.2 * t / end)
    vrect = vrect + 0.002 * np.sin(4 * np.pi * measure.F_RF * t) * np.ones_like(t)
    vout = np.where(t > 1.0e-6, vrect, 0.0)
    rstn = np.where(t > 1.05e-6, vout, 0.0)
    if rstn_never:
        rstn = np.zeros_like(t)
    if rstn_end_low:
        rstn = np.where(t > 2.8e-6, 0.0, rstn)
    # the pins' power: p_in on average, with a carrier ripple
    power = p_in * (1 + np.sin(2 * np.pi * measure.F_RF * t))
    return t, vrect, vout, rstn, power, vout / 10e3


class Steady(unittest.TestCase):
    def test_known_vcr_and_pce(self):
        got = measure.steady(*steady_record(), amp=1.5)
        self.assertAlmostEqual(got["vcr_pct"], 80.0, delta=0.01)
        self.assertAlmostEqual(got["pce_pct"], 100 * 1.2 ** 2 / 10e3 / 180e-6, delta=0.05)
        self.assertAlmostEqual(got["pin_uw"], 180.0, delta=0.05)
        self.assertGreater(got["window_us"], 1.05)

    def test_pce_follows_the_input_power_not_its_inverse(self):
        low = measure.steady(*steady_record(p_in=160e-6), amp=1.5)["pce_pct"]
        high = measure.steady(*steady_record(p_in=320e-6), amp=1.5)["pce_pct"]
        self.assertAlmostEqual(low / high, 2.0, delta=0.01)

    def test_reset_never_released_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.steady(*steady_record(rstn_never=True), amp=1.5)

    def test_reset_low_at_the_end_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.steady(*steady_record(rstn_end_low=True), amp=1.5)

    def test_a_drifting_store_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.steady(*steady_record(drifting=True), amp=1.5)

    def test_negative_input_power_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.steady(*steady_record(p_in=-1e-6), amp=1.5)


class Settle(unittest.TestCase):
    def record(self, tau=0.2e-6, t_step=2.5e-6, glitch=False, released=True):
        t = record(4.5e-6, 10e-12)
        dv = np.where(t > t_step, 0.08 * (1 - np.exp(-(t - t_step) / tau)), 0)
        vout = 1.2 - dv
        rstn = vout.copy() if released else np.zeros_like(t)
        if glitch:
            rstn = np.where((t > 3e-6) & (t < 3.02e-6), 0.0, rstn)
        return t, vout, rstn

    def test_known_settling_time_and_no_drops(self):
        t, vout, rstn = self.record()
        got = measure.settle(t, vout, rstn, 2.5e-6)
        final = 1.12 - 0.08 * np.exp(-2e-6 / 0.2e-6)
        expected = 0.2e-6 * np.log(0.08 / (0.01 * final))
        self.assertAlmostEqual(got["t_settle_us"], 1e6 * expected, delta=0.01)
        self.assertEqual(got["reset_drops"], 0)

    def test_slower_settling_reads_longer(self):
        t, vout, rstn = self.record(tau=0.1e-6)
        fast = measure.settle(t, vout, rstn, 2.5e-6)["t_settle_us"]
        t, vout, rstn = self.record(tau=0.2e-6)
        slow = measure.settle(t, vout, rstn, 2.5e-6)["t_settle_us"]
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.05)

    def test_a_reset_glitch_is_counted(self):
        t, vout, rstn = self.record(glitch=True)
        self.assertEqual(measure.settle(t, vout, rstn, 2.5e-6)["reset_drops"], 1)

    def test_unreleased_start_gives_no_figure(self):
        t, vout, rstn = self.record(released=False)
        with self.assertRaises(measure.Void):
            measure.settle(t, vout, rstn, 2.5e-6)

    def test_never_settling_gives_no_figure(self):
        t, vout, rstn = self.record(tau=5e-6)
        with self.assertRaises(measure.Void):
            measure.settle(t, vout, rstn, 2.5e-6)


class Overvoltage(unittest.TestCase):
    def test_maxima_and_dip(self):
        t = record(4.5e-6, 10e-12)
        vrect = 1.3 + ramp(t, 2.0e-6, 2.1e-6, 0, 0.5) - ramp(t, 3.5e-6, 3.6e-6, 0, 0.5) \
            - 0.05 * np.exp(-np.clip(t - 3.6e-6, 0, None) / 0.1e-6) * (t > 3.6e-6)
        vout = vrect - 0.01
        got = measure.overvoltage(t, vrect, vout, vout.copy(), 2.0e-6, 3.5e-6)
        self.assertAlmostEqual(got["vout_max_v"], 1.79, places=6)
        self.assertAlmostEqual(got["vrect_max_v"], 1.80, places=6)
        self.assertAlmostEqual(got["dip_mv"], 50, delta=2)

    def test_unreleased_start_gives_no_figure(self):
        t = record(4.5e-6, 10e-12)
        v = np.full_like(t, 1.2)
        with self.assertRaises(measure.Void):
            measure.overvoltage(t, v, v, np.zeros_like(t), 2.0e-6, 3.5e-6)


class BurstOvervoltage(unittest.TestCase):
    def record(self, peak_at=0.3e-6, released=True):
        """A 2.5 V burst from empty: VRECT overshoots to 2.0 V at peak_at and settles at 1.55 V; RSTN follows
        VOUT once VRECT has passed 0.8 V, if released."""
        t = record(3e-6, 20e-12)
        vrect = np.where(t < peak_at, 2.0 * t / peak_at,
                         1.55 + 0.45 * np.exp(-np.clip(t - peak_at, 0, None) / 0.5e-6))
        vout = vrect - 0.01
        rstn = np.where(t > 0.4 * peak_at, vout, 0.0) if released else np.zeros_like(t)
        return t, vrect, vout, rstn

    def test_highest_output_and_release(self):
        got = measure.burst_overvoltage(*self.record(), 0.0)
        self.assertAlmostEqual(got["vout_max_v"], 1.99, places=3)
        self.assertAlmostEqual(got["vrect_max_v"], 2.0, places=3)
        self.assertAlmostEqual(got["t_release_us"], 0.12, delta=0.002)

    def test_a_later_peak_reads_the_same(self):
        early = measure.burst_overvoltage(*self.record(peak_at=0.3e-6), 0.0)["vout_max_v"]
        late = measure.burst_overvoltage(*self.record(peak_at=1.5e-6), 0.0)["vout_max_v"]
        self.assertAlmostEqual(early, late, places=3)

    def test_a_burst_that_never_connects_the_load_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.burst_overvoltage(*self.record(released=False), 0.0)


class ResetRefalls(unittest.TestCase):
    def record(self, windows):
        """VOUT at 0.9 V from 0.2 us; RSTN follows VOUT inside each (start, end) window and is low elsewhere."""
        t = record(3e-6, 1e-9)
        vout = np.where(t > 0.2e-6, 0.9, 0.0)
        high = np.zeros_like(t, dtype=bool)
        for start, end in windows:
            high |= (t >= start) & (t < end)
        return t, vout, np.where(high, vout, 0.0)

    def test_a_reset_that_stays_asserted_has_no_fall(self):
        got = measure.reset_refalls(*self.record([]))
        self.assertEqual((got["rstn_rises"], got["rstn_refalls"]), (0, 0))

    def test_one_release_that_holds_has_no_fall(self):
        got = measure.reset_refalls(*self.record([(0.5e-6, 3.1e-6)]))
        self.assertEqual((got["rstn_rises"], got["rstn_refalls"]), (1, 0))

    def test_a_release_taken_back_counts_each_fall(self):
        got = measure.reset_refalls(*self.record([(0.5e-6, 0.7e-6), (1.3e-6, 1.5e-6), (2.0e-6, 3.1e-6)]))
        self.assertEqual((got["rstn_rises"], got["rstn_refalls"]), (3, 2))


def tap_record(bump=0.02, tau=0.3e-6, second=0.0, vrect_top=1.2, drift=0.0, end=3e-6):
    """A burst's VRECT and a TAP at 5/8 of it, off by `bump` (relative) decaying with tau from the burst,
    plus a second bump of `second` at 2 us lasting 0.1 us; `drift` adds a slow change of ratio to the end."""
    t = record(end, 20e-12)
    vrect = vrect_top * (1 - np.exp(-t / 0.1e-6))
    error = bump * np.exp(-t / tau) + second * ((t > 2e-6) & (t < 2.1e-6)) + drift * t / end
    return t, vrect, 0.625 * vrect * (1 + error)


class RatioTracking(unittest.TestCase):
    def test_known_deviation(self):
        t, vrect, tap = tap_record()
        got = measure.ratio_tracking(t, vrect, tap, 0.0)
        self.assertAlmostEqual(got["tap_ratio"], 0.625, places=5)
        self.assertAlmostEqual(got["tap_ratio_err_pct"], 2.0 * np.exp(-0.5 / 0.3), delta=0.01)

    def test_a_lagging_tap_reads_as_large_as_a_leading_one(self):
        lead = measure.ratio_tracking(*tap_record(bump=0.02), 0.0)["tap_ratio_err_pct"]
        lag = measure.ratio_tracking(*tap_record(bump=-0.04), 0.0)["tap_ratio_err_pct"]
        self.assertAlmostEqual(lag / lead, 2.0, delta=0.01)

    def test_the_worst_of_two_deviations_in_either_order(self):
        early = measure.ratio_tracking(*tap_record(bump=0.06, second=0.01), 0.0)["tap_ratio_err_pct"]
        late = measure.ratio_tracking(*tap_record(bump=0.02, second=0.03), 0.0)["tap_ratio_err_pct"]
        self.assertAlmostEqual(early, 6.0 * np.exp(-0.5 / 0.3), delta=0.02)
        self.assertAlmostEqual(late, 3.0, delta=0.02)

    def test_the_window_starts_half_a_microsecond_after_the_burst(self):
        t, vrect, tap = tap_record()
        later = measure.ratio_tracking(t, vrect, tap, 0.2e-6)["tap_ratio_err_pct"]
        self.assertAlmostEqual(later, 2.0 * np.exp(-0.7 / 0.3), delta=0.01)

    def test_a_ratio_still_moving_at_the_end_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.ratio_tracking(*tap_record(drift=0.05), 0.0)

    def test_a_store_that_never_charged_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.ratio_tracking(*tap_record(vrect_top=0.2), 0.0)


def fall_record(slope=-50e3, at=0.8, released=True, falls=True, sag=0.0):
    """VRECT held at 1.2 V to 1 us, then falling at `slope` (V/s); RSTN follows VOUT = VRECT until VRECT
    reaches `at`, then drops to 0. With `sag`, VOUT falls that fraction under VRECT at 0.9 V and below."""
    t = record(14e-6, 2e-9)
    vrect = np.where(t < 1e-6, 1.2, 1.2 + slope * (t - 1e-6))
    vout = np.where(vrect > 0.9, vrect, (1 - sag) * vrect)
    rstn = np.where(vrect > at, vout, 0.0) if falls else vout.copy()
    if not released:
        rstn = np.where(t < 1.5e-6, 0.0, rstn)
    return t, vrect, vout, rstn


class ResetLevel(unittest.TestCase):
    def test_known_level_and_slope(self):
        got = measure.reset_level(*fall_record(), 1e-6)
        self.assertAlmostEqual(got["vrect_at_reset_v"], 0.8, delta=0.001)
        self.assertAlmostEqual(got["vrect_slope_mv_us"], -50, delta=0.5)

    def test_vout_tracking_while_released(self):
        self.assertAlmostEqual(measure.reset_level(*fall_record(), 1e-6)["vout_min_released_pct"], 100, delta=0.01)
        got = measure.reset_level(*fall_record(sag=0.15), 1e-6)
        self.assertAlmostEqual(got["vout_min_released_pct"], 85, delta=0.01)

    def test_a_later_reset_reads_lower(self):
        got = measure.reset_level(*fall_record(at=0.7), 1e-6)
        self.assertAlmostEqual(got["vrect_at_reset_v"], 0.7, delta=0.001)

    def test_a_faster_fall_reads_a_steeper_slope(self):
        got = measure.reset_level(*fall_record(slope=-100e3), 1e-6)
        self.assertAlmostEqual(got["vrect_slope_mv_us"], -100, delta=1)

    def test_reset_low_when_the_fall_begins_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.reset_level(*fall_record(released=False), 1e-6)

    def test_a_reset_that_never_falls_gives_no_figure(self):
        with self.assertRaises(measure.Void):
            measure.reset_level(*fall_record(falls=False), 1e-6)


SCHEDULE = {"burst1": 0.0, "step_down": 2.0e-6, "step_up": 3.0e-6, "ov_up": 3.5e-6, "ov_down": 4.5e-6,
            "rf_off1": 5.0e-6, "burst11": 6.0e-6, "rf_off2": 8.0e-6, "burst2": 8.5e-6, "en_low": 10.5e-6,
            "en_high": 10.9e-6, "end": 11.5e-6}


def tran_record(**change):
    """A whole-circuit record that meets every condition, with one thing changed if asked."""
    t = record(11.5e-6, 1e-9)
    vrect = np.interp(t, [0, 0.4e-6, 3.5e-6, 3.6e-6, 4.5e-6, 4.6e-6, 5.0e-6, 5.25e-6, 5.6e-6, 6.0e-6, 6.3e-6,
                          8.0e-6, 8.3e-6, 8.5e-6, 8.9e-6],
                      [0, 1.23, 1.23, change.get("vrect_peak", 1.8), 1.8, 1.23, 1.23, 0.5, 0.1, 0.1, 0.85, 0.85,
                       0.3, 0.3, 1.23])
    closed = ((t > 1.0e-6) & (t < 5.1e-6)) | ((t > 9.5e-6) & (t < change.get("en_open", 10.505e-6))) | (t > 10.95e-6)
    vout = np.where(closed, vrect - 0.005, 0.0)
    up = ((t > change.get("rise1", 1.1e-6)) & (t < change.get("fall_rf", 5.08e-6))) | \
         ((t > change.get("rise2", 9.6e-6)) & (t < 10.502e-6)) | (t > 11.05e-6)
    rstn = np.where(up, vout, 0.0)
    if change.get("drop"):
        rstn = np.where((t > 2.5e-6) & (t < 2.52e-6), 0.0, rstn)
    sg = np.where(closed, 0.0, vrect)
    return t, vrect, vout, rstn, sg


class Tran(unittest.TestCase):
    def test_a_clean_run_misses_nothing(self):
        fig, missed = measure.tran(*tran_record(), SCHEDULE)
        self.assertEqual(missed, [])
        self.assertEqual(fig["misses"], 0)
        self.assertAlmostEqual(fig["release1_us"], 1.1, delta=0.002)
        self.assertAlmostEqual(fig["release2_us"], 1.1, delta=0.002)
        self.assertAlmostEqual(fig["vout_max_v"], 1.795, places=6)

    def check_miss(self, name, **change):
        fig, missed = measure.tran(*tran_record(**change), SCHEDULE)
        self.assertIn(name, missed)
        self.assertEqual(fig["misses"], len(missed))

    def test_late_first_release(self):
        self.check_miss("release1", rise1=2.2e-6)

    def test_no_second_release(self):
        self.check_miss("release2", rise2=12e-6)

    def test_reset_drop_before_rf_off(self):
        self.check_miss("rstn_held", drop=True)

    def test_overvoltage(self):
        self.check_miss("vout_max", vrect_peak=1.95)

    def test_switch_opening_before_rstn_at_rf_off(self):
        self.check_miss("brownout", fall_rf=5.2e-6)

    def test_rstn_that_only_follows_vout_down_is_not_a_reset(self):
        t, vrect, vout, rstn, sg = tran_record()
        sg = np.where((t > 5.05e-6) & (t < 5.2e-6), vrect, sg)  # the gate opens at 5.05 us, VOUT falls later
        vout = np.where((t > 5.05e-6) & (t < 5.2e-6), vrect * np.exp(-np.clip(t - 5.05e-6, 0, None) / 5e-9), vout)
        rstn = np.where((t > 5.05e-6) & (t < 5.2e-6), vout, rstn)
        fig, missed = measure.tran(t, vrect, vout, rstn, sg, SCHEDULE)
        self.assertIn("brownout", missed)

    def test_switch_opening_before_rstn_at_en_low(self):
        self.check_miss("en_low", en_open=10.5005e-6)

    def test_rf_off_figures_have_their_signs(self):
        fig, missed = measure.tran(*tran_record(), SCHEDULE)
        self.assertGreater(fig["rfoff_rstn_lead_ns"], 0)
        self.assertGreater(fig["rfoff_margin_ns"], 0)
        self.assertAlmostEqual(fig["rfoff_vout_at_reset_pct"], 100 * (1 - 0.005 / np.interp(5.08e-6, [5.0e-6, 5.25e-6], [1.23, 0.5])), delta=0.5)

    def test_vout_under_90_percent_while_released(self):
        fig, missed = measure.tran(*tran_record(), SCHEDULE)
        self.assertAlmostEqual(fig["vout_min_released_pct"], 100 * (1 - 0.005 / np.interp(5.08e-6, [5.0e-6, 5.25e-6], [1.23, 0.5])), delta=0.1)
        for first, second in ((0.85, 0.95), (0.95, 0.85)):
            t, vrect, vout, rstn, sg = tran_record()
            vout = np.where((t > 2.5e-6) & (t < 2.6e-6), vrect * first, vout)
            vout = np.where((t > 11.2e-6) & (t < 11.3e-6), vrect * second, vout)
            rstn = np.where(rstn > 0, vout, 0.0)
            fig, missed = measure.tran(t, vrect, vout, rstn, sg, SCHEDULE)
            self.assertAlmostEqual(fig["vout_min_released_pct"], 85.0, delta=0.01)
            self.assertIn("vout_90pct", missed)

    def test_a_sag_after_the_reset_is_not_counted(self):
        t, vrect, vout, rstn, sg = tran_record()
        vout = np.where((t > 5.09e-6) & (t < 5.1e-6), vrect * 0.5, vout)
        fig, missed = measure.tran(t, vrect, vout, rstn, sg, SCHEDULE)
        self.assertNotIn("vout_90pct", missed)

    def test_vout_gap_takes_the_worst_rise_in_either_order(self):
        for first, second in ((0.02, 0.06), (0.06, 0.02)):
            t, vrect, vout, rstn, sg = tran_record()
            late = t > 9.0e-6
            vout = np.where(late & (vout > 0), vrect * (1 - second), np.where(vout > 0, vrect * (1 - first), 0))
            rstn = np.where(rstn > 0, vout, 0.0)
            fig, missed = measure.tran(t, vrect, vout, rstn, sg, SCHEDULE)
            self.assertAlmostEqual(fig["vout_gap_at_rise_pct"], 6.0, delta=0.01)
            self.assertIn("vout_before_rstn", missed)


class Raw(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.raw"
            write_raw(path, {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.5, -1.0, 2.0])})
            plots = raw.read(path)
            self.assertEqual(len(plots), 1)
            self.assertEqual(list(plots[0]["v(a)"]), [0.5, -1.0, 2.0])

    def test_cut_off_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.raw"
            write_raw(path, {"time": np.arange(4.0), "v(a)": np.arange(4.0)}, cut=5)
            with self.assertRaises(raw.RawError):
                raw.read(path)

    def test_garbled_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.raw"
            path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: two\nBinary:\n")
            with self.assertRaises(raw.RawError):
                raw.read(path)


class Post(unittest.TestCase):
    def run_post(self, bench, path):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = post.main(["post.py", bench, str(path)])
        return code, out.getvalue(), err.getvalue()

    def test_missing_file_fails(self):
        code, out, err = self.run_post("burst", "/nonexistent/burst.raw")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "burst.raw"
            write_raw(path, {"time": np.arange(4.0), "v(vrect)": np.arange(4.0)})
            code, out, err = self.run_post("burst", path)
            self.assertEqual(code, 1)
            self.assertIn("v(vout)", err)

    def test_burst_figures_from_a_file(self):
        t, vrect, vout, rstn = burst_record(1.3e-6)
        amp = np.interp(t, [0, 2.3e-9], [0, 1.5])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "burst.raw"
            write_raw(path, {"time": t, "v(vrect)": vrect, "v(vout)": vout, "v(rstn)": rstn, "v(amp)": amp,
                             "v(xdut.tap)": 0.625 * vrect})
            code, out, err = self.run_post("burst", path)
        self.assertEqual(code, 0, err)
        self.assertIn("t_release_us = 1.30", out)
        self.assertIn("tap_ratio = 0.625", out)

    def test_burst_without_tap_fails(self):
        t, vrect, vout, rstn = burst_record(1.3e-6)
        amp = np.interp(t, [0, 2.3e-9], [0, 1.5])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "burst.raw"
            write_raw(path, {"time": t, "v(vrect)": vrect, "v(vout)": vout, "v(rstn)": rstn, "v(amp)": amp})
            code, out, err = self.run_post("burst", path)
        self.assertEqual(code, 1)
        self.assertIn("v(xdut.tap)", err)
        self.assertEqual(out, "")

    def test_slowfall_figures_from_a_file(self):
        t, vrect, vout, rstn = fall_record()
        amp = np.interp(t, [0, 2.3e-9, 1e-6, 14e-6], [0, 1.5, 1.5, 0.8])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "slowfall.raw"
            write_raw(path, {"time": t, "v(vrect)": vrect, "v(vout)": vout, "v(rstn)": rstn, "v(amp)": amp})
            code, out, err = self.run_post("slowfall", path)
        self.assertEqual(code, 0, err)
        found = dict(line.split(" = ") for line in out.splitlines())
        self.assertAlmostEqual(float(found["vrect_at_reset_v"]), 0.8, delta=0.001)
        self.assertAlmostEqual(float(found["vrect_slope_mv_us"]), -50, delta=0.5)

    def test_slowfall_that_never_falls_fails(self):
        t, vrect, vout, rstn = fall_record()
        amp = np.interp(t, [0, 2.3e-9], [0, 1.5])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "slowfall.raw"
            write_raw(path, {"time": t, "v(vrect)": vrect, "v(vout)": vout, "v(rstn)": rstn, "v(amp)": amp})
            code, out, err = self.run_post("slowfall", path)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_tran_envelope_out_of_sequence_fails(self):
        t = record(1e-6, 1e-9)
        z = np.zeros_like(t)
        amp = np.interp(t, [0, 2.3e-9], [0, 1.2])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tran.raw"
            write_raw(path, {"time": t, "v(vrect)": z, "v(vout)": z, "v(rstn)": z, "v(amp)": amp, "v(enb)": z})
            code, out, err = self.run_post("tran", path)
        self.assertEqual(code, 1)
        self.assertIn("sequence", err)

    def test_unknown_bench_is_refused(self):
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "post.py"), "nobench", "/dev/null"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
