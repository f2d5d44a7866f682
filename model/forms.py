import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

FIT_LIMIT_DB = 0.2


def rapp(amplitude, gain, saturation, smoothness):
    """Rapp AM-AM: out = g a / (1 + (g a / a_sat)^(2 p))^(1 / (2 p))."""
    linear = gain * np.asarray(amplitude, dtype=float)
    return linear / (1.0 + (linear / saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness))


def saleh_phase(amplitude, offset, alpha, beta):
    """Saleh AM-PM in radians: phi = phi0 + alpha a^2 / (1 + beta a^2)."""
    square = np.asarray(amplitude, dtype=float) ** 2
    return offset + alpha * square / (1.0 + beta * square)


def db(value):
    return 20.0 * np.log10(np.abs(value))


class Curve:
    """One block's AM-AM and AM-PM against its input amplitude, fitted or tabled."""

    def __init__(self, amplitude_in, phasor_out):
        amplitude_in = np.asarray(amplitude_in, dtype=float)
        phasor_out = np.asarray(phasor_out, dtype=complex)
        if amplitude_in.ndim != 1 or amplitude_in.size < 4 or amplitude_in.shape != phasor_out.shape:
            raise ValueError("a block curve needs four or more levels of input and output")
        if not np.all(np.isfinite(amplitude_in)) or not np.all(np.isfinite(phasor_out)):
            raise ValueError("a block curve holds a non-finite value")
        if np.any(amplitude_in <= 0) or np.any(np.diff(amplitude_in) <= 0):
            raise ValueError("input amplitudes must be positive and rise")
        if np.any(np.abs(phasor_out) <= 0):
            raise ValueError("an output amplitude is zero")
        self.amplitude_in = amplitude_in
        self.phasor_out = phasor_out
        self.low, self.high = amplitude_in[0], amplitude_in[-1]
        self.phase = np.unwrap(np.angle(phasor_out))
        self.amam_form, self.amam_params, self.amam_error_db = self._fit_amam()
        self.ampm_form, self.ampm_params, self.ampm_error_deg = self._fit_ampm()

    # AM-AM
    def _fit_amam(self):
        a, out = self.amplitude_in, np.abs(self.phasor_out)
        gain0 = out[0] / a[0]

        def residual(x):
            return db(rapp(a, x[0], x[1], x[2])) - db(out)

        start = [gain0, out.max() * 1.2, 2.0]
        try:
            fit = least_squares(residual, start, bounds=([0, out.max() * 0.5, 0.3], [np.inf, np.inf, 50.0]))
            error = float(np.max(np.abs(residual(fit.x))))
        except (ValueError, FloatingPointError):
            error = np.inf
        if error <= FIT_LIMIT_DB:
            return "rapp", tuple(float(v) for v in fit.x), error
        return "table", PchipInterpolator(np.log(a), np.log(out)), 0.0

    # AM-PM
    def _fit_ampm(self):
        a, phase = self.amplitude_in, self.phase

        def residual(x):
            return saleh_phase(a, x[0], x[1], x[2]) - phase

        scale = 1.0 / self.high ** 2
        try:
            fit = least_squares(residual, [phase[0], 0.0, scale], bounds=([-np.inf, -np.inf, 0.0], [np.inf, np.inf, np.inf]))
            error = float(np.degrees(np.max(np.abs(residual(fit.x)))))
        except (ValueError, FloatingPointError):
            error = np.inf
        if error <= 0.5:
            return "saleh", tuple(float(v) for v in fit.x), error
        return "table", PchipInterpolator(np.log(a), phase), 0.0

    def _inside(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude < self.low * (1 - 1e-9)) or np.any(amplitude > self.high * (1 + 1e-9)):
            raise ValueError(f"amplitude outside the block's record ({self.low:.4g} to {self.high:.4g} V)")
        return np.clip(amplitude, self.low, self.high)

    def magnitude(self, amplitude):
        amplitude = self._inside(amplitude)
        if self.amam_form == "rapp":
            return rapp(amplitude, *self.amam_params)
        return np.exp(self.amam_params(np.log(amplitude)))

    def angle(self, amplitude):
        amplitude = self._inside(amplitude)
        if self.ampm_form == "saleh":
            return saleh_phase(amplitude, *self.ampm_params)
        return self.ampm_params(np.log(amplitude))

    def __call__(self, amplitude):
        return self.magnitude(amplitude) * np.exp(1j * self.angle(amplitude))
