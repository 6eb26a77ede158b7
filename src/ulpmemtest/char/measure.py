"""Crossings, transitions and charges on sampled waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("waveform and time differ in length or are too short")
    if not np.all(np.isfinite(values)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform holds a non-finite value or time runs backwards")
    return time, values


def crossing(time, values, level, rising, after=0.0, before=None):
    """Time of the first crossing of level in the given sense within [after, before]."""
    time, values = checked(time, values)
    mask = time >= after
    if before is not None:
        mask &= time <= before
    index = np.nonzero(mask)[0]
    if len(index) < 2:
        raise MeasureError(f"no samples after {after:.4g} s")
    t, v = time[index], values[index]
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if len(hits) == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.4g} after {after:.4g} s")
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def transition(time, values, low, high, rising, after=0.0, before=None):
    """Time between the low and high thresholds of one edge."""
    if rising:
        start = crossing(time, values, low, True, after, before)
        end = crossing(time, values, high, True, start, before)
    else:
        start = crossing(time, values, high, False, after, before)
        end = crossing(time, values, low, False, start, before)
    return end - start


def integral(time, values, start, end):
    """Trapezoid integral of values over [start, end], ends interpolated."""
    time, values = checked(time, values)
    if time[-1] < end < time[-1] + 1e-13:
        end = float(time[-1])  # the run ends a rounding step short
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(v, t))


def mean(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def settled(time, values, target, tolerance, start, end):
    """True when values stay within tolerance of target over [start, end]."""
    time, values = checked(time, values)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError(f"no samples in {start:.4g} to {end:.4g} s")
    return bool(np.all(np.abs(values[inside] - target) <= tolerance))


def bisect(passes, good, bad, resolution, limit=40, known=False, relative=0.0):
    """Boundary between a passing and a failing value, returned on the passing side.

    The ends close to within resolution, or to within relative of the smaller end where that
    is more. known: both ends have already been run and found as named.
    """
    if not known and not passes(good):
        raise MeasureError(f"the passing end {good:.4g} fails")
    if not known and passes(bad):
        raise MeasureError(f"the failing end {bad:.4g} passes")
    for _ in range(limit):
        if abs(good - bad) <= max(resolution, relative * min(abs(good), abs(bad))):
            return good
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    raise MeasureError(f"bisection did not reach {resolution:.3g} in {limit} steps")


def bracketed(passes, good, bad, hint, step, resolution, limit=40, bad_known=False, relative=0.0):
    """Boundary found from a hint, returned on the passing side.

    good has already been run and passes. The search steps away from the hint by step,
    doubling each time, towards the side where the hint's own result puts the edge, and
    bisects once the edge is held. It never leaves the range from good to bad, and bad is
    run only when the steps reach it (not at all when bad_known).
    """
    toward_good = 1.0 if good > bad else -1.0
    low, high = min(good, bad), max(good, bad)
    point = min(max(hint, low), high)
    runs = 0

    def run(value):
        nonlocal runs
        runs += 1
        if runs > limit:
            raise MeasureError(f"no edge held within {limit} runs of the hint {hint:.4g}")
        return passes(value)

    if point == good:
        point_passes = True
    elif point == bad and bad_known:
        point_passes = False
    else:
        point_passes = run(point)

    if point_passes:
        near_good = point
        while True:
            far = near_good - toward_good * step
            if (far - bad) * toward_good <= 0:
                if not bad_known and run(bad):
                    raise MeasureError(f"no edge in range: the failing end {bad:.4g} passes")
                near_bad = bad
                break
            if not run(far):
                near_bad = far
                break
            near_good, step = far, 2 * step
    else:
        near_bad = point
        while True:
            far = near_bad + toward_good * step
            if (far - good) * toward_good >= 0:
                near_good = good
                break
            if run(far):
                near_good = far
                break
            near_bad, step = far, 2 * step
    return bisect(run, near_good, near_bad, resolution, limit, known=True, relative=relative)
