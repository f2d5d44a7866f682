import os
import sys

import numpy as np
import pytest

from measure import rf
from model import bench, records

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


# RECORD READERS

def test_stack_record_turns_output_to_base_phase():
    amplitude, output = records.read_stack(case("model_stack.csv"))
    assert amplitude == pytest.approx([0.01, 0.02, 0.04, 0.08, 0.16, 0.32])
    # base at +90 degrees and output at -90 degrees: the output lags the base by half a turn
    assert output[0] == pytest.approx(-0.2 + 0j)
    assert output[1] == pytest.approx(0.4 + 0j)
    # base at +90 degrees, output at -0.1 + 2.5j: turned back by 90 degrees
    assert output[4] == pytest.approx(2.5 + 0.1j)


def test_driver_record():
    source, base = records.read_driver(case("model_driver.csv"))
    assert source[0] == pytest.approx(0.02)
    assert base[0] == pytest.approx(0.016 + 0.004j)
    assert len(source) == 6


def test_whole_record():
    data = records.read_whole(case("model_whole.csv"))
    assert data["gain_db"][2] == pytest.approx(29.5)
    assert data["pin_dbm"][0] == pytest.approx(-30.0)


def test_small_record_kinds():
    data = records.read_small(case("model_small.csv"))
    assert data["kind"].count("temperature") == 3
    assert data["temp_c"][2] == pytest.approx(7.0)
    assert data["stack_ma"][5] == pytest.approx(13.4)


@pytest.mark.parametrize("reader, name", [
    (records.read_stack, "model_stack_short.csv"),
    (records.read_stack, "model_stack_garbled.csv"),
    (records.read_stack, "model_stack_cut.csv"),
    (records.read_stack, "no_such_record.csv"),
    (records.read_driver, "model_driver_no_base.csv"),
    (records.read_whole, "model_whole_inconsistent.csv"),
    (records.read_small, "model_small_no_current.csv"),
    (records.read_small, "model_small_unknown_kind.csv"),
])
def test_bad_record_fails(reader, name):
    with pytest.raises(ValueError):
        reader(case(name))


def test_written_record_reads_back(tmp_path):
    path = str(tmp_path / "noise.csv")
    records.write(path, records.NOISE, [(24.0e9, 3.4e-8, 2.1e-9), (24.125e9, 3.3e-8, 2.2e-9)])
    data = records.read_noise(path)
    assert data["output_v_per_rthz"] == pytest.approx([3.4e-8, 3.3e-8])
    with pytest.raises(ValueError):
        records.write(path, records.NOISE, [(24.0e9, 3.4e-8)])


# LEVEL FILES

def write_level(path, source_deg, base, drift=0.0):
    time = np.arange(0, 6.5e-9, 1e-12) + 6e-9
    phase = 2 * np.pi * rf.CARRIER_HZ * time
    columns = {
        "source": 0.5 * np.cos(phase + np.radians(source_deg)),
        "base": abs(base) * np.cos(phase + np.radians(source_deg) + np.angle(base)),
        "vsense": 0.135 * (1 + drift * (time - 6e-9) * 1e9),
        "loop": 1.8 + 0.001 * np.cos(2 * phase),
    }
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


@pytest.mark.parametrize("source_deg", [0.0, 70.0])
def test_level_base_against_source(tmp_path, source_deg):
    path = str(tmp_path / "level_0.txt")
    base = 0.08 * np.exp(1j * np.radians(-35.0))
    write_level(path, source_deg, base, drift=0.001)
    level = records.read_level(path)
    assert level["source_v"] == pytest.approx(0.5, rel=1e-4)
    assert level["base"] == pytest.approx(base, rel=1e-3)
    # 0.1 % per ns over the 5 ns between the two windows
    assert level["settle_pct"] == pytest.approx(0.5, rel=0.02)
    assert level["length_s"] == pytest.approx(12.5e-9, rel=1e-3)
    assert level["loop_v"] == pytest.approx(1.8, abs=1e-5)


def test_level_without_base_fails(tmp_path):
    path = tmp_path / "level_0.txt"
    write_level(str(path), 0.0, 0.1)
    text = path.read_text().replace(" base ", " bias ", 1)
    path.write_text(text)
    with pytest.raises(ValueError):
        records.read_level(str(path))


# LEVEL CHOICE

