"""Prints the figures of one of maegate's benches from the raw file that its deck wrote.

    python tools/post.py BENCH [RAW]

BENCH is steady, burst, burst_low, step, ovp, ovp_burst, slowfall, tran, clamp_share, clamp_step or chatter;
RAW defaults to $SIGNOFF_DIR/BENCH.raw. Figures go to standard output as 'name = number'. A run that can't
give its figures (measure.Void) or a file that can't be read (raw.RawError) prints the reason to standard
error and exits with 1, so that no figure stands for it.

The events (burst, steps, EN) are read from the stimulus that the deck recorded: the coil's envelope node
v(amp) and the EN driver's input v(enb). The tran sequence is checked against TRAN_LEVELS, so a deck and
this script can't drift apart unnoticed.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import raw  # noqa: E402

# The tran bench's envelope: 1.5 V burst, 1.4 V step, back to 1.5, 2.5 V overvoltage, back to 1.5, RF off,
# 1.1 V burst, RF off, second 1.5 V burst.
TRAN_LEVELS = [1.5, 1.4, 1.5, 2.5, 1.5, 0.0, 1.1, 0.0, 1.5]


def need(plot, *names):
    missing = [name for name in names if name not in plot]
    if missing:
        raise raw.RawError(f"the raw file lacks {', '.join(missing)}; it holds {', '.join(sorted(plot))}")
    return [plot[name] for name in names]


def changes(plot, node):
    t, level = need(plot, "time", node)
    return measure.steps(t, level)


def figures(bench, plot):
    t, vrect, vout, rstn = need(plot, "time", "v(vrect)", "v(vout)", "v(rstn)")
    envelope = changes(plot, "v(amp)")
    if bench == "steady":
        vrfp, vrfn, irfp, irfn, iload, amp = need(plot, "v(rfp)", "v(rfn)", "i(vip)", "i(vin)", "i(vil)", "v(amp)")
        if len(envelope) > 1:
            raise measure.Void(f"the steady bench's amplitude moves during the run: {envelope}")
        return measure.steady(t, vrect, vout, rstn, vrfp * irfp + vrfn * irfn, iload, float(amp[-1]))
    if bench == "clamp_share":
        vrfp, vrfn, irfp, irfn, iload, iclamp, amp = need(plot, "v(rfp)", "v(rfn)", "i(vip)", "i(vin)", "i(vil)",
                                                          "i(vcl)", "v(amp)")
        if len(envelope) > 1:
            raise measure.Void(f"the clamp_share bench's amplitude moves during the run: {envelope}")
        found = measure.steady(t, vrect, vout, rstn, vrfp * irfp + vrfn * irfn, iload, float(amp[-1]))
        start = 1e-6 * found["window_us"]
        return found | measure.clamp_share(t, iclamp, iload, start, start + 100 * measure.PERIOD)
    if not envelope:
        raise measure.Void("the amplitude never changes, so the bench has no event to time")
    if bench == "burst":
        seconds, level = measure.release(t, vrect, vout, rstn, envelope[0][0])
        tap, = need(plot, "v(xdut.tap)")
        return {"t_release_us": 1e6 * seconds, "vout_release_v": level,
                **measure.ratio_tracking(t, vrect, tap, envelope[0][0])}
    if bench == "burst_low":
        return measure.reset_refalls(t, vout, rstn)
    if bench == "ovp_burst":
        return measure.burst_overvoltage(t, vrect, vout, rstn, envelope[0][0])
    if bench == "step":
        return measure.settle(t, vout, rstn, envelope[-1][0])
    if bench == "ovp":
        top = max(range(len(envelope)), key=lambda i: envelope[i][1])
        if top + 1 >= len(envelope):
            raise measure.Void("the overvoltage never returns to the working amplitude")
        return measure.overvoltage(t, vrect, vout, rstn, envelope[top][0], envelope[top + 1][0])
    if bench == "clamp_step":
        if len(envelope) < 2 or not envelope[-1][1] > envelope[-2][1]:
            raise measure.Void(f"the clamp_step bench's last amplitude change is not a step up: {envelope}")
        if not measure.is_high(t, rstn, vout, envelope[-1][0]):
            raise measure.Void("RSTN was not high at the step, so the run does not start released")
        return measure.step_ring(t, vrect, envelope[-1][0], float(t[-1]))
    if bench == "chatter":
        return measure.chatter(t, rstn, vout, envelope)
    if bench == "slowfall":
        levels = [level for _, level in envelope]
        if len(levels) < 2 or any(b >= a for a, b in zip(levels, levels[1:])):
            raise measure.Void(f"the slowfall envelope should rise once and then only fall: {envelope}")
        return measure.reset_level(t, vrect, vout, rstn, envelope[1][0])
    if bench == "tran":
        levels = [round(level, 3) for _, level in envelope]
        if levels != TRAN_LEVELS:
            raise measure.Void(f"the tran envelope is {levels}, not the sequence {TRAN_LEVELS}")
        enable = changes(plot, "v(enb)")
        if len(enable) != 2 or not enable[0][1] > enable[1][1]:
            raise measure.Void(f"the EN driver's input should rise once (EN low) and fall once: {enable}")
        names = ["burst1", "step_down", "step_up", "ov_up", "ov_down", "rf_off1", "burst11", "rf_off2", "burst2"]
        schedule = {name: time for name, (time, _) in zip(names, envelope)}
        schedule |= {"en_low": enable[0][0], "en_high": enable[1][0], "end": float(t[-1])}
        sg, = need(plot, "v(xdut.xlsw.gate)")
        found, missed = measure.tran(t, vrect, vout, rstn, sg, schedule)
        print("missed conditions: " + (", ".join(missed) if missed else "none"))
        return found
    raise SystemExit(f"post.py: no bench {bench!r}; it knows steady, burst, burst_low, step, ovp, ovp_burst, "
                     "slowfall, tran, clamp_share, clamp_step, chatter")


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    bench = argv[1]
    path = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{bench}.raw"
    try:
        plots = raw.read(path)
        if len(plots) != 1:
            raise raw.RawError(f"{path}: {len(plots)} plots where the bench writes one")
        found = figures(bench, plots[0])
    except (measure.Void, raw.RawError, OSError) as error:
        print(f"post.py {bench}: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
