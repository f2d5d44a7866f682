import numpy as np
import pytest

from measure import conduction


def test_current_ratio_reads_a_known_exponential():
    kelvin = 300.0
    thermal = conduction.BOLTZMANN_EV * kelvin
    vbe = np.array([0.85, 0.85, 0.85 - thermal * np.log(4), 0.85 + thermal * np.log(3)])
    ratio = conduction.current_ratio(vbe, np.array([True, True, False, False]), kelvin)
    assert ratio == pytest.approx([1.0, 1.0, 0.25, 3.0], rel=1e-9)


def test_settled_current_is_the_mean_of_the_swinging_current():
    kelvin = 300.0
    thermal = conduction.BOLTZMANN_EV * kelvin
    swing = thermal * np.log(np.array([0.5, 1.5]))
    ratio = conduction.current_ratio(0.85 + swing, np.array([True, True]), kelvin)
    assert ratio == pytest.approx([0.5, 1.5], rel=1e-9)


def test_a_device_that_never_conducts_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="never"):
        conduction.vce_while_conducting(time, np.ones(11), np.full(11, 0.8), 20e-9, time >= 5e-9, 300.0)


def test_no_settled_samples_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="settled"):
        conduction.vce_while_conducting(time, np.ones(11), np.full(11, 0.8), 0.0, time > 1.0, 300.0)
