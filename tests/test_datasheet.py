import os
import shutil

import numpy as np
import pytest
import skrf

from report import datasheet, runs
from model import chirp, linearity

CASES = os.path.join(os.path.dirname(__file__), "cases")
PICTURE = os.path.join(os.path.dirname(CASES), "..", "doc", "plots", "pa_stack_layout.png")


def copy_runs(tmp_path, model=False):
    shutil.copytree(os.path.join(CASES, "runs"), tmp_path / "runs")
    if model:
        shutil.copytree(os.path.join(CASES, "runs_model"), tmp_path / "runs", dirs_exist_ok=True)
    return tmp_path / "runs"


def generate(root, *extra, pa=None):
    out = root / "datasheet.md"
    made = root.parent / "made"
    datasheet.main(["--pa", *(pa or [str(root / "pa")]), "--stack", str(root / "pa_stack"), "--crossings", str(root / "crossings"),
                    "--configs", str(root / "signoff"), "--picture", PICTURE, "--out", str(out),
                    "--linearity", str(made / "linearity"), "--chirp", str(made / "chirp"), "--touchstone", str(made / "touchstone"), *extra])
    return out.read_text()


# NETLIST MARK

def test_marks_of_extracted_and_schematic_folders(tmp_path):
    for name, mark in (("extracted", "extracted"), ("schematic", "schematic")):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(os.path.join(CASES, "netlists", f"{name}.spice"), folder / "cells.spice")
        assert runs.netlist_mark(str(folder)) == mark


@pytest.mark.parametrize("name, message", [("neither", "says neither"), ("both", "both extracted and from the schematic")])
def test_garbled_cells_fail(tmp_path, name, message):
    shutil.copy(os.path.join(CASES, "netlists", f"{name}.spice"), tmp_path / "cells.spice")
    with pytest.raises(SystemExit, match=message):
        runs.netlist_mark(str(tmp_path))


def test_missing_cells_or_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="cells.spice is missing"):
        runs.netlist_mark(str(tmp_path))
    with pytest.raises(SystemExit, match="no run folder"):
        runs.netlist_mark(str(tmp_path / "none"))


# WORST

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    figures = [{"where": "tt", "value": 1.403}, {"where": "slow_hot", "value": 1.26}][::order]
    assert runs.worst(figures, {"name": "vce_high", "max": 1.6})["where"] == "tt"
    assert runs.worst(figures, {"name": "gain_high", "min": 1.0})["where"] == "slow_hot"
    assert runs.worst(figures, {"name": "window", "min": 1.3, "max": 1.6})["where"] == "slow_hot"


# WHOLE RUNS

