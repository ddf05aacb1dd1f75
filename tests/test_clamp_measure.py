"""Tests of the clamp benches' measures (clamp_share, step_ring, chatter in tools/measure.py), their branches in
tools/post.py, and of bench/clamp_share.spice against the top it rebuilds."""

import io
import re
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

T = measure.PERIOD


def write_raw(path, vectors):
    """A binary ngspice raw file with the given vectors, time first."""
    names = list(vectors)
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


def run_post(bench, vectors):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{bench}.raw"
        write_raw(path, vectors)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = post.main(["post.py", bench, str(path)])
    return code, out.getvalue(), err.getvalue()


def printed(out):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


# ---- clamp_share ----------------------------------------------------------------------------------------

class ClampShare(unittest.TestCase):
    def test_known_share(self):
        t = np.arange(0, 200 * T, T / 20)
        ripple = np.sin(2 * np.pi * measure.F_RF * t)
        got = measure.clamp_share(t, 1.5e-6 + 1e-6 * ripple, 150e-6 + 20e-6 * ripple, 10 * T, 110 * T)
        self.assertAlmostEqual(got["clamp_pct"], 1.0, delta=1e-3)
        self.assertAlmostEqual(got["iclamp_ua"], 1.5, delta=1e-3)
        self.assertAlmostEqual(got["iload_ua"], 150.0, delta=1e-2)

    def test_share_is_clamp_over_load_not_its_inverse(self):
        t = np.arange(0, 200 * T, T / 20)
        small = measure.clamp_share(t, np.full_like(t, 1e-6), np.full_like(t, 200e-6), 0, 100 * T)
        large = measure.clamp_share(t, np.full_like(t, 2e-6), np.full_like(t, 100e-6), 0, 100 * T)
        self.assertAlmostEqual(small["clamp_pct"], 0.5, delta=1e-6)
        self.assertAlmostEqual(large["clamp_pct"], 2.0, delta=1e-6)

    def test_no_load_current_is_void(self):
        t = np.arange(0, 200 * T, T / 20)
        with self.assertRaises(measure.Void):
            measure.clamp_share(t, np.full_like(t, 1e-6), np.zeros_like(t), 0, 100 * T)

    def test_window_past_the_record_is_void(self):
        t = np.arange(0, 50 * T, T / 20)
        with self.assertRaises(measure.Void):
            measure.clamp_share(t, np.full_like(t, 1e-6), np.full_like(t, 1e-4), 0, 100 * T)


def share_record(iclamp=1.5e-6, released=True):
    """A steady run at 1.8 V: VRECT settles to 1.5 V by 0.5 us, RSTN high from 1 us, 10 kohm load."""
    t = np.arange(0, 2.5e-6, 50e-12)
    vrect = 1.5 - 0.06 * np.exp(-t / 0.1e-6)
    vout = vrect.copy()
    rstn = np.where(t > 1e-6, vout, 0.0) if released else np.zeros_like(t)
    current = np.full_like(t, 1e-4)
    return {"time": t, "v(vrect)": vrect, "v(vout)": vout, "v(rstn)": rstn, "v(rfp)": vrect, "v(rfn)": vrect,
            "i(vip)": current, "i(vin)": current, "i(vil)": vout / 10e3, "i(vcl)": np.full_like(t, iclamp),
            "v(amp)": np.full_like(t, 1.8)}


class ClampSharePost(unittest.TestCase):
    def test_figures_from_a_file(self):
        code, out, err = run_post("clamp_share", share_record())
        self.assertEqual(code, 0, err)
        got = printed(out)
        self.assertAlmostEqual(got["clamp_pct"], 1.0, delta=0.01)
        self.assertAlmostEqual(got["vout_v"], 1.5, delta=1e-3)

    def test_missing_ammeter_fails(self):
        vectors = share_record()
        del vectors["i(vcl)"]
        code, out, err = run_post("clamp_share", vectors)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("i(vcl)", err)

    def test_reset_never_released_gives_no_figure(self):
        code, out, err = run_post("clamp_share", share_record(released=False))
        self.assertEqual(code, 1)
        self.assertEqual(out, "")


# ---- step_ring ------------------------------------------------------------------------------------------

