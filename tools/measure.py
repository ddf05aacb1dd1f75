"""maegate's waveform measures: the figures of the steady, burst, step, ovp, slowfall and tran benches.

Every function takes sampled waveforms (numpy arrays on one time axis, not necessarily uniform) and returns
its figures, or raises Void when the run cannot give them (a reset that never released, a store still
drifting, a missing edge). A Void is never a pass: the bench prints no figure, and the row fails.

Terms, as the benches use them:
- A cycle is one period of the 433.92 MHz carrier; cycle means are exact integrals over whole cycles.
- RSTN is high when it is above 60% of VOUT with VOUT above 0.5 V, and low when it is below 40% of VOUT or
  VOUT is below 0.45 V (a Schmitt reading of a reset that is driven from VOUT). Its rise time is where it last
  crossed VOUT/2 before it was read high, its fall time where it was read low.
- The switch is open when its gate is within 0.3 V of VRECT (Vsg < 0.3 V: below every corner's |Vth|).
- A reset is asserted in time only if RSTN falls below 40% of VOUT while VOUT is still above 0.5 V.
"""

import numpy as np

F_RF = 433.92e6
PERIOD = 1 / F_RF


class Void(Exception):
    """The run can't give this figure."""


# ---- primitives ----------------------------------------------------------------------------------------

