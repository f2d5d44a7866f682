import numpy as np
from scipy import optimize, special

# VDET TRANSFER
# The vdet follower holds its emitter where its average current, the sink's, equals that of the
# matched reference branch. With a base swing K * A that gives
#     vdet = V_ZERO + VT * ln I0(K * A / VT)
# for an output amplitude A into 50 ohm, I0 the modified Bessel function of order zero. VT is
# taken at 27 C, since a controller does not know the die temperature. V_ZERO and K were read
# once from two high-mode probe levels at tt (-28 and -17.5 dBm in, 1.59 and 11.24 dBm into
# 50 ohm, extracted core, 24 ns each) and stay fixed.
VT = 0.025852
V_ZERO = 0.120
K = 0.621
RESISTANCE = 50.0


def vdet_of_amplitude(amplitude):
    x = K * np.asarray(amplitude, dtype=float) / VT
    return V_ZERO + VT * (np.log(special.i0e(x)) + x)


def amplitude_of_vdet(vdet):
    """Output amplitude read from vdet; below V_ZERO the reading is zero."""
    rise = float(vdet) - V_ZERO
    if not np.isfinite(rise):
        raise ValueError("vdet is not finite")
    if rise <= 0:
        return 0.0
    upper = 2.0 * (rise + VT) / K
    while vdet_of_amplitude(upper) < vdet:
        upper *= 2.0
    return float(optimize.brentq(lambda a: vdet_of_amplitude(a) - vdet, 0.0, upper, xtol=1e-9))


def power_dbm(vdet):
    """Output power into 50 ohm read from vdet by the transfer formula."""
    amplitude = amplitude_of_vdet(vdet)
    if amplitude <= 0:
        return -np.inf
    return 10.0 * np.log10(amplitude ** 2 / (2.0 * RESISTANCE) / 1e-3)


def error_db(pout_dbm, vdet, p1db_dbm, span_db=10.0):
    """Largest |read - true| output power over the levels from span_db below P1dB to P1dB."""
    pout = np.asarray(pout_dbm, dtype=float)
    volts = np.asarray(vdet, dtype=float)
    if pout.shape != volts.shape or pout.ndim != 1:
        raise ValueError("output powers and vdet must be one value a level")
    if not (np.all(np.isfinite(pout)) and np.all(np.isfinite(volts)) and np.isfinite(p1db_dbm)):
        raise ValueError("a level's power or vdet is not finite")
    inside = (pout >= p1db_dbm - span_db) & (pout <= p1db_dbm)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{np.count_nonzero(inside)} level within {span_db} dB under P1dB, not enough")
    read = [power_dbm(v) for v in volts[inside]]
    if not np.all(np.isfinite(read)):
        raise ValueError(f"a level from {span_db} dB under P1dB reads vdet at or under V_ZERO ({V_ZERO} V), "
                         "below what the transfer formula reads")
    return float(max(abs(r - p) for r, p in zip(read, pout[inside])))