def test_datasheet_of_whole_runs(tmp_path):
    root = copy_runs(tmp_path)
    text = generate(root)
    assert "partial" not in text
    assert f"| {root / 'signoff' / 'pa.toml'} | {root / 'pa'} | OPEN | {root / 'pa' / 'spec' / 'values.csv'} |" in text
    assert "| row | limit | unit | tt | slow_hot | tt sample 1 | tt sample 2 | worst | netlist |" in text
    assert "| gain_high | at least 9 | dB | 27.7 | 18.95 |  |  | 18.95 at slow_hot | extracted at tt; schematic at slow_hot |" in text
    assert "| vce_high | at most 1.6 | V | 1.403 | 1.26 |  |  | 1.403 at tt | extracted |" in text
    assert "| p1db_high_mismatch | at least 8 | dBm |  |  | 10.99 | 10.62 | 10.62 at tt sample 2 | extracted |" in text
    assert "| model_p1db | at most 1 | dB |  |  |  |  | not measured | |" in text
    assert "| function | burst gain, high mode | 17.64 | dB | slow_hot | extracted |" in text
    assert "Mismatch rows take 2 fixed seeds at tt." in text
    # the wake rows carry the bias reference that they hold with
    assert "| wake_high (a) | " in text
    assert text.count("(a) With iref from 100 uA with 1 Mohm and at most 0.2 pF at the pin") == 2

    # stack division and headroom from post.log
    assert "| tt | extracted | 10.75 | 10.67 | 0.341, 0.336, 0.339 | 0.7, -0.8, 0.1 | 1.2, -2.5 | 0.8 | 3.7 | 1.403, 1.384, 1.402 |" in text
    assert "| slow_hot | extracted | 0.98, 0.97, 0.9 | 0.66, 0.67, 0.5 | 0.93, 0.55, 0.95 | 0.96, 0.44, 1.08 | 0.91, 0.86, 0.89, 0.6, 0.73 |" in text

    # crossings, drawn core and area
    assert "| gain_high | at least 9 | dB | 28.13 | 33.91 | 28.13 at fast_hot_low | extracted |" in text
    assert "| passives_slow | ff | wcs | bcs | 3.6 V | -40 C |" in text
    assert "| stack_balance | at most 15 | % | 2.034 | 2.034 at tt | extracted |" in text
    assert "The drawn pa_stack core is 7,249 um2" in text
    assert "pa_stack_layout.png)" in text

    # no model figure, summaries not made, one Touchstone file
    assert "The model bench gave no figure in these runs (model_p1db not measured), so this section has none." in text
    assert "No figure comes\nfrom the model yet." in text
    assert f"`make linearity` has not been run, so {tmp_path / 'made' / 'linearity' / 'summary.csv'} is missing." in text
    made = tmp_path / "made" / "touchstone"
    assert f"| high | {made / 'rhostack_radar_pa_high_tt.s2p'} | {root / 'pa' / 'spec' / 'sp_high' / 'tt'} | extracted | 3 | 1 | 60 |" in text
    assert f"| low | not written, {root / 'signoff' / 'pa.toml'} has no bench sp_low | | | | | |" in text


# MODEL

def test_model_section_and_touchstone(tmp_path):
    root = copy_runs(tmp_path, model=True)
    text = generate(root)
    assert "| figure | unit | tt | slow_hot | from |" in text
    assert "| P1dB of the model against the transistors | dB | 0.9202 | 0.006114 | model |" in text
    assert "| output P1dB | dBm | 13.86 | 11.92 | model |" in text
    assert "| output P1dB of the model bench's whole-amplifier levels | dBm | 12.94 | 11.91 | extracted at tt; schematic at slow_hot |" in text
    assert "| AM-PM at P1dB | deg | 2.18 | 1.396 | model |" in text
    assert "| gain drift with temperature | dB per 10 C | -0.1 | -0.2 | model |" in text
    assert "| RF wake time, enable edge to 5 % of the settled amplitude | ns | 37.5 | 37.5 | model |" in text
    assert "| output noise density at 24.125 GHz, estimate | dBm/Hz | -147 | -147 | model |" in text
    assert "| noise figure at 24.125 GHz, estimate | dB | 5 | 5 | model |" in text
    assert "ngspice has no periodic noise analysis" in text
    assert f"The records are those of {root / 'pa'}, one folder a corner under spec/model/." in text
    assert "simulation, except those of the sections Model and Linearity and chirp bursts" in text

    # S21 of the records, 10 + 3j in high mode and -5 + 3j in low mode
    for mode, s21 in (("high", 10 + 3j), ("low", -5 + 3j)):
        network = skrf.Network(str(tmp_path / "made" / "touchstone" / f"rhostack_radar_pa_{mode}_tt.s2p"))
        assert network.f == pytest.approx([1e9, 24.125e9, 60e9])
        assert network.s[:, 1, 0] == pytest.approx(np.full(3, s21))
        assert network.s[:, 0, 1] == pytest.approx(np.full(3, 1e-4))
    assert "| low | " + str(tmp_path / "made" / "touchstone" / "rhostack_radar_pa_low_tt.s2p") in text


def test_model_records_unlike_the_judged_figure_fail(tmp_path):
    root = copy_runs(tmp_path, model=True)
    for name, old, new in (("values.csv", "model_p1db,tt,0.920191", "model_p1db,tt,0.5"),
                           ("table.md", "| 0.920191 | dB | tt | 0.0061137 | 0.920191 |", "| 0.5 | dB | tt | 0.0061137 | 0.5 |")):
        path = root / "pa" / "spec" / name
        path.write_text(path.read_text().replace(old, new))
    with pytest.raises(SystemExit, match="the records give p1db_error_db = 0.920191, values.csv 0.5"):
        generate(root)