def step_response(t, t_step, before, after, zeta, f_n):
    """A second-order step response from `before` to `after`, damping zeta, natural frequency f_n."""
    x = np.clip(t - t_step, 0, None)
    w = 2 * np.pi * f_n
    wd = w * np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return before + (after - before) * shape


class StepRing(unittest.TestCase):
    t = np.arange(0, 3e-6, T / 20)
    t_step = 1e-6

    def test_ringing_loop_reads_its_undershoot(self):
        # zeta 0.2: overshoot 52.7% of the 100 mV step, then an undershoot of 27.8% below the final level
        v = step_response(self.t, self.t_step, 1.7, 1.8, 0.2, 5e6)
        got = measure.step_ring(self.t, v, self.t_step, self.t[-1])
        self.assertAlmostEqual(got["overshoot_mv"], 52.7, delta=1.5)
        self.assertAlmostEqual(got["ring_mv"], 27.8, delta=1.5)
        self.assertAlmostEqual(got["peak_ns"], 1e9 / (2 * 5e6 * np.sqrt(1 - 0.04)), delta=5)
        self.assertAlmostEqual(got["final_v"], 1.8, delta=1e-3)

    def test_settling_without_ringing_reads_no_ring(self):
        # a first-order approach overshoots nothing and never falls below its final level
        v = 1.7 + 0.1 * (1 - np.exp(-np.clip(self.t - self.t_step, 0, None) / 50e-9))
        got = measure.step_ring(self.t, v, self.t_step, self.t[-1])
        self.assertLess(abs(got["ring_mv"]), 0.5)
        self.assertLess(abs(got["overshoot_mv"]), 0.5)

    def test_an_overshoot_that_decays_monotonically_reads_no_ring(self):
        x = np.clip(self.t - self.t_step, 0, None)
        v = 1.8 + 0.15 * (np.exp(-x / 200e-9) - np.exp(-x / 10e-9))
        got = measure.step_ring(self.t, v, self.t_step, self.t[-1])
        self.assertGreater(got["overshoot_mv"], 100)
        self.assertLess(got["ring_mv"], 0.5)

    def test_more_damping_reads_less_ring(self):
        light = measure.step_ring(self.t, step_response(self.t, self.t_step, 1.7, 1.8, 0.2, 5e6), self.t_step,
                                  self.t[-1])["ring_mv"]
        heavy = measure.step_ring(self.t, step_response(self.t, self.t_step, 1.7, 1.8, 0.5, 5e6), self.t_step,
                                  self.t[-1])["ring_mv"]
        self.assertGreater(light, 5 * heavy)

    def test_too_short_a_record_is_void(self):
        t = np.arange(0, self.t_step + 150 * T, T / 20)
        with self.assertRaises(measure.Void):
            measure.step_ring(t, np.full_like(t, 1.8), self.t_step, t[-1])


def step_record(released=True, levels=(1.5, 2.0, 2.5)):
    t = np.arange(0, 2e-6, T / 20)
    amp = np.interp(t, [0, 2.3e-9, 0.5e-6, 0.5e-6 + T, 1e-6, 1e-6 + T], [0, levels[0], levels[0], levels[1],
                                                                          levels[1], levels[2]])
    x = np.clip(t - 1e-6, 0, None)
    vrect = 1.75 + 0.05 * (1 - np.exp(-x / 20e-9)) + 0.08 * (np.exp(-x / 100e-9) - np.exp(-x / 20e-9))
    rstn = vrect if released else np.zeros_like(t)
    return {"time": t, "v(vrect)": vrect, "v(vout)": vrect, "v(rstn)": rstn, "v(amp)": amp}


class ClampStepPost(unittest.TestCase):
    def test_figures_from_a_file(self):
        code, out, err = run_post("clamp_step", step_record())
        self.assertEqual(code, 0, err)
        got = printed(out)
        self.assertGreater(got["overshoot_mv"], 10)
        self.assertLess(abs(got["ring_mv"]), 0.5)

    def test_not_released_at_the_step_gives_no_figure(self):
        code, out, err = run_post("clamp_step", step_record(released=False))
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_a_last_step_down_gives_no_figure(self):
        code, out, err = run_post("clamp_step", step_record(levels=(1.5, 2.5, 2.0)))
        self.assertEqual(code, 1)
        self.assertIn("step up", err)


