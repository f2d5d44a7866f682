import numpy as np
from scipy.interpolate import PchipInterpolator

from model.cascade import Cascade

BOLTZMANN = 1.380649e-23


def gain_db(driver_ratio, stack_ratio):
    """Transducer gain from the source's open-circuit ratios: G = |2 d s|^2 into equal ports."""
    return 20.0 * np.log10(2.0 * np.abs(np.asarray(driver_ratio) * np.asarray(stack_ratio)))


def drift_db_per_10c(temp_c, gain):
    """Slope of gain against temperature, least squares, in dB per 10 C."""
    temp_c = np.asarray(temp_c, dtype=float)
    if temp_c.size < 2 or np.ptp(temp_c) <= 0:
        raise ValueError("drift needs two or more temperatures")
    return float(10.0 * np.polyfit(temp_c, np.asarray(gain, dtype=float), 1)[0])


class CurrentGain:
    """A block's small-signal voltage ratio against its own collector current.

    Below the lowest recorded current the ratio falls in proportion to the current, as a bipolar
    stage's transconductance does; above the highest it is held.
    """

    def __init__(self, current_ma, ratio):
        current = np.asarray(current_ma, dtype=float)
        magnitude = np.abs(np.asarray(ratio))
        order = np.argsort(current)
        current, magnitude = current[order], magnitude[order]
        if current.size < 3 or np.any(np.diff(current) <= 0) or current[0] <= 0:
            raise ValueError("gain against current needs three or more distinct positive currents")
        self.low, self.high = current[0], current[-1]
        self.low_ratio, self.high_ratio = magnitude[0], magnitude[-1]
        self.curve = PchipInterpolator(current, magnitude)

    def __call__(self, current_ma):
        current = np.clip(np.asarray(current_ma, dtype=float), 0.0, None)
        inside = self.curve(np.clip(current, self.low, self.high))
        return np.where(current < self.low, self.low_ratio * current / self.low,
                        np.where(current > self.high, self.high_ratio, inside))


def wake_envelope_db(driver_gain, stack_gain, driver_ma, stack_ma):
    """Small-signal gain while the bias settles, from each block's own current."""
    ratio = 2.0 * driver_gain(driver_ma) * stack_gain(stack_ma)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(ratio)


def noise_dbm_per_hz(output_v_per_rthz, load_ohm=50.0):
    """Output noise density into the load, from .noise's output voltage density."""
    power = np.asarray(output_v_per_rthz, dtype=float) ** 2 / load_ohm
    return 10.0 * np.log10(power / 1e-3)


def noise_figure_db(input_v_per_rthz, source_ohm=50.0, temp_k=290.0):
    """Noise figure from .noise's input-referred density, which includes the source resistor's own noise."""
    return float(10.0 * np.log10(np.asarray(input_v_per_rthz) ** 2 / (4.0 * BOLTZMANN * temp_k * source_ohm)))


def chirp_frequency(time, start, length, low_hz=24.0e9, high_hz=24.25e9):
    """Linear up-chirp across the band, held at its ends outside [start, start + length]."""
    share = np.clip((np.asarray(time, dtype=float) - start) / length, 0.0, 1.0)
    return low_hz + share * (high_hz - low_hz)


class Burst:
    """Output envelope of one chirp burst: enable, wake, chirp, power-down.

    The large-signal cascade sets the level at the carrier. The small-signal response across the
    band scales it by the gain at the chirp's frequency against the carrier's, and the bias's
    settling by the wake envelope against its settled value. The output ends at the disable edge,
    since no record of the power-down tail is taken.
    """

    def __init__(self, cascade: Cascade, band_hz, band_gain_db, wake_time, wake_db, carrier_hz=24.125e9):
        self.cascade = cascade
        self.band_hz = np.asarray(band_hz, dtype=float)
        self.band_gain_db = np.asarray(band_gain_db, dtype=float)
        if np.any(np.diff(self.band_hz) <= 0):
            raise ValueError("band frequencies must rise")
        self.carrier_db = float(np.interp(carrier_hz, self.band_hz, self.band_gain_db))
        self.wake_time = np.asarray(wake_time, dtype=float)
        self.wake_db = np.asarray(wake_db, dtype=float)
        self.wake_final = float(self.wake_db[-1])

    def output_dbm(self, time, pin_dbm, enable, chirp_start, chirp_length, disable):
        time = np.asarray(time, dtype=float)
        level = float(pin_dbm + self.cascade.gain_db(pin_dbm))
        band = np.interp(chirp_frequency(time, chirp_start, chirp_length), self.band_hz, self.band_gain_db) - self.carrier_db
        since = time - enable
        wake = np.interp(since, self.wake_time, self.wake_db, left=-np.inf, right=self.wake_final) - self.wake_final
        on = (time >= enable) & (time < disable)
        return np.where(on, level + band + wake, -np.inf)