def test_missing_model_record_fails_the_datasheet(tmp_path):
    root = copy_runs(tmp_path, model=True)
    os.remove(root / "pa" / "spec" / "model" / "slow_hot" / "model" / "noise.csv")
    with pytest.raises(SystemExit, match="noise.csv: record missing"):
        generate(root)


def test_missing_sp_record_fails(tmp_path):
    root = copy_runs(tmp_path, model=True)
    os.remove(root / "pa" / "spec" / "sp_low" / "tt" / "sp.txt")
    with pytest.raises(SystemExit, match="sp_low/tt/sp.txt is missing"):
        generate(root)


def test_summaries_of_the_make_targets(tmp_path):
    root = copy_runs(tmp_path, model=True)
    made = tmp_path / "made"
    linearity.main([str(root / "pa"), str(made / "linearity"), "--corners", "tt", "slow_hot", "--plot", str(made / "linearity.png")])
    with pytest.raises(SystemExit):
        chirp.main([str(root / "pa"), str(made / "chirp"), "--corners", "tt", "fast_cold", "--plots", str(made)])
    text = generate(root)
    assert f"`make linearity` wrote {made / 'linearity' / 'summary.csv'} from {root / 'pa'}." in text
    assert "| tt | 13.86 | 12.94 | 2.18 | 16 |  |  |" in text
    assert f"`make chirp` failed on {root / 'pa'}: {root / 'pa' / 'spec' / 'model' / 'fast_cold' / 'model'}: no model records for fast_cold" in text
    assert "That run is not" not in text

    chirp.main([str(root / "pa"), str(made / "chirp"), "--corners", "tt", "slow_hot", "--plots", str(made)])
    text = generate(root)
    assert "| tt | 36.5 | 3.511 | 4.012 | 3.012 | 1 |" in text


def test_summary_of_another_run_says_so(tmp_path):
    root = copy_runs(tmp_path, model=True)
    linearity.main([os.path.join(CASES, "runs_model", "pa"), str(tmp_path / "made" / "linearity"), "--corners", "tt",
                    "--plot", str(tmp_path / "made" / "linearity.png")])
    assert "That run is not the signoff/pa.toml run of this datasheet." in generate(root)


@pytest.mark.parametrize("text, message", [
    ("corner,p1db\ntt,1\n", "the header lacks one of"),
    (",".join(linearity.SUMMARY) + "\ntt,13.8,twelve,2,16,,run,\n", "'twelve' is not a number"),
    (",".join(linearity.SUMMARY) + "\n", "no corners"),
])
def test_garbled_summary_fails(tmp_path, text, message):
    root = copy_runs(tmp_path)
    (tmp_path / "made" / "linearity").mkdir(parents=True)
    (tmp_path / "made" / "linearity" / "summary.csv").write_text(text)
    with pytest.raises(SystemExit, match=message):
        generate(root)


def test_run_without_report_is_not_whole(tmp_path):
    root = copy_runs(tmp_path)
    os.remove(root / "pa" / "report.json")
    with pytest.raises(SystemExit, match="not a whole signoff run"):
        generate(root)


def test_missing_corner_fails_a_whole_run(tmp_path):
    root = copy_runs(tmp_path)
    path = root / "crossings" / "spec"
    (path / "values.csv").write_text("row,where,value,unit,netlist\ngain_high,fast_hot_low,28.13,dB,schematic\n")
    (path / "table.md").write_text((path / "table.md").read_text().replace("| 28.13 | 33.91 |", "| 28.13 | 28.13 |"))
    with pytest.raises(SystemExit, match="no figure at passives_slow"):
        generate(root)


def test_swapped_folders_fail(tmp_path):
    root = copy_runs(tmp_path)
    with pytest.raises(SystemExit, match="is not a run of"):
        generate(root, pa=[str(root / "crossings")])


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("path, message", [
    ("pa/spec/sp_high/tt/cells.spice", "cells.spice is missing"),
    ("pa/spec/large_high/tt_sample_2/cells.spice", "cells.spice is missing"),
    ("crossings/spec/sp_high/passives_slow/cells.spice", "cells.spice is missing"),
    ("pa_stack/spec/stack/tt/cells.spice", "cells.spice is missing"),
    ("crossings/spec/values.csv", "values.csv is missing"),
])
def test_missing_file_fails(tmp_path, path, message):
    root = copy_runs(tmp_path)
    os.remove(root / path)
    with pytest.raises(SystemExit, match=message):
        generate(root)


