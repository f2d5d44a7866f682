import numpy as np


def gain_curve(pin_dbm, pout_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.size < 3 or pin.shape != pout.shape:
        raise ValueError("a gain curve needs three or more levels of equal length")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input levels must rise")
    return pin, pout - pin


def p1db_input(pin_dbm, gain_db, compression_db=1.0):
    """Input level where the gain first falls `compression_db` below the first level's gain."""
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    target = gain[0] - compression_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise ValueError(f"gain never compresses by {compression_db} dB (least {gain.min():.2f} dB)")
    upper = below[0]
    if upper == 0:
        raise ValueError("compressed at the first level")
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    return float(pin[lower] + fraction * (pin[upper] - pin[lower]))


def p1db_dbm(pin_dbm, pout_dbm):
    """Output power at the P1dB input level of a level sweep."""
    pin, gain = gain_curve(pin_dbm, pout_dbm)
    return float(at_level(pin, pin + gain, p1db_input(pin, gain)))


def at_level(pin_dbm, values, level_dbm):
    """Linear interpolation of `values` (levels first) at an input level."""
    pin = np.asarray(pin_dbm, dtype=float)
    data = np.asarray(values, dtype=float)
    if not pin[0] <= level_dbm <= pin[-1]:
        raise ValueError(f"{level_dbm:.2f} dBm lies outside the sweep")
    upper = int(np.searchsorted(pin, level_dbm))
    if upper == 0:
        return data[0]
    lower = upper - 1
    fraction = (level_dbm - pin[lower]) / (pin[upper] - pin[lower])
    return data[lower] + fraction * (data[upper] - data[lower])


def spread_pct(peaks):
    """Largest deviation of any device's peak from the mean of all, in percent of the mean."""
    values = np.asarray(peaks, dtype=float)
    if values.size < 2:
        raise ValueError("spread needs two or more devices")
    mean = values.mean()
    if mean <= 0:
        raise ValueError("mean peak is not positive")
    return float(np.max(np.abs(values - mean)) / mean * 100.0)


def vce_max(pin_dbm, peaks, level_dbm):
    """Highest peak Vce of every device at the levels below `level_dbm` and interpolated at it."""
    pin = np.asarray(pin_dbm, dtype=float)
    table = np.asarray(peaks, dtype=float)
    if table.ndim != 2 or table.shape[0] != pin.size:
        raise ValueError("peaks must be levels by devices")
    below = table[pin < level_dbm]
    interpolated = at_level(pin, table, level_dbm)
    candidates = np.concatenate([below.ravel(), np.ravel(interpolated)])
    return float(candidates.max())


def deviation_pct(values):
    """Each value's signed deviation from the mean of all, in percent of the mean."""
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < 2:
        raise ValueError("a deviation needs two or more values in a row")
    if not np.all(np.isfinite(data)):
        raise ValueError("a value is not finite")
    mean = data.mean()
    if mean <= 0:
        raise ValueError("mean is not positive")
    return (data - mean) / mean * 100.0


def phase_against_deg(phasors, reference):
    """Phase of each phasor against `reference` (a phasor, or one that broadcasts against them) in
    degrees, within -180 to 180; a lagging phasor reads negative."""
    values = np.asarray(phasors, dtype=complex)
    ref = np.asarray(reference, dtype=complex)
    scale = max(np.max(np.abs(values)), np.max(np.abs(ref)))
    if not np.isfinite(scale) or np.min(np.abs(ref)) <= 1e-3 * scale or np.min(np.abs(values)) <= 1e-3 * scale:
        raise ValueError("a phasor without swing has no phase")
    return wrap_deg(np.degrees(np.angle(values / ref)))


def phase_at_level(pin_dbm, phase_deg, level_dbm):
    """A phase (levels first, degrees) interpolated at an input level, unwrapped across levels."""
    turned = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)), axis=0))
    return wrap_deg(at_level(pin_dbm, turned, level_dbm))


def phase_spread_deg(phase_deg):
    """Largest phase difference between any two devices, in degrees, each pair taken the short way."""
    values = np.asarray(phase_deg, dtype=float).ravel()
    if values.size < 2:
        raise ValueError("a phase spread needs two or more devices")
    pairs = values[:, None] - values[None, :]
    return float(np.max(np.abs(wrap_deg(pairs))))


def pae_pct(pout_dbm, pin_dbm, supply_w):
    if supply_w <= 0:
        raise ValueError("supply power is not positive")
    out_w = 1e-3 * 10 ** (pout_dbm / 10.0)
    in_w = 1e-3 * 10 ** (pin_dbm / 10.0)
    return float((out_w - in_w) / supply_w * 100.0)


def wrap_deg(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0