def synthetic_compression(level_db):
    """Compression that starts at 4 dB and grows as 0.02 dB times the square of the dB above it."""
    return 0.02 * max(0.0, level_db - 4.0) ** 2


def prescan(start_db, curve, stop_db):
    levels, comp = [start_db], [curve(start_db)]
    while True:
        step = bench.prescan_step(comp[-1], stop_db)
        if step is None:
            return levels, comp
        levels.append(levels[-1] + step)
        comp.append(curve(levels[-1]))


def test_prescan_on_synthetic_curve():
    levels, comp = prescan(0.0, synthetic_compression, stop_db=2.0)
    # 0.32 dB at 8, 1.28 dB at 12 (halved step), 2.0 dB at 14
    assert levels == [0.0, 4.0, 8.0, 12.0, 14.0]
    assert comp[-1] == pytest.approx(2.0)
    assert bench.fill_levels(levels, comp, room=8 - len(levels)) == [10.0, 13.0]
    assert bench.fill_levels(levels, comp, room=1) == [10.0]
    # to 4 dB: 2.88 dB at 16, 3.92 dB at 18, 5.12 dB at 20
    levels, comp = prescan(0.0, synthetic_compression, stop_db=bench.STACK_STOP_DB)
    assert levels == [0.0, 4.0, 8.0, 12.0, 14.0, 16.0, 18.0, 20.0]


def test_fill_levels_follow_the_rise_not_the_order():
    levels = [0.0, 4.0, 8.0, 12.0]
    assert bench.fill_levels(levels, [0.0, 1.5, 1.7, 1.8], room=1) == [2.0]
    assert bench.fill_levels(levels, [0.0, 0.1, 0.3, 1.8], room=1) == [10.0]
    # flat curves get no levels
    assert bench.fill_levels(levels, [0.0, 0.01, 0.02, 0.03], room=2) == []


def test_prescan_step():
    assert bench.prescan_step(0.0) == 4.0
    assert bench.prescan_step(1.2) == 2.0
    assert bench.prescan_step(3.9) == 2.0
    assert bench.prescan_step(4.0) is None
    assert bench.prescan_step(2.0, stop_db=2.0) is None


def driver_run(start_dbm, gain_db, target_v, expansion_db_per_db=0.0):
    """Levels that next_driver_level picks for a driver of `gain_db` from the available power to
    the base amplitude, whose gain rises by `expansion_db_per_db` for each dB of input."""
    def base(pin):
        return 10 ** ((pin + gain_db + expansion_db_per_db * (pin - start_dbm) - 10) / 20)
    pins = [start_dbm]
    while True:
        pin = bench.next_driver_level(pins, [base(p) for p in pins], target_v)
        if pin is None:
            return pins, base(pins[-1])
        pins.append(pin)


def test_driver_levels_on_a_linear_driver():
    # 0.1 V is reached at -10 dBm in; the levels close in on 0.3 dB past it
    pins, top = driver_run(-35.0, 0.0, 0.1)
    assert pins == pytest.approx([-35.0, -19.7, -15.7, -12.7, -11.2, -9.7])
    assert top == pytest.approx(0.1 * 10 ** (0.3 / 20))


def test_driver_levels_on_an_expanding_driver():
    # the gain rises 0.1 dB a dB, so each prediction lands a little past the one before
    pins, top = driver_run(-35.0, 0.0, 0.1, expansion_db_per_db=0.1)
    assert top >= 0.1
    assert len(pins) <= bench.DRIVER_LEVELS
    assert all(b - a >= 0.5 for a, b in zip(pins, pins[1:]))
    assert pins[1] - pins[0] >= 2.0


def test_driver_level_stops_at_target():
    assert bench.next_driver_level([-30.0, -20.0], [0.01, 0.1], 0.1) is None


def limited_levels(monkeypatch, knee_dbm=-25.0, gain_db=30.0):
    """A Levels whose driver chain is linear up to a hard limit at `knee_dbm` in, with the
    runs replaced by that law, so the sweep's and the fill's choices can be read."""
    def base(pin):
        return 10 ** ((min(pin, knee_dbm) + gain_db - 10) / 20)

    def level(runner, done, group, n, pin):
        record = {"base": complex(base(pin)), "source_v": 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10)),
                  "length_s": 8e-9, "settle_pct": 0.0, "loop_v": 0.0}
        done.append((pin, record))
        return record, None

    monkeypatch.setattr(bench, "amplifier_level", level)
    levels = bench.Levels(None, {"driver": np.array([1.0])}, 1e3, 1e-15)
    levels.stack = [(1.0, {"base": complex(base(knee_dbm) * 4)})]
    levels.driver_start = lambda: -45.0
    return levels


