import numpy as np
import pytest

from measure import detector, post
from tests.test_post import LEVELS, write_level


def test_formula_reads_back_its_own_amplitude():
    for amplitude in (0.05, 0.3, 1.0, 1.4):
        vdet = detector.vdet_of_amplitude(amplitude)
        assert detector.amplitude_of_vdet(vdet) == pytest.approx(amplitude, rel=1e-6)
        assert detector.power_dbm(vdet) == pytest.approx(20 * np.log10(amplitude) + 10.0, abs=1e-4)


def test_formula_is_linear_in_amplitude_at_large_swing():
    # ln I0(x) tends to x - ln(2 pi x) / 2, so vdet rises K volts for a volt of amplitude
    slope = (detector.vdet_of_amplitude(1.2) - detector.vdet_of_amplitude(1.0)) / 0.2
    assert slope == pytest.approx(detector.K, rel=0.05)
    assert detector.vdet_of_amplitude(0.0) == pytest.approx(detector.V_ZERO, abs=1e-9)


def test_double_amplitude_reads_six_db_more():
    low = detector.power_dbm(detector.vdet_of_amplitude(0.4))
    high = detector.power_dbm(detector.vdet_of_amplitude(0.8))
    assert high - low == pytest.approx(6.0206, abs=1e-3)


def test_vdet_at_or_under_zero_reads_no_power():
    assert detector.power_dbm(detector.V_ZERO - 0.01) == -np.inf


def test_garbled_vdet_fails():
    with pytest.raises(ValueError):
        detector.amplitude_of_vdet(float("nan"))


def levels_with_error(errors):
    pout = np.array([-2.0, 0.0, 2.0, 4.0, 6.0, 8.0, 9.0])
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** ((pout + np.array(errors)) / 10))
    return pout, detector.vdet_of_amplitude(amplitude)


@pytest.mark.parametrize("errors, worst", [
    ([0, 0.3, 0, 0, -0.8, 0, 0], 0.8),
    ([0, -0.8, 0, 0, 0.3, 0, 0], 0.8),
    ([2.0, 0, 0, 0, 0, 0.5, 0], 0.5),
])
def test_error_takes_the_worst_level_inside_the_span(errors, worst):
    pout, vdet = levels_with_error(errors)
    assert detector.error_db(pout, vdet, p1db_dbm=9.0) == pytest.approx(worst, abs=1e-4)


def test_error_with_too_few_levels_fails():
    pout, vdet = levels_with_error([0] * 7)
    with pytest.raises(ValueError, match="not enough"):
        detector.error_db(pout[-1:], vdet[-1:], p1db_dbm=9.0)


def test_error_with_a_nan_level_fails():
    pout, vdet = levels_with_error([0] * 7)
    vdet[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        detector.error_db(pout, vdet, p1db_dbm=9.0)


def figures(folder, capsys):
    post.large(str(folder), rise=False)
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_large_reads_an_exact_vdet_within_a_hundredth(tmp_path, capsys):
    for index, level in enumerate(LEVELS):
        write_level(tmp_path, index, level)
    assert figures(tmp_path, capsys)["vdet_error_db"] < 0.01


def test_large_names_a_vdet_that_reads_high(tmp_path, capsys):
    for index, level in enumerate(LEVELS):
        write_level(tmp_path, index, level, vdet_shift=0.02 if level == -20.0 else 0.0)
    error = figures(tmp_path, capsys)["vdet_error_db"]
    assert 0.2 < error < 2.0


def test_large_without_a_vdet_column_fails(tmp_path):
    for index, level in enumerate(LEVELS):
        write_level(tmp_path, index, level, columns_left_out=("vdet",))
    with pytest.raises(ValueError, match="no column vdet"):
        post.large(str(tmp_path), rise=False)


def test_a_level_under_the_floor_fails_the_error():
    pout = np.array([0.0, 5.0, 9.0])
    vdet = np.array([detector.V_ZERO - 0.01, detector.vdet_of_amplitude(1.0), detector.vdet_of_amplitude(1.5)])
    with pytest.raises(ValueError, match="at or under V_ZERO"):
        detector.error_db(pout, vdet, p1db_dbm=9.0)
