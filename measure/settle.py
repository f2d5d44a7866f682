import numpy as np

from measure import rf


def settling_time(time, value, edge, final, tolerance=0.05):
    """Time from `edge` until `value` enters and stays within `tolerance` of `final`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final == 0:
        raise ValueError("settled value is zero")
    after = time >= edge
    if not np.any(after):
        raise ValueError("no samples after the edge")
    outside = np.abs(value - final) > tolerance * abs(final)
    outside &= after
    if outside[-1]:
        raise ValueError("not settled at the end of the record")
    indices = np.nonzero(outside)[0]
    if indices.size == 0:
        return 0.0
    last = indices[-1]
    entry = time[last + 1]
    return float(entry - edge)


def edge_time(time, value, level, rising=True):
    """First crossing of `level` in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level if rising else value <= level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if crossings.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    index = crossings[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def moved_pct(before, after):
    """Relative change from `before` to `after`, in percent of `before`."""
    if before == 0:
        raise ValueError("reference value is zero")
    return float(abs(after / before - 1.0) * 100.0)


def level_sense(time, sense, cycles=24, settle_span=5e-9):
    """A level record's window of its last `cycles` carrier cycles, the stack sense voltage
    averaged over it, and how far that average moved from the window `settle_span` earlier, in %."""
    start, stop = rf.cycle_window(time, cycles)
    early = rf.cycle_window(time, cycles, end=stop - settle_span)
    late = rf.average(time, sense, start, stop)
    return start, stop, late, moved_pct(rf.average(time, sense, *early), late)
