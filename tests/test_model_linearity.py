import os
import shutil

import numpy as np
import pytest

from model import linearity
from model.forms import rapp

RUN = os.path.join(os.path.dirname(__file__), "cases", "runs_model", "pa")
CARRIER_HZ = 24.125e9


def power_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 100 / 1e-3)


def rapp_p1db_dbm(saturation, smoothness=2.0):
    # Rapp down 1 dB where (1 + x^2p)^(-1/2p) = 10^(-1/20), x = g a / a_sat
    x = (10 ** (2 * smoothness / 20) - 1) ** (1 / (2 * smoothness))
    return power_dbm(saturation * x / (1 + x ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "pa")
    return tmp_path / "pa"


def run_main(run, out, *extra):
    linearity.main([str(run), str(out), "--corners", "tt", "slow_hot", "--plot", str(out / "linearity.png"), *extra])


# KNOWN CURVES

def test_figures_of_known_curves():
    # records: linear driver of 0.5, Rapp stack of gain 20 and a_sat 2 V (1.6 V at slow_hot), Saleh AM-PM
    # of 5 rad/V^2, transistors with a_sat 1.8 V
    tt = linearity.corner_figures(os.path.join(RUN, "spec", "model", "tt", "model"))
    assert tt["model_p1db_dbm"] == pytest.approx(rapp_p1db_dbm(2.0), abs=0.005)
    assert tt["transistor_p1db_dbm"] == pytest.approx(rapp_p1db_dbm(1.8), abs=0.02)
    assert tt["p1db_error_db"] == pytest.approx(-20 * np.log10(0.9), abs=0.02)
    assert tt["model_gain_db"] == pytest.approx(20 * np.log10(20.0), abs=0.005)
    assert tt["model_psat_dbm"] == pytest.approx(power_dbm(rapp(0.5 * 2 * np.sqrt(0.1), 20.0, 2.0, 2.0)), abs=0.005)
    base = (10 ** 0.2 - 1) ** 0.25 * 2.0 / 20.0
    assert tt["ampm_p1db_deg"] == pytest.approx(np.degrees(5 * base ** 2 / (1 + 0.5 * base ** 2)), abs=0.02)
    slow = linearity.corner_figures(os.path.join(RUN, "spec", "model", "slow_hot", "model"))
    assert slow["model_p1db_dbm"] == pytest.approx(rapp_p1db_dbm(1.6), abs=0.005)
    assert slow["model_drift_db_per_10c"] == pytest.approx(-0.2, abs=1e-6)


def test_summary_and_plot(tmp_path):
    out = tmp_path / "linearity"
    run_main(RUN, out)
    lines = (out / "summary.csv").read_text().splitlines()
    assert lines[0] == ",".join(linearity.SUMMARY)
    assert [line.split(",")[0] for line in lines[1:]] == ["tt", "slow_hot"]
    tt = dict(zip(lines[0].split(","), lines[1].split(",")))
    assert float(tt["model_p1db_dbm"]) == pytest.approx(13.856, abs=0.001)
    assert tt["run"] == RUN and tt["large_high_run"] == "" and tt["large_high_p1db_dbm"] == ""
    assert (out / "linearity.png").stat().st_size > 1000
    assert not (out / "failure.txt").exists()


# LARGE_HIGH LEVELS

def write_level(folder, index, pin_dbm):
    """A level of an amplifier of 20 dB on the incident wave, Rapp a_sat 1.5 V."""
    source = 2.0 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    time = np.arange(0, 6.5e-9, 1e-12) + 6e-9
    phase = 2 * np.pi * CARRIER_HZ * time
    output = rapp(10.0 * source / 2, 1.0, 1.5, 2.0)
    columns = {"source": source * np.cos(phase), "output": output * np.cos(phase - 0.1), "isup": np.full_like(time, 0.03),
               "vsup": np.full_like(time, 3.3), "vsense": np.full_like(time, 0.14),
               "vdet": np.full_like(time, 0.3 + 0.4 * output), "limit": np.full_like(time, 0.05),
               "vce_q1": 1 + output / 3 * np.cos(phase), "vce_q2": 1 + output / 3 * np.cos(phase), "vce_q3": 1 + output / 3 * np.cos(phase)}
    with open(folder / f"level_{index}.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_large_high_levels_beside_the_model(tmp_path):
    large = tmp_path / "large_high"
    (large / "tt").mkdir(parents=True)
    for index, pin in enumerate(list(np.arange(-30.0, -10.0, 4.0)) + list(np.arange(-10.0, -4.9, 0.5))):
        write_level(large / "tt", index, pin)
    out = tmp_path / "linearity"
    run_main(RUN, out, "--large", str(large))
    lines = (out / "summary.csv").read_text().splitlines()
    rows = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]
    assert float(rows[0]["large_high_p1db_dbm"]) == pytest.approx(rapp_p1db_dbm(1.5), abs=0.05)
    assert rows[0]["large_high_run"] == str(large / "tt")
    assert rows[1]["large_high_p1db_dbm"] == "" and rows[1]["large_high_run"] == ""


def test_missing_large_high_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no large_high bench folder"):
        run_main(RUN, tmp_path / "linearity", "--large", str(tmp_path / "none"))


# MISSING AND GARBLED RECORDS

def test_missing_record_fails_and_says_so(tmp_path):
    run = copy_run(tmp_path)
    os.remove(run / "spec" / "model" / "slow_hot" / "model" / "whole.csv")
    out = tmp_path / "linearity"
    out.mkdir()
    (out / "summary.csv").write_text("stale\n")
    with pytest.raises(SystemExit, match="whole.csv: record missing"):
        run_main(run, out)
    assert not (out / "summary.csv").exists()
    assert (out / "failure.txt").read_text().splitlines() == [str(run), f"{run / 'spec' / 'model' / 'slow_hot' / 'model' / 'whole.csv'}: record missing"]


def test_missing_corner_fails(tmp_path):
    with pytest.raises(SystemExit, match="no model records for fast_cold"):
        linearity.main([RUN, str(tmp_path / "out"), "--corners", "tt", "fast_cold", "--plot", str(tmp_path / "l.png")])


@pytest.mark.parametrize("name, edit, message", [
    ("stack.csv", lambda lines: lines[:3] + [lines[3].replace(",", ",x", 1)] + lines[4:], "stack.csv"),
    ("stack.csv", lambda lines: lines[:1] + lines[1:][::-1], "the base amplitude does not rise"),
    ("driver.csv", lambda lines: lines[:1] + lines[1:][::-1], "the source amplitude does not rise"),
    ("whole.csv", lambda lines: lines[:2] + [lines[2].replace(",26.0", ",25.0")] + lines[3:], "gain_db is not pout_dbm less pin_dbm"),
])
def test_garbled_record_fails(tmp_path, name, edit, message):
    run = copy_run(tmp_path)
    path = run / "spec" / "model" / "tt" / "model" / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(SystemExit, match=message):
        run_main(run, tmp_path / "linearity")
