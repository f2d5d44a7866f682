"""The power sweeps record every npn13G2 of the macro: each instance of the circuits is named
above one column of benches/large_device_columns.inc, and the sweep writes every column."""
import glob
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def hbt_instances():
    """(instance of the cell in pa_top, device) for every npn13G2 of every cell."""
    cells = {}
    for path in glob.glob(os.path.join(ROOT, "circuits", "*.sp")):
        cell = None
        for line in open(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                cells.setdefault(cell, [])
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and "npn13G2" in words:
                cells[cell].append(words[0])
    top = {}
    for line in open(os.path.join(ROOT, "circuits", "pa_top.sp")):
        words = line.split(";")[0].split()
        if words and words[0].startswith("x"):
            top[words[-1]] = words[0]
    return {(top[cell], device) for cell, devices in cells.items() if cell != "pa_top" for device in devices}


def column_devices():
    """The columns of the include, each with the instances named on the line above it."""
    columns = {}
    named = None
    for line in open(os.path.join(ROOT, "benches", "large_device_columns.inc")):
        found = re.match(r"\* devices: (\S+) (.+)$", line)
        if found:
            named = (found.group(1), found.group(2).split())
            continue
        column = re.match(r"let (vce_\w+) =", line)
        if column:
            assert named, f"{column.group(1)} has no devices line above it"
            columns[column.group(1)] = named
            named = None
    return columns


def test_every_hbt_has_a_column():
    recorded = {(cell, device) for cell, devices in column_devices().values() for device in devices}
    missing = hbt_instances() - recorded
    assert not missing, f"npn13G2 devices with no Vce column in the sweeps: {sorted(missing)}"
    stale = recorded - hbt_instances()
    assert not stale, f"columns name devices that the circuits do not hold: {sorted(stale)}"


def test_the_sweep_writes_every_column():
    text = open(os.path.join(ROOT, "benches", "large_sweep.inc")).read()
    written = re.search(r"wrdata level_\S+ (.+)", text).group(1).split()
    assert set(column_devices()) <= set(written)
