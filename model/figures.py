import os

import numpy as np

from measure import settle
from model import envelope, records

CARRIER_HZ = 24.125e9


def small_signal(folder):
    record = records.read_small(os.path.join(folder, "small.csv"))
    kinds = np.array(record["kind"])
    parts = {}
    for kind in records.SMALL_KINDS:
        keep = kinds == kind
        rows = {name: values[keep] for name, values in record.items() if name != "kind"}
        rows["driver"] = rows["driver_re"] + 1j * rows["driver_im"]
        rows["stack"] = rows["stack_re"] + 1j * rows["stack_im"]
        rows["gain_db"] = envelope.gain_db(rows["driver"], rows["stack"])
        parts[kind] = rows
    return parts


def band(parts):
    rows = parts["frequency"]
    order = np.argsort(rows["frequency_hz"])
    return rows["frequency_hz"][order], rows["gain_db"][order]


def wake(folder, parts):
    """RF envelope after the enable edge, in dB, against time from the edge."""
    rows = parts["current"]
    driver_gain = envelope.CurrentGain(rows["driver_ma"], rows["driver"])
    stack_gain = envelope.CurrentGain(rows["stack_ma"], rows["stack"])
    record = records.read_wake(os.path.join(folder, "wake.csv"))
    time = record["time_s"]
    edge = settle.edge_time(time, record["en_v"], 0.5 * record["en_v"].max())
    level_db = envelope.wake_envelope_db(driver_gain, stack_gain, record["driver_ma"], record["stack_ma"])
    after = time >= edge
    return time[after] - edge, level_db[after]


def wake_time(since, level_db, settled_from=230e-9):
    """Time until the RF amplitude stays within 5 % of its mean after settled_from, as the wake rows judge currents."""
    amplitude = 10.0 ** (np.asarray(level_db) / 20.0)
    tail = since >= settled_from
    if not np.any(tail):
        raise ValueError("wake record too short for a settled value")
    return settle.settling_time(since, amplitude, 0.0, float(np.mean(amplitude[tail])))


def extra(folder):
    """The model's small-signal, drift, wake and noise figures from one corner's records."""
    parts = small_signal(folder)
    frequency, gain = band(parts)
    temperature = parts["temperature"]
    since, level_db = wake(folder, parts)
    noise = records.read_noise(os.path.join(folder, "noise.csv"))
    at_carrier = int(np.argmin(np.abs(noise["frequency_hz"] - CARRIER_HZ)))
    if abs(noise["frequency_hz"][at_carrier] - CARRIER_HZ) > 1e6:
        raise ValueError("noise record has no point at the carrier")
    return {
        "model_band_gain_min_db": float(gain.min()),
        "model_band_gain_max_db": float(gain.max()),
        "model_drift_db_per_10c": envelope.drift_db_per_10c(temperature["temp_c"], temperature["gain_db"]),
        "model_wake_ns": wake_time(since, level_db) * 1e9,
        "model_noise_dbm_hz": float(envelope.noise_dbm_per_hz(noise["output_v_per_rthz"][at_carrier])),
        "model_nf_db": envelope.noise_figure_db(noise["input_v_per_rthz"][at_carrier]),
    }
