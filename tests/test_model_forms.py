import numpy as np
import pytest

from model.cascade import Cascade, power_dbm, source_amplitude
from model.forms import Curve, rapp, saleh_phase


def test_rapp_small_and_saturated():
    assert rapp(1e-4, 10.0, 2.0, 2.0) == pytest.approx(1e-3, rel=1e-6)
    assert rapp(100.0, 10.0, 2.0, 2.0) == pytest.approx(2.0, rel=1e-3)
    # at the knee, g a = a_sat, the output is a_sat / 2^(1 / 2p)
    assert rapp(0.2, 10.0, 2.0, 2.0) == pytest.approx(2.0 / 2 ** 0.25, rel=1e-9)


def test_saleh_phase_sign_and_limit():
    assert saleh_phase(0.0, 0.1, 0.5, 2.0) == pytest.approx(0.1)
    assert saleh_phase(1.0, 0.0, 0.5, 1.0) == pytest.approx(0.25)
    assert saleh_phase(1e3, 0.0, -0.5, 1.0) == pytest.approx(-0.5, rel=1e-5)


def test_fit_returns_rapp_parameters():
    amplitude = np.geomspace(0.01, 1.0, 8)
    phasor = rapp(amplitude, 4.0, 1.5, 1.7) * np.exp(1j * saleh_phase(amplitude, 0.3, -0.2, 0.8))
    curve = Curve(amplitude, phasor)
    assert curve.amam_form == "rapp"
    gain, saturation, smoothness = curve.amam_params
    assert gain == pytest.approx(4.0, rel=1e-3)
    assert saturation == pytest.approx(1.5, rel=1e-3)
    assert smoothness == pytest.approx(1.7, rel=1e-2)
    assert curve.ampm_form == "saleh"
    assert curve.ampm_params[1] == pytest.approx(-0.2, rel=1e-3)


def test_expansion_falls_back_to_table():
    amplitude = np.geomspace(0.01, 1.0, 8)
    bump = 1.0 + 0.3 * np.exp(-((np.log(amplitude) + 2.0) ** 2))
    curve = Curve(amplitude, 3.0 * amplitude * bump)
    assert curve.amam_form == "table"
    assert abs(curve(amplitude[3])) == pytest.approx(3.0 * amplitude[3] * bump[3], rel=1e-9)


def test_outside_record_fails():
    amplitude = np.geomspace(0.01, 1.0, 6)
    curve = Curve(amplitude, 2.0 * amplitude)
    with pytest.raises(ValueError):
        curve(2.0)


@pytest.mark.parametrize("bad", ["short", "falling", "nan"])
def test_garbled_record_fails(bad):
    amplitude = np.geomspace(0.01, 1.0, 6)
    phasor = 2.0 * amplitude + 0j
    if bad == "short":
        amplitude, phasor = amplitude[:3], phasor[:3]
    elif bad == "falling":
        amplitude = amplitude[::-1]
    else:
        phasor[2] = np.nan
    with pytest.raises(ValueError):
        Curve(amplitude, phasor)


def test_source_and_load_power():
    assert power_dbm(source_amplitude(0.0) / 2.0) == pytest.approx(0.0, abs=1e-9)
    assert power_dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def test_cascade_p1db_of_a_known_rapp():
    # linear driver of gain 10 into a Rapp stack; P1dB where rapp loses 1 dB
    source = np.geomspace(1e-4, 1.0, 8)
    driver = Curve(source, 10.0 * source * np.exp(1j * 0.5))
    base = np.geomspace(5e-4, 10.0, 8)
    stack = Curve(base, rapp(base, 2.0, 4.0, 2.0) * np.exp(1j * saleh_phase(base, 0.0, 0.1, 0.1)))
    cascade = Cascade(driver, stack)
    pin, pout = cascade.p1db()
    # rapp down 1 dB where (1 + x^4)^(-1/4) = 10^(-1/20), x = g a / a_sat
    x = (10 ** (4 / 20) - 1) ** 0.25
    amplitude_at = x * 4.0 / 2.0 / 10.0
    assert source_amplitude(pin) == pytest.approx(amplitude_at, rel=2e-3)
    assert pout == pytest.approx(power_dbm(rapp(10 * amplitude_at, 2.0, 4.0, 2.0)), abs=0.01)
    assert cascade.ampm_deg(pin) > 0
