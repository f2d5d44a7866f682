import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import post, rf, rugged

CASES = Path(__file__).parent / "cases"
SOURCE = 2.0 * np.sqrt(2 * 50 * 1e-3)


def write_load(folder, load, amplitude=1.0, resistance=50.0, shift_deg=0.0, peaks=None, drift=0.0):
    """A 6.5 ns record of a sine of peak `amplitude` across a series R and reactance whose current
    leads the voltage by `shift_deg`; `peaks` sets a device's swing above 1 V, `drift` the sense
    drop's relative rise per ns."""
    time = np.arange(0, 6.5e-9, 1e-12) + 10e-9
    phase = 2 * np.pi * rf.CARRIER_HZ * time
    current = amplitude * np.cos(np.radians(shift_deg)) / resistance
    swings = {name: 0.3 for name in rugged.DEVICES}
    swings.update(peaks or {})
    columns = {
        "source": SOURCE * np.cos(phase),
        "output": amplitude * np.cos(phase),
        "iload": current * np.cos(phase + np.radians(shift_deg)),
        "vsense": 0.19 * (1 + drift * (time - 10e-9) * 1e9),
    }
    for name, swing in swings.items():
        columns[name] = 1.0 + swing * np.cos(phase)
    with open(Path(folder) / f"load_{load}.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_all(folder, peaks=None):
    for load in rugged.LOADS:
        write_load(folder, load, peaks=(peaks or {}).get(load))


def figures_of(folder, capsys):
    rugged.report(str(folder), post.emit)
    lines = capsys.readouterr().out.splitlines()
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    return values, lines


def test_power_into_a_matched_load(tmp_path):
    write_load(tmp_path, "matched", amplitude=1.0, resistance=50.0)
    figures = rugged.read_load(str(tmp_path / "load_matched.txt"))
    assert figures["pout"] == pytest.approx(10.0, abs=0.01)
    assert figures["pin"] == pytest.approx(0.0, abs=0.01)
    assert figures["peaks"]["vce_q1"] == pytest.approx(1.3, abs=1e-3)


def test_power_counts_only_the_real_part(tmp_path):
    write_load(tmp_path, "vswr2_90", amplitude=1.0, resistance=40.0, shift_deg=-36.87)
    figures = rugged.read_load(str(tmp_path / "load_vswr2_90.txt"))
    expected = 10 * np.log10(0.5 * np.cos(np.radians(36.87)) ** 2 / 40.0 / 1e-3)
    assert figures["pout"] == pytest.approx(expected, abs=0.01)


def test_swapped_current_fails(tmp_path):
    write_load(tmp_path, "matched", resistance=-50.0)
    with pytest.raises(ValueError, match="not a positive power"):
        rugged.read_load(str(tmp_path / "load_matched.txt"))


def test_every_load_and_device_printed(tmp_path, capsys):
    write_all(tmp_path, peaks={"vswr2_45": {"vce_q3": 0.8}})
    values, lines = figures_of(tmp_path, capsys)
    assert values["vce_max_v"] == pytest.approx(1.8, abs=1e-3)
    assert values["vce_q3_vswr2_45_v"] == pytest.approx(1.8, abs=1e-3)
    assert values["vce_q3_matched_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["pout_vswr2_270_dbm"] == pytest.approx(10.0, abs=0.01)
    assert values["settle_max_pct"] == pytest.approx(0.0, abs=1e-6)
    assert len([name for name in values if name.startswith("vce_") and name != "vce_max_v"]) == 36
    assert "highest peak: Q3 into vswr2_45" in lines


@pytest.mark.parametrize("first, second", [(("vswr2_0", "vce_q3"), ("vswr2_270", "vce_q2")), (("vswr2_270", "vce_q2"), ("vswr2_0", "vce_q3"))])
def test_worst_in_both_orders(tmp_path, capsys, first, second):
    write_all(tmp_path, peaks={first[0]: {first[1]: 0.9}, second[0]: {second[1]: 0.6}})
    values, lines = figures_of(tmp_path, capsys)
    assert values["vce_max_v"] == pytest.approx(1.9, abs=1e-3)
    assert f"highest peak: {rugged.DEVICES[first[1]]} into {first[0]}" in lines


@pytest.mark.parametrize("first, second", [("vce_d2", "vce_q1"), ("vce_q1", "vce_d2")])
def test_worst_device_within_a_load_in_both_orders(tmp_path, capsys, first, second):
    write_all(tmp_path, peaks={"matched": {first: 0.7, second: 0.5}})
    values, lines = figures_of(tmp_path, capsys)
    assert values["vce_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert f"highest peak: {rugged.DEVICES[first]} into matched" in lines


def test_unsettled_load_is_printed(tmp_path, capsys):
    write_all(tmp_path)
    write_load(tmp_path, "vswr2_315", drift=0.01)
    values, _ = figures_of(tmp_path, capsys)
    assert values["settle_max_pct"] == pytest.approx(5.0, rel=0.02)


def test_missing_load_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "load_vswr2_90.txt").unlink()
    with pytest.raises(ValueError, match="no load record"):
        figures_of(tmp_path, capsys)


@pytest.mark.parametrize("case, message", [("rugged_garbled.txt", "unreadable row"), ("rugged_no_current.txt", "no column iload")])
def test_garbled_record_fails(tmp_path, capsys, case, message):
    write_all(tmp_path)
    shutil.copy(CASES / case, tmp_path / "load_vswr2_0.txt")
    with pytest.raises(ValueError, match=message):
        figures_of(tmp_path, capsys)


def test_a_half_of_the_loads_is_judged_alone(tmp_path, capsys):
    for load in ("vswr2_90", "vswr2_270", "vswr2_315"):
        write_load(tmp_path, load)
    rugged.report(str(tmp_path), post.emit, ["vswr2_90", "vswr2_270", "vswr2_315"])
    out = capsys.readouterr().out
    assert "vce_max_v = " in out
    assert "matched" not in out


def test_an_unknown_load_fails(tmp_path):
    write_all(tmp_path)
    with pytest.raises(SystemExit, match="not among"):
        rugged.report(str(tmp_path), post.emit, ["vswr2_180"])


def test_a_missing_load_of_the_half_fails(tmp_path):
    write_load(tmp_path, "vswr2_90")
    with pytest.raises(ValueError, match="no load record .*load_vswr2_270"):
        rugged.report(str(tmp_path), post.emit, ["vswr2_90", "vswr2_270"])
