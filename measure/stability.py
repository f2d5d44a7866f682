import numpy as np


def rollett(s):
    """Rollett K and |delta| of two-port S-parameters shaped (points, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError("S-parameters must be shaped (points, 2, 2)")
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    product = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(product == 0):
        raise ValueError("S12 S21 vanishes")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def loop_gain(vb_voltage_run, iv_voltage_run, vb_current_run, iv_current_run):
    """Loop gain from a series voltage injection and a shunt current injection at one break.

    vb is the voltage on the load side of the break, iv the current through the injection
    source from the driving side to the load side; the current is injected into the load side.
    """
    vb1 = np.asarray(vb_voltage_run, dtype=complex)
    iv1 = np.asarray(iv_voltage_run, dtype=complex)
    vb2 = np.asarray(vb_current_run, dtype=complex)
    iv2 = np.asarray(iv_current_run, dtype=complex)
    if np.any(vb1 == 0) or np.any(vb2 == 0):
        raise ValueError("probe voltage vanishes")
    source_admittance = vb1 / vb2
    load_admittance = iv1 / vb1
    gain = -iv2 / vb1 - 1.0
    return gain * source_admittance / (load_admittance + source_admittance)


def margins(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain T (negative feedback: T > 0 at DC)."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    crossing = np.nonzero(magnitude < 1)[0]
    if crossing.size == 0:
        raise ValueError("loop gain never falls below 1")
    upper = crossing[0]
    lower = upper - 1
    fraction = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    ugf = np.exp(np.log(frequency[lower]) + fraction * (np.log(frequency[upper]) - np.log(frequency[lower])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop phase {phase[0]:.0f} deg at the lowest frequency: positive feedback")
    phase_at = phase[lower] + fraction * (phase[upper] - phase[lower])
    return float(ugf), float(180.0 + phase_at)
