import os
import shutil

import pytest

from measure import netlist, post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SIDES = ("vb1_bias", "vb1_stack")


def case(name):
    return os.path.join(CASES, name)


def test_loop_copy_equals_pa_top_but_for_the_break():
    original = netlist.subckt(os.path.join(ROOT, "circuits", "pa_top.sp"), "pa_top")
    probed = netlist.subckt(os.path.join(ROOT, "benches", "loop.sp"), "pa_top_probed")
    assert netlist.break_differences(original, probed, "vb1", SIDES) == []


def test_a_faithful_copy_passes():
    original = netlist.subckt(case("top_original.sp"), "top")
    probed = netlist.subckt(case("top_probed_same.sp"), "top_probed")
    assert netlist.break_differences(original, probed, "vb1", SIDES) == []


def test_a_stale_copy_is_named():
    original = netlist.subckt(case("top_original.sp"), "top")
    probed = netlist.subckt(case("top_probed_stale.sp"), "top_probed")
    differences = netlist.break_differences(original, probed, "vb1", SIDES)
    assert "xcap is missing from the copy" in differences
    assert any(line.startswith("xstack reads") for line in differences)
    assert len(differences) == 2


def test_an_unbroken_copy_is_named():
    original = netlist.subckt(case("top_original.sp"), "top")
    probed = netlist.subckt(case("top_probed_unbroken.sp"), "top_probed")
    differences = netlist.break_differences(original, probed, "vb1", SIDES)
    assert "side vb1_stack of the break is not connected" in differences
    assert "net vb1 is still connected in the copy" in differences


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.subckt(case("top_original.sp"), "pa_top")


def run_log(folder, name, capsys):
    shutil.copy(case(name), os.path.join(folder, "run.log"))
    post.vb1_gap(str(folder))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_vb1_points_that_agree_pass(tmp_path, capsys):
    assert run_log(tmp_path, "loop_run.log", capsys)["vb1_gap_mv"] == pytest.approx(0.0005, abs=1e-6)


def test_vb1_points_apart_fail(tmp_path, capsys):
    with pytest.raises(SystemExit, match="more than 1.0 mV apart"):
        run_log(tmp_path, "loop_run_apart.log", capsys)


@pytest.mark.parametrize("name", ["loop_run_garbled.log", "loop_run_missing.log"])
def test_vb1_points_unread_fail(tmp_path, capsys, name):
    with pytest.raises((SystemExit, ValueError)):
        run_log(tmp_path, name, capsys)


def test_vb1_without_a_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no log"):
        post.vb1_gap(str(tmp_path))