def test_missing_run_folder_fails(tmp_path):
    root = copy_runs(tmp_path)
    shutil.rmtree(root / "pa" / "spec" / "off")
    with pytest.raises(SystemExit, match="no run folder"):
        generate(root)


def test_garbled_cells_fails_the_datasheet(tmp_path):
    root = copy_runs(tmp_path)
    shutil.copy(os.path.join(CASES, "netlists", "neither.spice"), root / "pa" / "spec" / "wake_low" / "slow_hot" / "cells.spice")
    with pytest.raises(SystemExit, match="says neither"):
        generate(root)


@pytest.mark.parametrize("name, target, message", [
    ("values_garbled.csv", "values.csv", "'eighteen' is not a number"),
    ("values_short.csv", "values.csv", "4 fields, not 5"),
    ("table_wrong_worst.md", "table.md", "worst of gain_high is 27.7"),
])
def test_garbled_or_inconsistent_tables_fail(tmp_path, name, target, message):
    root = copy_runs(tmp_path)
    shutil.copy(os.path.join(CASES, name), root / "pa" / "spec" / target)
    with pytest.raises(SystemExit, match=message):
        generate(root)


def test_missing_area_fails(tmp_path):
    root = copy_runs(tmp_path)
    (root / "pa_stack" / "report.json").write_text('{"verdict": "PASS", "not_run": [], "figures": {}}\n')
    with pytest.raises(SystemExit, match="no figure pa_stack.area_um2"):
        generate(root)


# POST LOG

@pytest.mark.parametrize("name, message", [
    ("post_garbled.log", "not a figure: p1db_dbm = 10.75 dBm"),
    ("post_half_division.log", "but not vce_q3_fund_dev_pct"),
    ("post_stale.log", "p1db_dbm = 11.75, values.csv gives 10.75"),
    ("post_before_division.log", "predates them"),
])
def test_garbled_or_old_post_log_fails(tmp_path, name, message):
    root = copy_runs(tmp_path)
    shutil.copy(os.path.join(CASES, name), root / "pa" / "spec" / "large_high" / "tt" / "post.log")
    with pytest.raises(SystemExit, match=message):
        generate(root)


def test_missing_post_log_fails(tmp_path):
    root = copy_runs(tmp_path)
    os.remove(root / "pa" / "spec" / "large_high" / "slow_hot" / "post.log")
    with pytest.raises(SystemExit, match="post.log is missing"):
        generate(root)


# PARTIAL RUNS

def test_partial_runs_say_so(tmp_path):
    root = copy_runs(tmp_path)
    shutil.copy(os.path.join(CASES, "post_before_division.log"), root / "pa" / "spec" / "large_high" / "tt" / "post.log")
    os.remove(root / "pa" / "report.json")
    text = generate(root, "--partial")
    assert "This datasheet is partial." in text
    assert f"| {root / 'pa'} | no report.json |" in text
    assert "| tt | extracted | 10.75 | 10.67 | not printed | not printed | not printed | not printed | not printed | 1.403, 1.384, 1.402 |" in text
    assert "their cells read not printed" in text


def test_several_folders_need_partial(tmp_path):
    root = copy_runs(tmp_path)
    with pytest.raises(SystemExit, match="several need --partial"):
        generate(root, pa=[str(root / "pa"), str(root / "pa")])
    with pytest.raises(SystemExit, match="in both"):
        generate(root, "--partial", pa=[str(root / "pa"), str(root / "pa")])


def test_origin_of_the_runs_is_named(tmp_path):
    root = copy_runs(tmp_path)
    assert "The run folders hold the clean-clone .ci/run of commit 0123abc." in generate(root, "--origin", "clean-clone .ci/run of commit 0123abc")
    assert "The run folders hold" not in generate(root)
