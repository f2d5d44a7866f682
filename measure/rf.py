import numpy as np

CARRIER_HZ = 24.125e9


def load_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return {name: data[:, header.index(name)] for name in names}


def cycle_window(time, cycles, frequency=CARRIER_HZ, end=None):
    """Last whole number of carrier cycles that ends at `end` (default: the last sample)."""
    stop = time[-1] if end is None else end
    start = stop - cycles / frequency
    if start < time[0] - 1e-15:
        raise ValueError(f"record of {time[-1] - time[0]:.3g} s is shorter than {cycles} cycles")
    return start, stop


def window_samples(time, value, start, stop):
    """Samples inside [start, stop], with the two ends interpolated onto the window's edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return grid, np.interp(grid, time, value)


def phasor(time, value, start, stop, frequency=CARRIER_HZ):
    """Complex amplitude of the fundamental over [start, stop], a whole number of cycles."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"window holds {cycles:.4f} cycles, not a whole number")
    grid, samples = window_samples(time, value, start, stop)
    turn = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.trapezoid(samples * turn, grid) / (stop - start)


def average(time, value, start, stop):
    grid, samples = window_samples(time, value, start, stop)
    return float(np.trapezoid(samples, grid) / (stop - start))


def dbm(amplitude, resistance=50.0):
    """Power of a sine of peak `amplitude` volts in `resistance`, in dBm."""
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    if power <= 0:
        raise ValueError("zero power")
    return 10.0 * np.log10(power / 1e-3)


def available_dbm(open_circuit_amplitude, resistance=50.0):
    """Available power of a source of peak open-circuit `amplitude` and `resistance`."""
    return dbm(open_circuit_amplitude / 2.0, resistance)
