# -----------------------------------------------------------------------------
# waves.py    Crossings and samples of simulated waveforms
# -----------------------------------------------------------------------------
"""Level crossings, samples and averages of piecewise-linear waveforms."""

import numpy as np


class WaveError(ValueError):
    """A waveform is missing or does not hold what a measurement needs."""


def vector(raw, name):
    """A node voltage or source current of a raw file, by its bench name."""
    key = name.lower()
    inner = key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else key
    for candidate in (key, inner, f"v({inner})", f"{inner}#branch", f"i({inner})"):
        if candidate in raw:
            return raw[candidate]
    raise WaveError(f"no vector {name} in the waveforms")


def crossings(time, value, level, direction):
    """Times at which value crosses level going 'rise' or 'fall', interpolated."""
    if direction not in ("rise", "fall"):
        raise WaveError(f"direction is rise or fall, not {direction!r}")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"sample time {at:.4g} s lies outside the run")
    return float(np.interp(at, time, value))


def first_after(times, start, stop):
    """First of the times in [start, stop), or None."""
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if inside.size else None


def last_before(times, start, stop):
    """Last of the times in [start, stop), or None."""
    inside = times[(times >= start) & (times < stop)]
    return float(inside[-1]) if inside.size else None


def nearest(times, target, within):
    """The time closest to target, which must lie within `within` of it."""
    if times.size == 0:
        raise WaveError("no crossing at all")
    best = times[np.argmin(np.abs(times - target))]
    if abs(best - target) > within:
        raise WaveError(f"no crossing within {within:.3g} s of {target:.4g} s")
    return float(best)


def average(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
