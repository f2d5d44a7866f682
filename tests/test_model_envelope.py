import os

import numpy as np
import pytest

from model import envelope, figures, records
from model.cascade import Cascade
from model.forms import Curve

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def test_gain_of_matched_ratios():
    # a source of 2 V open circuit gives 1 V into a matched port, so ratios of 0.5 and 2 are 0 dB
    assert envelope.gain_db(0.5, 2.0) == pytest.approx(20 * np.log10(2.0))
    assert envelope.gain_db(0.25, 2.0) == pytest.approx(0.0, abs=1e-12)


def test_drift_sign_and_scale():
    assert envelope.drift_db_per_10c([7, 27, 47], [20.4, 20.0, 19.6]) == pytest.approx(-0.2)
    assert envelope.drift_db_per_10c([47, 27, 7], [19.6, 20.0, 20.4]) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        envelope.drift_db_per_10c([27], [20.0])


def test_current_gain_inside_and_below():
    gain = envelope.CurrentGain([1.0, 2.0, 4.0], [0.5, 1.0, 2.0])
    assert gain(2.0) == pytest.approx(1.0)
    assert gain(0.5) == pytest.approx(0.25)
    assert gain(8.0) == pytest.approx(2.0)
    assert gain(0.0) == pytest.approx(0.0)


def test_noise_density_and_figure():
    # 1 nV/rtHz into 50 ohm is 2e-20 W/Hz, -166.99 dBm/Hz
    assert envelope.noise_dbm_per_hz(1e-9) == pytest.approx(10 * np.log10(2e-20 / 1e-3))
    # the source resistor alone: 4 k T R gives 0 dB
    alone = np.sqrt(4 * envelope.BOLTZMANN * 290.0 * 50.0)
    assert envelope.noise_figure_db(alone) == pytest.approx(0.0, abs=1e-9)
    assert envelope.noise_figure_db(np.sqrt(2) * alone) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_chirp_runs_across_the_band():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    frequency = envelope.chirp_frequency(time, 1e-6, 2e-6)
    assert frequency[0] == pytest.approx(24.0e9)
    assert frequency[2] == pytest.approx(24.125e9)
    assert frequency[3] == pytest.approx(24.25e9)


def test_burst_follows_band_and_wake():
    source = np.geomspace(1e-4, 1.0, 6)
    driver = Curve(source, 10.0 * source + 0j)
    base = np.geomspace(5e-4, 10.0, 6)
    stack = Curve(base, 2.0 * base + 0j)
    cascade = Cascade(driver, stack)
    burst = envelope.Burst(cascade, [24.0e9, 24.125e9, 24.25e9], [30.0, 32.0, 31.0],
                           [0.0, 50e-9, 100e-9], [-40.0, -6.0, 0.0])
    time = np.array([-1e-9, 25e-9, 200e-9, 1.2e-6, 2.5e-6, 2.2e-6])
    out = burst.output_dbm(time, -30.0, enable=0.0, chirp_start=200e-9, chirp_length=2e-6, disable=2.4e-6)
    level = -30.0 + float(cascade.gain_db(-30.0))
    assert out[0] == -np.inf and out[4] == -np.inf
    assert out[1] == pytest.approx(level - 2.0 - 23.0)
    assert out[2] == pytest.approx(level - 2.0)
    assert out[3] == pytest.approx(level)
    assert out[5] == pytest.approx(level - 1.0)


def test_wake_records_good_and_bad():
    good = records.read_wake(os.path.join(CASES, "wake.csv"))
    assert good["time_s"].size == 12
    assert good["stack_ma"][-1] == pytest.approx(27.0)
    with pytest.raises(ValueError):
        records.read_wake(os.path.join(CASES, "wake_garbled.csv"))
    with pytest.raises(ValueError):
        records.read_wake(os.path.join(CASES, "absent.csv"))


def test_wake_time_of_a_known_envelope():
    since = np.linspace(0, 300e-9, 3001)
    level_db = 20 * np.log10(1 - np.exp(-since / 10e-9) + 1e-12)
    # 5 % of the amplitude at 10 ns ln(20), about 29.96 ns
    assert figures.wake_time(since, level_db) == pytest.approx(10e-9 * np.log(20), rel=2e-3)