# ---- chatter --------------------------------------------------------------------------------------------

class Chatter(unittest.TestCase):
    t = np.arange(0, 10e-6, 1e-9)
    envelope = [(0.0, 1.0), (2e-6, 1.1), (4e-6, 1.2), (6e-6, 1.1), (8e-6, 1.0)]

    def rstn(self, edges):
        """RSTN at VOUT = 1 V, switching at the given (time, high) edges."""
        level = np.zeros_like(self.t)
        for when, high in edges:
            level[self.t >= when] = 1.0 if high else 0.0
        return level, np.ones_like(self.t)

    def test_one_rise_and_one_fall(self):
        rstn, vout = self.rstn([(4.5e-6, True), (8.5e-6, False)])
        got = measure.chatter(self.t, rstn, vout, self.envelope)
        self.assertEqual((got["rises"], got["falls"]), (1, 1))
        self.assertEqual(got["first_rise_amp_v"], 1.2)
        self.assertEqual(got["last_fall_amp_v"], 1.0)

    def test_chatter_is_counted_and_the_ends_are_the_first_rise_and_last_fall(self):
        rstn, vout = self.rstn([(2.5e-6, True), (3e-6, False), (4.5e-6, True), (6.5e-6, False), (7e-6, True),
                                (8.5e-6, False)])
        got = measure.chatter(self.t, rstn, vout, self.envelope)
        self.assertEqual((got["rises"], got["falls"]), (3, 3))
        self.assertEqual(got["first_rise_amp_v"], 1.1)
        self.assertEqual(got["last_fall_amp_v"], 1.0)

    def test_no_release_leaves_out_the_amplitudes(self):
        rstn, vout = self.rstn([])
        got = measure.chatter(self.t, rstn, vout, self.envelope)
        self.assertEqual(got, {"rises": 0, "falls": 0})

    def test_no_sweep_is_void(self):
        rstn, vout = self.rstn([(4.5e-6, True)])
        with self.assertRaises(measure.Void):
            measure.chatter(self.t, rstn, vout, [])

    def test_post_reads_the_envelope_from_the_file(self):
        t = self.t
        amp = np.interp(t, [0, 2.3e-9, 2e-6, 2e-6 + T, 4e-6, 4e-6 + T], [0, 1.0, 1.0, 1.1, 1.1, 1.2])
        rstn, vout = self.rstn([(4.5e-6, True)])
        code, out, err = run_post("chatter", {"time": t, "v(vrect)": vout, "v(vout)": vout, "v(rstn)": rstn,
                                              "v(amp)": amp})
        self.assertEqual(code, 0, err)
        got = printed(out)
        self.assertEqual((got["rises"], got["falls"]), (1, 0))
        self.assertAlmostEqual(got["first_rise_amp_v"], 1.2, delta=1e-9)


# ---- the rebuilt top --------------------------------------------------------------------------------------

def elements(lines, ground):
    """Element lines as token tuples, lower case, with the ground net renamed 0."""
    found = set()
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xvcr" and not line.startswith("*"):
            found.add(tuple("0" if token == ground else token for token in line.lower().split()))
    return found


class RebuiltTop(unittest.TestCase):
    def test_clamp_share_builds_the_top_as_maegate_does(self):
        top = (ROOT / "ip" / "maegate.spice").read_text().splitlines()
        body = top[next(i for i, line in enumerate(top) if line.lower().startswith(".subckt maegate")) + 1:]
        body = body[:next(i for i, line in enumerate(body) if line.lower().startswith(".ends"))]
        deck = (ROOT / "bench" / "clamp_share.spice").read_text().splitlines()
        start = next(i for i, line in enumerate(deck) if line.startswith("* the top"))
        end = next(i for i, line in enumerate(deck) if line.startswith(".ic"))
        rebuilt = elements(deck[start:end], "0")
        ammeter = {item for item in rebuilt if item[0] == "vcl"}
        self.assertEqual(ammeter, {("vcl", "vrect", "vclamp", "0")})
        rebuilt = {tuple("vrect" if token == "vclamp" else token for token in item) for item in rebuilt - ammeter}
        self.assertEqual(rebuilt, elements(body, "vss"))


if __name__ == "__main__":
    unittest.main()