def integral(t, y, t0, t1):
    """Integral of the piecewise-linear y(t) from t0 to t1 (both inside the record)."""
    if not (t[0] <= t0 <= t1 <= t[-1]):
        raise Void(f"window {t0:.4g} to {t1:.4g} s is outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(ts) * (ys[1:] + ys[:-1]) / 2))


def mean(t, y, t0, t1):
    if t1 <= t0:
        raise Void("an empty window")
    return integral(t, y, t0, t1) / (t1 - t0)


def cycle_means(t, y, t0, t1):
    """Means of y over the whole cycles from t0 that end by t1: (end times, means)."""
    count = int(np.floor((t1 - t0) / PERIOD + 1e-9))
    if count < 1:
        raise Void("no whole cycle in the window")
    edges = t0 + PERIOD * np.arange(count + 1)
    grid = np.union1d(t[(t >= edges[0]) & (t <= edges[-1])], edges)
    values = np.interp(grid, t, y)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    return edges[1:], np.diff(at_edges) / PERIOD


def crossing(t, y, level, t0, rising=True):
    """First time at or after t0 where y crosses level in the given direction, interpolated; None if none."""
    d = y - level
    start = np.searchsorted(t, t0)
    for i in range(max(start, 1), len(t)):
        before, after = d[i - 1], d[i]
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return float(t[i - 1] + (t[i] - t[i - 1]) * (0 - before) / (after - before))
    return None


def steps(t, level, resolution=1e-6):
    """The changes of a stepwise stimulus (an amplitude envelope, a control input): [(time, new level)], the
    time being where the change begins and the level where it ends. Moves under `resolution` are not changes."""
    moving = np.abs(np.diff(level)) > resolution
    edges = np.diff(np.concatenate(([0], moving.astype(int), [0])))
    starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    return [(float(t[i]), float(level[j])) for i, j in zip(starts, ends)]


def first(t, mask, t0):
    """First sample time at or after t0 where mask holds; None if none."""
    index = np.nonzero(mask & (t >= t0))[0]
    return float(t[index[0]]) if len(index) else None


# ---- RSTN as the load reads it ------------------------------------------------------------------------

def rstn_edges(t, rstn, vout):
    """(rises, falls): times of RSTN's transitions, read with hysteresis against VOUT (see the module text)."""
    high_now = (vout > 0.5) & (rstn > 0.6 * vout)
    low_now = (vout < 0.45) | (rstn < 0.4 * vout)
    rises, falls, high = [], [], False
    for i in range(len(t)):
        if not high and high_now[i]:
            high = True
            half = rstn[: i + 1] - vout[: i + 1] / 2
            below = np.nonzero(half < 0)[0]
            j = below[-1] if len(below) else 0
            if j + 1 <= i and half[j] < 0 <= half[j + 1]:
                rises.append(float(t[j] + (t[j + 1] - t[j]) * (-half[j]) / (half[j + 1] - half[j])))
            else:
                rises.append(float(t[i]))
        elif high and low_now[i]:
            high = False
            falls.append(float(t[i]))
    return rises, falls


def is_high(t, rstn, vout, when):
    rises, falls = rstn_edges(t, rstn, vout)
    last_rise = max([x for x in rises if x <= when], default=None)
    last_fall = max([x for x in falls if x <= when], default=None)
    return last_rise is not None and (last_fall is None or last_fall < last_rise)


# ---- benches -------------------------------------------------------------------------------------------

def release(t, vrect, vout, rstn, t_burst):
    """Reset release of a burst that starts at t_burst (review R7).

    The count starts once VRECT is above 0.6 V (or at the burst if it already is), and only if RSTN is read
    low there; the release is RSTN's first rise after that. Returns (seconds from the burst, VOUT then).
    """
    above = vrect > 0.6
    if np.interp(t_burst, t, vrect) > 0.6:
        t06 = t_burst
    else:
        t06 = first(t, above, t_burst)
    if t06 is None:
        raise Void("VRECT never passed 0.6 V after the burst started")
    if is_high(t, rstn, vout, t06):
        raise Void("RSTN was not low when VRECT passed 0.6 V, so no release can be timed (review R7)")
    rises = [x for x in rstn_edges(t, rstn, vout)[0] if x >= t06]
    if not rises:
        raise Void("RSTN never rose after the burst started")
    return rises[0] - t_burst, float(np.interp(rises[0], t, vout))


def steady(t, vrect, vout, rstn, power, iload, amp, blocks=100):
    """PCE and VCR in steady state (review R7).

    The window opens once RSTN is high and VOUT is within 1% of VRECT; from there, blocks of `blocks` cycles
    follow one another, and the first block whose mean VRECT differs from the block before by under 0.1% is
    measured. power is v(rfp)i(rfp) + v(rfn)i(rfn), the real power into the pins; iload the load's current,
    so that the DC load power is mean(VOUT) mean(iload), which is mean(VOUT)^2 / rload for a resistor.
    """
    rises, falls = rstn_edges(t, rstn, vout)
    near = np.abs(vout - vrect) < 0.01 * vrect
    opened = None
    for rise in rises:
        later_falls = [x for x in falls if x > rise]
        opened = first(t, near, rise)
        if opened is not None and not later_falls:
            break
        opened = None
    if opened is None:
        raise Void("RSTN never stayed high with VOUT within 1% of VRECT, so the window never opened (review R7)")
    if not is_high(t, rstn, vout, t[-1]):
        raise Void("RSTN is low at the end of the run (review R7)")
    span = blocks * PERIOD
    previous = None
    start = opened
    while start + span <= t[-1]:
        level = mean(t, vrect, start, start + span)
        if previous is not None and abs(level - previous) < 1e-3 * abs(level):
            vout_mean = mean(t, vout, start, start + span)
            p_in = mean(t, power, start, start + span)
            p_load = vout_mean * mean(t, iload, start, start + span)
            if p_in <= 0:
                raise Void(f"the power into the pins is {p_in:.4g} W, not positive")
            return {"vout_v": vout_mean, "vcr_pct": 100 * vout_mean / amp, "pin_uw": 1e6 * p_in,
                    "pce_pct": 100 * p_load / p_in, "drift_pct": 100 * abs(level - previous) / level,
                    "window_us": 1e6 * start}
        previous = level
        start += span
    raise Void("the store was still drifting by 0.1% or more per block at the end of the run")


def settle(t, vout, rstn, t_step, band=0.01, blocks=100):
    """Settling after an amplitude step at t_step: the time from the step to the end of the last cycle whose
    mean VOUT lies outside +-band of the final level (the mean of the last `blocks` cycles, which must differ
    from the `blocks` before them by under 0.1%, as steady's blocks do). Also counts the reset's falls after
    the step. RSTN must be high at the step."""
    if not is_high(t, rstn, vout, t_step):
        raise Void("RSTN was not high at the step, so the run does not start released (review R7)")
    span = blocks * PERIOD
    final = mean(t, vout, t[-1] - span, t[-1])
    before = mean(t, vout, t[-1] - 2 * span, t[-1] - span)
    if abs(final - before) >= 1e-3 * abs(final):
        raise Void(f"VOUT still drifts by {100 * abs(final - before) / final:.3g}% per {blocks} cycles at the end")
    ends, means = cycle_means(t, vout, t_step, t[-1])
    outside = np.nonzero(np.abs(means - final) > band * final)[0]
    t_settle = ends[outside[-1]] - t_step if len(outside) else 0.0
    drops = [x for x in rstn_edges(t, rstn, vout)[1] if x > t_step]
    return {"t_settle_us": 1e6 * t_settle, "reset_drops": len(drops), "vout_final_v": final}


def overvoltage(t, vrect, vout, rstn, t_up, t_down, blocks=100):
    """Overvoltage from t_up to t_down: highest VOUT and VRECT in the whole run, and the dip of the cycle-mean
    VOUT after the return below its level in the `blocks` cycles before the step. RSTN must be high at t_up."""
    if not is_high(t, rstn, vout, t_up):
        raise Void("RSTN was not high when the overvoltage began, so the load was not connected (review R9)")
    before = mean(t, vout, t_up - blocks * PERIOD, t_up)
    _, means = cycle_means(t, vout, t_down, t[-1])
    return {"vout_max_v": float(np.max(vout)), "vrect_max_v": float(np.max(vrect)),
            "dip_mv": 1e3 * (before - float(np.min(means))), "vout_before_v": before}


def burst_overvoltage(t, vrect, vout, rstn, t_burst):
    """A burst that starts high from an empty store: highest VOUT and VRECT over the whole run. The load must
    have been connected, so the reset must release after the burst (as release() reads it)."""
    seconds, level = release(t, vrect, vout, rstn, t_burst)
    return {"vout_max_v": float(np.max(vout)), "vrect_max_v": float(np.max(vrect)),
            "t_release_us": 1e6 * seconds, "vout_release_v": level}


def reset_refalls(t, vout, rstn):
    """A burst near the reset thresholds (1.0 to 1.3 V): RSTN may stay low, or rise once and stay high; every
    fall after its first rise is a false release. Returns the count of rises and of falls after the first rise."""
    rises, falls = rstn_edges(t, rstn, vout)
    after = [x for x in falls if rises and x > rises[0]]
    return {"rstn_rises": len(rises), "rstn_refalls": len(after)}


def ratio_tracking(t, vrect, tap, t_burst, after=0.5e-6, blocks=100):
    """TAP's ratio to VRECT in a burst (review L4): the largest deviation, in percent, of the cycle-mean
    ratio from its settled value, over the whole cycles from `after` past the burst to the end of the
    record. The settled ratio is that of the means over the last `blocks` cycles, and must differ from the
    `blocks` cycles before them by under 0.1%. VRECT must stay above 0.3 V through the window."""
    start = t_burst + after
    span = blocks * PERIOD
    if t[-1] - 2 * span < start:
        raise Void("the record ends too soon after the burst for a settled ratio")
    settled = mean(t, tap, t[-1] - span, t[-1]) / mean(t, vrect, t[-1] - span, t[-1])
    before = mean(t, tap, t[-1] - 2 * span, t[-1] - span) / mean(t, vrect, t[-1] - 2 * span, t[-1] - span)
    if abs(before / settled - 1) >= 1e-3:
        raise Void(f"TAP/VRECT still moves by {100 * abs(before / settled - 1):.3g}% per {blocks} cycles at the end")
    _, taps = cycle_means(t, tap, start, t[-1])
    _, rects = cycle_means(t, vrect, start, t[-1])
    if np.min(rects) < 0.3:
        raise Void(f"VRECT is {np.min(rects):.3g} V after the burst, too low for a ratio")
    worst = np.max(np.abs(taps / rects / settled - 1))
    return {"tap_ratio_err_pct": 100 * float(worst), "tap_ratio": float(settled)}


def reset_level(t, vrect, vout, rstn, t_from, lead=1e-6):
    """A reset on a fall that begins at t_from (review L3): RSTN must be high at t_from, and its first fall
    after it (as rstn_edges reads it) is the reset. Returns VRECT then and VRECT's mean slope over the
    `lead` before it (cycle means at both ends), in mV/us, negative for a fall, and the lowest VOUT/VRECT
    from t_from to the reset (review L6)."""
    if not is_high(t, rstn, vout, t_from):
        raise Void("RSTN was not high when the fall began, so no reset level can be read")
    falls = [x for x in rstn_edges(t, rstn, vout)[1] if x > t_from]
    if not falls:
        raise Void("RSTN never fell during the fall")
    at = falls[0]
    if at - lead - PERIOD < t[0]:
        raise Void("the reset comes too early in the record for its slope")
    now = mean(t, vrect, at - PERIOD, at)
    earlier = mean(t, vrect, at - lead - PERIOD, at - lead)
    lowest = lowest_ratio(t, vrect, vout, t_from, at)
    if lowest is None:
        raise Void("no sample between the start of the fall and the reset")
    return {"vrect_at_reset_v": float(np.interp(at, t, vrect)), "vrect_slope_mv_us": 1e-3 * (now - earlier) / lead,
            "vout_min_released_pct": 100 * lowest}


def lowest_ratio(t, vrect, vout, t0, t1):
    """The lowest VOUT/VRECT from t0 to before t1 (where VRECT is positive), or None if no sample lies there."""
    inside = (t >= t0) & (t < t1) & (vrect > 0)
    return float(np.min(vout[inside] / vrect[inside])) if np.any(inside) else None


def switch_off(t, vrect, vout, rstn, sg, t_event, t_until):
    """After an event that must open the switch (RF off, EN low): when RSTN is asserted while the load still
    has its supply (RSTN below 40% of VOUT with VOUT above 0.5 V; a RSTN that only follows a collapsing VOUT
    down is never asserted), when the switch opens (its gate sg within 0.3 V of VRECT) and when VRECT falls
    below 0.6 V, each the first from t_event to t_until, or None."""
    inside = t <= t_until
    return {"rstn_low": first(t, inside & (rstn < 0.4 * vout) & (vout > 0.5), t_event),
            "open": first(t, inside & (vrect - sg < 0.3), t_event), "vrect_06": first(t, inside & (vrect < 0.6), t_event)}


def tran(t, vrect, vout, rstn, sg, schedule):
    """The whole-circuit run's conditions. schedule gives the event times in seconds: burst1, step_down, step_up,
    ov_up, ov_down, rf_off1, burst11, rf_off2, burst2, en_low, en_high, end. Returns (figures, misses), where
    misses lists the names of the conditions missed; a condition that can't be judged is a miss."""
    s, fig, miss = schedule, {}, []
    t_end = s["end"]
    rises, falls = rstn_edges(t, rstn, vout)

    def judge(name, ok):
        if not ok:
            miss.append(name)

    # 1. release within 2 us of the first burst
    try:
        fig["release1_us"] = 1e6 * release(t, vrect, vout, rstn, s["burst1"])[0]
        judge("release1", fig["release1_us"] <= 2)
    except Void:
        judge("release1", False)
    # 2. VOUT within 5% of VRECT at every RSTN rise
    gaps = [100 * (np.interp(x, t, vrect) - np.interp(x, t, vout)) / np.interp(x, t, vrect) for x in rises]
    if gaps:
        fig["vout_gap_at_rise_pct"] = float(max(gaps))
    judge("vout_before_rstn", bool(gaps) and max(gaps) <= 5)
    # 3. VOUT at least 75% of the amplitude before the step (mean of the 100 cycles before it)
    level = mean(t, vout, s["step_down"] - 100 * PERIOD, s["step_down"])
    fig["vout_pre_step_pct"] = 100 * level / 1.5
    judge("vout_75pct", fig["vout_pre_step_pct"] >= 75)
    # 4. RSTN stays high from the first release to RF off
    first_rise = min([x for x in rises if x >= s["burst1"]], default=None)
    drops = [x for x in falls if first_rise is not None and first_rise < x < s["rf_off1"]]
    fig["rstn_drops"] = len(drops)
    judge("rstn_held", first_rise is not None and not drops and is_high(t, rstn, vout, s["rf_off1"]))
    # 5. VOUT below 1.90 V through the whole run (the overvoltage included)
    fig["vout_max_v"] = float(np.max(vout))
    judge("vout_max", fig["vout_max_v"] < 1.90)
    # 6. after RF off, RSTN low and the switch open before VRECT falls below 0.6 V (review R3, R5); also
    #    printed: VOUT as a share of VRECT when RSTN is asserted (the load's supply at its reset)
    off = switch_off(t, vrect, vout, rstn, sg, s["rf_off1"], s["burst11"])
    if None not in off.values():
        fig["rfoff_margin_ns"] = 1e9 * (off["vrect_06"] - max(off["open"], off["rstn_low"]))
        fig["rfoff_rstn_lead_ns"] = 1e9 * (off["open"] - off["rstn_low"])
        fig["rfoff_vout_at_reset_pct"] = 100 * float(np.interp(off["rstn_low"], t, vout) / np.interp(off["rstn_low"], t, vrect))
    judge("brownout", None not in off.values() and off["rstn_low"] <= off["open"] <= off["vrect_06"])
    # 7. the 1.1 V burst: at most one RSTN rise and no fall after it (review R4)
    r11 = [x for x in rises if s["burst11"] <= x < s["rf_off2"]]
    f11 = [x for x in falls if r11 and r11[0] < x < s["rf_off2"]]
    fig["burst11_rises"], fig["burst11_falls"] = len(r11), len(f11)
    judge("burst11", len(r11) <= 1 and not f11)
    # 8. VRECT never above 2.0 V
    fig["vrect_max_v"] = float(np.max(vrect))
    judge("vrect_max", fig["vrect_max_v"] <= 2.0)
    # 9. a second 1.5 V burst after an RF-off gap releases within 2 us, from the state the earlier burst left
    try:
        fig["release2_us"] = 1e6 * release(t, vrect, vout, rstn, s["burst2"])[0]
        judge("release2", fig["release2_us"] <= 2)
    except Void:
        judge("release2", False)
    # 10. EN low while released: RSTN low no later than the switch opens
    en = switch_off(t, vrect, vout, rstn, sg, s["en_low"], s["en_high"])
    held = is_high(t, rstn, vout, s["en_low"])
    if held and None not in (en["open"], en["rstn_low"]):
        fig["en_low_rstn_lead_ns"] = 1e9 * (en["open"] - en["rstn_low"])
    judge("en_low", held and None not in (en["open"], en["rstn_low"]) and en["rstn_low"] <= en["open"])
    # 11. EN high again: a fresh reset, RSTN low at EN's rise and rising after it (its VOUT gap is in 2)
    again = [x for x in rises if s["en_high"] < x <= t_end]
    if again:
        closed = first(t, vout > 0.95 * vrect, s["en_high"])
        if closed is not None:
            fig["en_high_rstn_delay_ns"] = 1e9 * (again[0] - closed)
    judge("en_high", not is_high(t, rstn, vout, s["en_high"]) and bool(again))
    # 12. VOUT at least 90% of VRECT whenever RSTN is high (review L6)
    ratios = []
    for rise in rises:
        fall = min([x for x in falls if x > rise], default=t_end)
        lowest = lowest_ratio(t, vrect, vout, rise, fall)
        if lowest is not None:
            ratios.append(lowest)
    if ratios:
        fig["vout_min_released_pct"] = 100 * min(ratios)
    judge("vout_90pct", bool(ratios) and min(ratios) >= 0.9)
    fig["misses"] = len(miss)
    return fig, miss


# ---- clamp benches ---------------------------------------------------------------------------------------

def clamp_share(t, iclamp, iload, t0, t1):
    """The clamp's mean current from t0 to t1 and its share of the load's mean current there."""
    clamp = mean(t, iclamp, t0, t1)
    load = mean(t, iload, t0, t1)
    if load <= 0:
        raise Void(f"the load current is {load:.4g} A, not positive")
    return {"clamp_pct": 100 * clamp / load, "iclamp_ua": 1e6 * clamp, "iload_ua": 1e6 * load}


def step_ring(t, v, t_step, t_end, blocks=100):
    """A step of the amplitude at t_step, judged on the cycle means of v up to t_end.

    The final level is the mean of the last `blocks` cycles. The first overshoot is the highest cycle mean; ring_mv
    is how far the cycle means fall below the final level after it (zero or less for a loop that settles without
    ringing past its first overshoot).
    """
    ends, means = cycle_means(t, v, t_step, t_end)
    if len(means) < 2 * blocks:
        raise Void(f"{len(means)} cycles after the step, fewer than the {2 * blocks} needed")
    final = float(np.mean(means[-blocks:]))
    peak = int(np.argmax(means))
    return {"overshoot_mv": 1e3 * (float(means[peak]) - final), "ring_mv": 1e3 * (final - float(np.min(means[peak:]))),
            "peak_ns": 1e9 * (float(ends[peak]) - t_step), "final_v": final}


def chatter(t, rstn, vout, envelope):
    """RSTN's rises and falls through an amplitude sweep (review R4), and the amplitude in force at the first rise
    and at the last fall (left out when there is none). envelope is [(time, level)], as steps() gives it."""
    if not envelope:
        raise Void("the amplitude never changes, so there is no sweep")
    rises, falls = rstn_edges(t, rstn, vout)

    def level(when):
        before = [amp for start, amp in envelope if start <= when]
        if not before:
            raise Void(f"an RSTN edge at {when:.4g} s comes before the first burst")
        return before[-1]

    found = {"rises": len(rises), "falls": len(falls)}
    if rises:
        found["first_rise_amp_v"] = level(rises[0])
    if falls:
        found["last_fall_amp_v"] = level(falls[-1])
    return found