def test_driver_sweep_ends_on_cover_under_a_limit(monkeypatch):
    levels = limited_levels(monkeypatch)
    # the cascade's reach past P1dB stands in as the driver's top less the knee
    levels.driver_sweep(lambda: max(pin for pin, _ in levels.driver) - (-25.0))
    pins = sorted(pin for pin, _ in levels.driver)
    assert len(pins) == records.DRIVER_LEAST_ROWS
    assert pins[-1] + 25.0 >= bench.COVER_DB


def test_driver_fill_lands_in_the_knee(monkeypatch):
    levels = limited_levels(monkeypatch)
    for pin in (-45.0, -31.0, -27.0, -23.0, -21.0, -19.0):
        bench.amplifier_level(None, levels.driver, "driver", 0, pin)
    levels.driver_fill()
    added = sorted(pin for pin, _ in levels.driver)
    assert len(added) == 7
    assert -25.0 in added


def test_carry_from_level_below():
    done = [(-20.0, {"length_s": 24e-9, "settle_pct": 0.2, "loop_v": 1.78}),
            (-30.0, {"length_s": 12e-9, "settle_pct": 0.01, "loop_v": 1.83}),
            (-10.0, {"length_s": 48e-9, "settle_pct": 0.4, "loop_v": 1.70})]
    assert bench.carry_from(done, -15.0) == (24e-9, 0.2, 1.78)
    assert bench.carry_from(done, -25.0) == (12e-9, 0.01, 1.83)
    assert bench.carry_from(done, -40.0) == (bench.FIRST_LENGTH_S, 0.0, 0.0)


def test_parallel_form():
    ohm, farad = bench.parallel_form(complex(1 / 880.0, 2 * np.pi * rf.CARRIER_HZ * 50e-15))
    assert ohm == pytest.approx(880.0)
    assert farad == pytest.approx(50e-15)
    with pytest.raises(SystemExit):
        bench.parallel_form(complex(-1e-3, 1e-3))


# RUNS

def runner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return bench.Runner(str(tmp_path), str(header), str(netlist))


DIVIDER = ["v1 a 0 dc {vdd}", "r1 a b 1k", "r2 b 0 3k", ".control", "set wr_vecnames", "op"]


def test_runner_reads_a_good_run(tmp_path):
    folder = runner(tmp_path).run("check", "divider", "divider", DIVIDER + ["wrdata out.txt v(b)", ".endc"], ["out.txt"])
    assert rf.load_columns(os.path.join(folder, "out.txt"), ["v(b)"])["v(b)"][0] == pytest.approx(0.75)


@pytest.mark.parametrize("lines, outputs", [
    (DIVIDER + ["wrdata out.txt v(b)", ".endc"], ["out.txt", "missing.txt"]),
    (DIVIDER + ["let x = v(nowhere)", "wrdata out.txt v(b)", ".endc"], ["out.txt"]),
])
def test_runner_fails_a_bad_run(tmp_path, lines, outputs):
    with pytest.raises(SystemExit):
        runner(tmp_path).run("check", "divider", "divider", lines, outputs)


def test_extra_figures_printed(tmp_path, monkeypatch, capsys):
    module = type(sys)("model.figures")
    module.extra = lambda folder: {"wake_model_ns": 41.5, "drift_db": -0.8}
    monkeypatch.setitem(sys.modules, "model.figures", module)
    bench.extra_figures(str(tmp_path))
    assert capsys.readouterr().out.splitlines() == ["wake_model_ns = 41.5", "drift_db = -0.8"]


def test_extra_figures_absent(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "model.figures", None)
    bench.extra_figures(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_analysed_at(tmp_path):
    log = tmp_path / "amplifier.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "Doing analysis at TEMP = 7.000000 and TNOM = 27.000000\n")
    bench.analysed_at(str(log), [27.0, 7.0])
    with pytest.raises(SystemExit):
        bench.analysed_at(str(log), [27.0, 47.0])
