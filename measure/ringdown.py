import numpy as np
from scipy import signal


def uniform(time, value, step):
    """The record resampled onto an even grid of `step` seconds."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("record time does not rise")
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    return grid, np.interp(grid, time, value)


def envelope(time, value, start, stop, cutoff=2e9, step=0.25e-12):
    """Peak amplitude of the content above `cutoff` over [start, stop], as sqrt(2) times its rms.

    The high-pass takes out the slow recovery of the bias after a kick. For one mode the
    ratio of two windows does not depend on the filter's gain at that mode's frequency.
    """
    if start < time[0] or stop > time[-1] + 1e-15 or stop <= start:
        raise ValueError(f"window {start:.3g} to {stop:.3g} s lies outside the record")
    grid, samples = uniform(time, value, step)
    sections = signal.butter(4, cutoff, btype="highpass", fs=1.0 / step, output="sos")
    fast = signal.sosfiltfilt(sections, samples)
    inside = (grid >= start) & (grid <= stop)
    if inside.sum() < 10:
        raise ValueError(f"window {start:.3g} to {stop:.3g} s holds under 10 samples")
    return float(np.sqrt(2.0) * np.sqrt(np.mean(fast[inside] ** 2)))


def growth(time, value, early, late, **options):
    """Late envelope over early envelope: below 1 when the ring-down decays."""
    first = envelope(time, value, *early, **options)
    last = envelope(time, value, *late, **options)
    if first <= 0:
        raise ValueError("no signal in the early window")
    return last / first, first, last
