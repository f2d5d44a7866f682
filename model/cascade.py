import numpy as np
from scipy.optimize import brentq

from model.forms import Curve

SOURCE_OHM = 50.0
LOAD_OHM = 50.0


def source_amplitude(pin_dbm, resistance=SOURCE_OHM):
    """Open-circuit peak amplitude of a source with available power pin_dbm."""
    return 2.0 * np.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (np.asarray(pin_dbm, dtype=float) / 10.0))


def power_dbm(amplitude, resistance=LOAD_OHM):
    return 10.0 * np.log10(np.abs(amplitude) ** 2 / (2.0 * resistance) / 1e-3)


class Cascade:
    """The driver chain's map from the source to the Q1 bases, then the stack's map to the load."""

    def __init__(self, driver: Curve, stack: Curve):
        self.driver = driver
        self.stack = stack
        low = driver.low
        if stack.low > abs(driver(driver.low)):
            low = self._source_for(stack.low)
        high = driver.high
        if stack.high < abs(driver(driver.high)):
            high = self._source_for(stack.high)
        if high <= low:
            raise ValueError("the stack's record does not overlap the driver's output")
        self.pin_low = float(10.0 * np.log10((low / 2.0) ** 2 / (2.0 * SOURCE_OHM) / 1e-3))
        self.pin_high = float(10.0 * np.log10((high / 2.0) ** 2 / (2.0 * SOURCE_OHM) / 1e-3))

    def _source_for(self, base_amplitude):
        return brentq(lambda a: abs(self.driver(a)) - base_amplitude, self.driver.low, self.driver.high)

    def base(self, pin_dbm):
        return self.driver(source_amplitude(pin_dbm))

    def output(self, pin_dbm):
        base = self.base(pin_dbm)
        return self.stack(np.abs(base)) * np.exp(1j * np.angle(base))

    def gain_db(self, pin_dbm):
        return power_dbm(self.output(pin_dbm)) - np.asarray(pin_dbm, dtype=float)

    def phase_deg(self, pin_dbm):
        return np.degrees(np.angle(self.output(pin_dbm)))

    def p1db(self, compression_db=1.0, step_db=0.05):
        """Input and output P1dB against the gain at the lowest level both records share."""
        grid = np.arange(self.pin_low, self.pin_high, step_db)
        gain = self.gain_db(grid)
        target = gain[0] - compression_db
        below = np.nonzero(gain <= target)[0]
        if below.size == 0:
            raise ValueError(f"the cascade compresses {gain[0] - gain.min():.2f} dB at most within its records")
        upper = below[0]
        pin = brentq(lambda p: self.gain_db(p) - target, grid[upper - 1], grid[upper])
        return float(pin), float(pin + target)

    def ampm_deg(self, pin_dbm):
        """Phase at pin_dbm against the phase at the lowest shared level."""
        turn = self.phase_deg(pin_dbm) - self.phase_deg(self.pin_low)
        return float((turn + 180.0) % 360.0 - 180.0)
