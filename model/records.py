import csv
import os

import numpy as np

from measure import rf, settle

STACK = ("source_v", "base_re", "base_im", "out_re", "out_im", "isup_a", "settle_pct")
DRIVER = ("pin_dbm", "source_v", "base_re", "base_im", "settle_pct")
WHOLE = ("pin_dbm", "pout_dbm", "gain_db", "phase_deg", "isup_a", "settle_pct")
SMALL = ("kind", "frequency_hz", "temp_c", "iref_scale", "driver_re", "driver_im",
         "stack_re", "stack_im", "driver_ma", "stack_ma")
NOISE = ("frequency_hz", "output_v_per_rthz", "input_v_per_rthz")
WAKE = ("time_s", "en_v", "driver_ma", "stack_ma")
SMALL_KINDS = ("frequency", "temperature", "current")


# CSV

def write(path, columns, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise ValueError(f"{path}: row of {len(row)} values for {len(columns)} columns")
            out.writerow([value if isinstance(value, str) else f"{float(value):.10g}" for value in row])


def read(path, columns, least_rows=1, text=()):
    """Named columns of a record, numbers as arrays and the `text` columns as lists of words."""
    if not os.path.isfile(path):
        raise ValueError(f"no record {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if not rows:
        raise ValueError(f"{path}: empty record")
    header, body = rows[0], rows[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(body) < least_rows:
        raise ValueError(f"{path}: {len(body)} rows, fewer than {least_rows}")
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} fields for {len(header)} columns")
    result = {}
    for name in columns:
        index = header.index(name)
        values = [row[index].strip() for row in body]
        if name in text:
            result[name] = values
            continue
        try:
            data = np.array(values, dtype=float)
        except ValueError:
            raise ValueError(f"{path}: column {name} holds a value that is not a number") from None
        if not np.all(np.isfinite(data)):
            raise ValueError(f"{path}: column {name} holds a non-finite value")
        result[name] = data
    return result


# BLOCK RECORDS

def rising(values, path, name):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{path}: {name} does not rise from row to row")


def read_stack(path, least_rows=6):
    """Base amplitude and the output phasor against the base's phase, for model.forms.Curve."""
    data = read(path, STACK, least_rows)
    base = data["base_re"] + 1j * data["base_im"]
    output = data["out_re"] + 1j * data["out_im"]
    amplitude = np.abs(base)
    rising(amplitude, path, "the base amplitude")
    if np.any(np.abs(output) <= 0):
        raise ValueError(f"{path}: an output amplitude is zero")
    return amplitude, output * np.conj(base) / amplitude


# the fewest levels a driver record holds
DRIVER_LEAST_ROWS = 6


def read_driver(path, least_rows=DRIVER_LEAST_ROWS):
    """Source open-circuit amplitude and the base phasor against the source's phase."""
    data = read(path, DRIVER, least_rows)
    rising(data["source_v"], path, "the source amplitude")
    if np.any(data["source_v"] <= 0):
        raise ValueError(f"{path}: a source amplitude is not positive")
    return data["source_v"], data["base_re"] + 1j * data["base_im"]


def read_whole(path, least_rows=4):
    data = read(path, WHOLE, least_rows)
    rising(data["pin_dbm"], path, "the input level")
    if np.any(np.abs(data["pout_dbm"] - data["pin_dbm"] - data["gain_db"]) > 1e-6):
        raise ValueError(f"{path}: gain_db is not pout_dbm less pin_dbm")
    return data


def read_small(path):
    data = read(path, SMALL, least_rows=1, text=("kind",))
    unknown = sorted(set(data["kind"]) - set(SMALL_KINDS))
    if unknown:
        raise ValueError(f"{path}: unknown kind {', '.join(unknown)}")
    for kind in SMALL_KINDS:
        if kind not in data["kind"]:
            raise ValueError(f"{path}: no row of kind {kind}")
    return data


def read_noise(path):
    data = read(path, NOISE, least_rows=1)
    if np.any(data["output_v_per_rthz"] <= 0) or np.any(data["input_v_per_rthz"] <= 0):
        raise ValueError(f"{path}: a noise density is not positive")
    return data


def read_wake(path):
    data = read(path, WAKE, least_rows=10)
    rising(data["time_s"], path, "time")
    return data


# LEVEL FILES

def read_level(path, cycles=24, settle_span=5e-9):
    """Phasors of a level file over its last `cycles` carrier cycles, each against the source's
    phase, with the supply current, the loop node and the settling of the stack current over the
    last 5 ns."""
    if not os.path.isfile(path):
        raise ValueError(f"no level record {path}")
    with open(path) as handle:
        header = handle.readline().split()
    names = [name for name in ("source", "output", "base", "isup", "vsense", "loop") if name in header]
    for name in ("source", "base", "vsense", "loop"):
        if name not in names:
            raise ValueError(f"{path}: no column {name}")
    columns = rf.load_columns(path, ["time"] + names)
    time = columns["time"]
    start, stop, _, moved = settle.level_sense(time, columns["vsense"], cycles, settle_span)
    source = complex(rf.phasor(time, columns["source"], start, stop))
    if abs(source) <= 0:
        raise ValueError(f"{path}: the source does not swing")
    turn = abs(source) / source
    level = {
        "source_v": abs(source),
        "base": complex(rf.phasor(time, columns["base"], start, stop)) * turn,
        "settle_pct": moved,
        "length_s": float(time[-1]),
        "loop_v": rf.average(time, columns["loop"], start, stop),
    }
    if "output" in columns:
        level["output"] = complex(rf.phasor(time, columns["output"], start, stop)) * turn
    if "isup" in columns:
        level["isup_a"] = rf.average(time, columns["isup"], start, stop)
    return level
