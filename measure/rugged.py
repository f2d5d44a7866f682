import os

import numpy as np

from measure import rf, settle

LOADS = ("matched", "vswr2_0", "vswr2_45", "vswr2_90", "vswr2_270", "vswr2_315")
DEVICES = {
    "vce_q1": "Q1",
    "vce_q2": "Q2",
    "vce_q3": "Q3",
    "vce_f2": "Q2 follower",
    "vce_d1": "Qd1",
    "vce_d2": "Qd2",
}


def read_load(path, cycles=24, settle_span=5e-9):
    """One load's record: power into the load, each device's highest Vce over the last `cycles`
    carrier cycles, and how far the stack current moved in the `settle_span` before them."""
    if not os.path.isfile(path):
        raise ValueError(f"no load record {path}")
    columns = rf.load_columns(path, ["time", "source", "output", "iload", "vsense"] + list(DEVICES))
    time = columns["time"]
    start, stop, sense, moved = settle.level_sense(time, columns["vsense"], cycles, settle_span)
    power = rf.average(time, columns["output"] * columns["iload"], start, stop)
    if not power > 0:
        raise ValueError(f"{path}: {power:.3g} W into the load, not a positive power")
    inside = (time >= start) & (time <= stop)
    return {
        "pin": rf.available_dbm(abs(rf.phasor(time, columns["source"], start, stop))),
        "pout": float(10.0 * np.log10(power / 1e-3)),
        "sense": sense,
        "settle": moved,
        "peaks": {name: float(columns[name][inside].max()) for name in DEVICES},
    }


def read_loads(folder, names=LOADS):
    unknown = [name for name in names if name not in LOADS]
    if unknown or not names:
        raise SystemExit(f"loads {', '.join(unknown) or '(none)'}: not among {', '.join(LOADS)}")
    return {load: read_load(os.path.join(folder, f"load_{load}.txt")) for load in names}


def worst(loads):
    """Highest peak over every load and device, with the load and the device that set it."""
    value, load, device = max(
        (figures["peaks"][name], load, name) for load, figures in loads.items() for name in DEVICES)
    return value, load, device


def report(folder, emit, names=LOADS):
    loads = read_loads(folder, names)
    for load, figures in loads.items():
        print(f"load {load}: {figures['pin']:.2f} dBm available, stack current moved {figures['settle']:.3f} % in the last 5 ns")
        emit(f"pout_{load}_dbm", figures["pout"])
        for name in DEVICES:
            emit(f"{name}_{load}_v", figures["peaks"][name])
    value, load, device = worst(loads)
    print(f"highest peak: {DEVICES[device]} into {load}")
    emit("vce_max_v", value)
    emit("settle_max_pct", max(figures["settle"] for figures in loads.values()))
