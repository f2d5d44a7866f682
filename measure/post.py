import glob
import os
import re
import sys

import numpy as np

from measure import compression, conduction, detector, rf, ringdown, rugged, settle, stability


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return folder


def emit(name, value):
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# LARGE SIGNAL

def level_files(folder):
    files = glob.glob(os.path.join(folder, "level_*.txt"))
    if not files:
        raise SystemExit(f"no level_*.txt in {folder}")
    return sorted(files, key=lambda path: int(re.search(r"level_(\d+)\.txt$", path).group(1)))


def read_level(path, cycles=24, settle_span=5e-9):
    with open(path) as handle:
        header = handle.readline().split()
    devices = [name for name in header if name.startswith("vce_")]
    if not {"vce_q1", "vce_q2", "vce_q3"} <= set(devices):
        raise SystemExit(f"{path}: stack devices missing from {header}")
    columns = rf.load_columns(path, ["time", "source", "output", "isup", "vsup", "vsense", "vdet"] + devices)
    time = columns["time"]
    start, stop, sense, moved = settle.level_sense(time, columns["vsense"], cycles, settle_span)
    source = rf.phasor(time, columns["source"], start, stop)
    output = rf.phasor(time, columns["output"], start, stop)
    inside = (time >= start) & (time <= stop)
    return {
        "pin": rf.available_dbm(abs(source)),
        "pout": rf.dbm(abs(output)),
        "phase": float(np.degrees(np.angle(output / source))),
        "supply": rf.average(time, columns["vsup"] * columns["isup"], start, stop),
        "sense": sense,
        "settle": moved,
        "vdet": rf.average(time, columns["vdet"], start, stop),
        "peaks": {name: float(columns[name][inside].max()) for name in devices},
        "mins": {name: float(columns[name][inside].min()) for name in devices},
        "dc": {name: rf.average(time, columns[name], start, stop) for name in devices},
        "fund": {name: complex(rf.phasor(time, columns[name], start, stop)) for name in devices},
    }


def read_levels(folder):
    """Every level of a sweep, in order of available input power."""
    return sorted((read_level(path) for path in level_files(folder)), key=lambda level: level["pin"])


def flat_start(levels, limit_db=0.05):
    """P1dB is read against the first level's gain, so the first two levels must agree."""
    if len(levels) < 2:
        raise SystemExit(f"{len(levels)} level in the sweep, not enough to judge its start")
    gains = [level["pout"] - level["pin"] for level in levels[:2]]
    if abs(gains[1] - gains[0]) > limit_db:
        raise SystemExit(
            f"gain moves {gains[1] - gains[0]:+.3f} dB from {levels[0]['pin']:.2f} to {levels[1]['pin']:.2f} dBm, "
            f"more than {limit_db} dB, so the sweep does not start where the gain is flat; start it lower")


def large(folder, rise, settle_limit_pct=0.5):
    """Figures of a power sweep. A level still moving is named, and settle_max_pct carries it to its row."""
    levels = read_levels(folder)
    flat_start(levels)
    for level in levels:
        print(f"level at {level['pin']:.2f} dBm: stack current moved {level['settle']:.3f} % in the last 5 ns")
    unsettled = [level["pin"] for level in levels if level["settle"] >= settle_limit_pct]
    if unsettled:
        print(f"not settled to {settle_limit_pct} %: levels at {', '.join(f'{pin:.2f}' for pin in unsettled)} dBm")
    names = sorted(levels[0]["peaks"])
    pin, gain = compression.gain_curve([l["pin"] for l in levels], [l["pout"] for l in levels])
    pout = pin + gain
    p1db_in = compression.p1db_input(pin, gain)
    peaks = np.array([[l["peaks"][name] for name in names] for l in levels])
    at = lambda values: float(compression.at_level(pin, values, p1db_in))
    p1db = at(pout)
    supply = at([l["supply"] for l in levels])
    stack = [names.index(name) for name in ("vce_q1", "vce_q2", "vce_q3")]
    stack_peaks = compression.at_level(pin, peaks[:, stack], p1db_in)
    phase = np.unwrap(np.radians([l["phase"] for l in levels]))
    emit("gain_ss_db", gain[0])
    emit("p1db_in_dbm", p1db_in)
    emit("p1db_dbm", p1db)
    emit("pae_p1db_pct", compression.pae_pct(p1db, p1db_in, supply))
    emit("spread_pct", compression.spread_pct(stack_peaks))
    emit("vce_max_v", compression.vce_max(pin, peaks, p1db_in))
    emit("psat_dbm", float(pout.max()))
    emit("vdet_p1db_v", at([l["vdet"] for l in levels]))
    emit("ampm_p1db_deg", abs(float(np.degrees(at(phase) - phase[0]))))
    emit("levels", len(levels))
    level_index, device_index = np.unravel_index(int(np.argmax(peaks)), peaks.shape)
    print(f"highest peak of any level: {names[device_index]} at {levels[level_index]['pin']:.2f} dBm")
    emit("vce_all_v", float(peaks.max()))
    emit("settle_max_pct", max(level["settle"] for level in levels))
    vdet_error(pout, [l["vdet"] for l in levels], p1db)
    for index, name in enumerate(names):
        emit(f"{name}_p1db_v", float(compression.at_level(pin, peaks[:, index], p1db_in)))
        emit(f"{name}_dc_v", levels[0]["dc"][name])
    stack_division(pin, levels, p1db_in)
    for name in names:
        emit(f"{name}_dc_p1db_v", at([l["dc"][name] for l in levels]))
        emit(f"{name}_min_p1db_v", at([l["mins"][name] for l in levels]))
    if rise:
        sense = [l["sense"] for l in levels]
        emit("stack_rise_pct", (at(sense) / sense[0] - 1.0) * 100.0)


def vdet_error(pout, vdet, p1db):
    """vdet_error_db, or a plain line where a level's vdet lies under the formula's floor, so the
    row gets no value and fails while the sweep's other figures stand."""
    try:
        error = detector.error_db(pout, vdet, p1db)
    except ValueError as reason:
        print(f"vdet_error_db not given: {reason}")
        return
    emit("vdet_error_db", error)


STACK = ("vce_q1", "vce_q2", "vce_q3")


def stack_division(pin, levels, p1db_in):
    """Each stacked device's Vce fundamental at P1dB, its deviation from the three-device mean and
    its phase against Q1; the summaries are the largest deviation and the largest phase difference
    between any two of the three."""
    fund = np.array([[l["fund"][name] for name in STACK] for l in levels])
    amplitude = compression.at_level(pin, np.abs(fund), p1db_in)
    deviation = compression.deviation_pct(amplitude)
    phase = compression.phase_at_level(pin, compression.phase_against_deg(fund, fund[:, :1]), p1db_in)
    for index, name in enumerate(STACK):
        emit(f"{name}_fund_v", float(amplitude[index]))
        emit(f"{name}_fund_dev_pct", float(deviation[index]))
        emit(f"{name}_phase_deg", float(phase[index]))
    emit("stack_fund_dev_max_pct", float(np.max(np.abs(deviation))))
    emit("stack_phase_max_deg", compression.phase_spread_deg(phase))


# SMALL SIGNAL

def read_sp(path):
    """Frequency and two-port S-parameters (points, 2, 2) from the sp benches' record."""
    names = ["frequency"] + [f"{part}{i}{j}" for i in (1, 2) for j in (1, 2) for part in ("re", "im")]
    columns = rf.load_columns(path, names)
    s = np.empty((columns["frequency"].size, 2, 2), dtype=complex)
    for i in (1, 2):
        for j in (1, 2):
            s[:, i - 1, j - 1] = columns[f"re{i}{j}"] + 1j * columns[f"im{i}{j}"]
    return columns["frequency"], s


def small(folder, frequency=rf.CARRIER_HZ):
    import skrf

    hertz, s = read_sp(os.path.join(folder, "sp.txt"))
    network = skrf.Network(frequency=skrf.Frequency.from_f(hertz, unit="hz"), s=s, z0=50)
    k, delta = stability.rollett(network.s)
    at = lambda values: float(np.interp(frequency, network.f, values))
    emit("gain_db", at(network.s_db[:, 1, 0]))
    emit("s11_db", at(network.s_db[:, 0, 0]))
    emit("s22_db", at(network.s_db[:, 1, 1]))
    emit("k_min", float(k.min()))
    emit("k_min_ghz", float(network.f[np.argmin(k)] / 1e9))
    emit("delta_max", float(delta.max()))


# BIAS LOOP

def vb1_gap(folder, limit_mv=1.0):
    """The loop deck's two vb1 points, from its log. A stale copy of pa_top shows here."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise SystemExit(f"no log {path}")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in ("vb1_macro_mv", "vb1_probed_mv"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{path}: {name} printed {len(found)} times, not once")
        values[name] = float(found[0])
    gap = abs(values["vb1_probed_mv"] - values["vb1_macro_mv"])
    if not gap <= limit_mv:
        raise SystemExit(f"vb1 of the probed copy is {values['vb1_probed_mv']:.2f} mV against {values['vb1_macro_mv']:.2f} mV in the macro, more than {limit_mv} mV apart")
    emit("vb1_gap_mv", gap)


def loop(folder):
    vb1_gap(folder)
    for mode in ("high", "low"):
        names = ["frequency", "vbv_re", "vbv_im", "ivv_re", "ivv_im", "vbi_re", "vbi_im", "ivi_re", "ivi_im"]
        columns = rf.load_columns(os.path.join(folder, f"loop_{mode}.txt"), names)
        part = lambda name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
        gain = stability.loop_gain(part("vbv"), part("ivv"), part("vbi"), part("ivi"))
        ugf, margin = stability.margins(columns["frequency"], gain)
        emit(f"pm_{mode}_deg", margin)
        emit(f"ugf_{mode}_mhz", ugf / 1e6)
        emit(f"dc_gain_{mode}_db", 20 * np.log10(abs(gain[0])))


# WAKE-UP

def conduction_figures(time, columns, edge, window):
    devices, highest = conduction.figures(time, columns, edge, window, conduction.corner_kelvin())
    for device, value in devices.items():
        emit(f"vce_on_{device}_v", value)
    emit("vce_on_max_v", highest)


# The wake record's collector currents, which time the wake, and its supply drops, printed only.
WAKE_CURRENTS = ("stack_collector", "driver_collector")
WAKE_DROPS = ("sense_drop", "feed_drop")


def wake(folder, settled_from=250e-9):
    """Wake time: from the enable edge until the collector currents of both stages stay within 5 %
    of their settled values, read from the feed coils (Q3's in pa_match_out's shunt coil, Qd2's in
    pa_match_inter's). The drops across the stack's sense resistor and the driver's feed also carry
    pa_bias's ladder and loop and the feed bleed, so their times are printed beside it only."""
    columns = rf.load_columns(os.path.join(folder, "wake.txt"), ["time", "en", "vsup", "isup"] + list(WAKE_CURRENTS) + list(WAKE_DROPS) + conduction.columns())
    time = columns["time"]
    edge = settle.edge_time(time, columns["en"], 0.5 * columns["vsup"][-1])
    window = time >= settled_from
    if window.sum() < 10:
        raise SystemExit("record too short for a settled value")
    before = time < edge - 2e-9
    if before.sum() < 10:
        raise SystemExit("record holds too little before the enable edge")
    times = {}
    for name in WAKE_CURRENTS + WAKE_DROPS:
        final = float(np.mean(columns[name][window]))
        idle = float(np.max(np.abs(columns[name][before])))
        if idle > 0.01 * abs(final):
            raise SystemExit(f"{name} is {idle / abs(final) * 100:.1f} % of settled before the enable edge, so the macro was not off")
        times[name] = settle.settling_time(time, columns[name], edge, final)
        emit(f"t_{name}_ns", times[name] * 1e9)
    emit("t_wake_ns", max(times[name] for name in WAKE_CURRENTS) * 1e9)
    emit("idd_ma", float(np.mean(columns["isup"][window])) * 1e3)
    conduction_figures(time, columns, edge, window)


# FULL-DRIVE WAKE

def drive(folder, settled_from=116e-9, engaged_share=0.9, least_gate_v=0.3):
    """Every HBT's highest Vce over the whole record while it conducts over a tenth of its settled
    current, with the settled current averaged over the carrier from `settled_from` on, and the
    limit's engage time: from the enable edge until its gate first reaches 0.9 of its settled
    level. A settled gate under 0.3 V leaves the b shunt at 1 kohm or more at every corner (dc of
    the 100 um lv nmos alone at 50 mV of drain), and then the limit never engaged."""
    columns = rf.load_columns(os.path.join(folder, "drive.txt"), ["time", "en", "vsup", "limit"] + conduction.columns())
    time = columns["time"]
    edge = settle.edge_time(time, columns["en"], 0.5 * columns["vsup"][-1])
    window = time >= settled_from
    if window.sum() < 10:
        raise SystemExit("record too short for a settled value")
    gate = rf.average(time, columns["limit"], settled_from, time[-1])
    if gate < least_gate_v:
        raise SystemExit(f"the limit's gate settles at {gate:.3f} V, under {least_gate_v} V: the limit never engaged under full drive")
    engaged = np.nonzero((time >= edge) & (columns["limit"] >= engaged_share * gate))[0]
    emit("limit_v", gate)
    emit("limit_engage_ns", (time[engaged[0]] - edge) * 1e9)
    conduction_figures(time, columns, time[0], window)


# ENABLE BURST

def burst(folder, burst_start):
    columns = rf.load_columns(os.path.join(folder, "burst.txt"), ["time", "source", "output"])
    time = columns["time"]
    start = burst_start
    stop = start + 24 / rf.CARRIER_HZ
    if stop > time[-1]:
        raise SystemExit("record ends inside the burst window")
    source = rf.phasor(time, columns["source"], start, stop)
    output = rf.phasor(time, columns["output"], start, stop)
    emit("pin_dbm", rf.available_dbm(abs(source)))
    emit("gain_db", rf.dbm(abs(output)) - rf.available_dbm(abs(source)))


# LIMIT LOOP

def limit_loop(folder, kick=(36e-9, 37.05e-9), least_kick_v=5e-3, before=3e-9, drift_span=5e-9, early=(0.0, 4e-9),
               late=(8e-9, 12e-9), held_span=(26e-9, 36e-9)):
    """The limit's response to the 1 ns drive kick of benches/limit_loop.sp. The gate node
    `limit`, averaged over each carrier cycle, is taken against its mean over the 3 ns before
    the kick; the growth is its largest deviation 8 to 12 ns after the kick's end over the
    largest 0 to 4 ns after it. The drift is the move of that mean from 5 ns earlier, which the
    kick's response must stand well above. A kick that moves the gate under 5 mV finds the limit
    out of its loop (the rectifiers off), and the bench then fails. Every HBT's highest peak Vce
    is read over `held_span`, the 10 ns before the kick."""
    columns = rf.load_columns(os.path.join(folder, "limit.txt"), ["time", "limit"] + conduction.columns())
    time = columns["time"]
    if time[-1] < kick[1] + late[1] or time[0] > kick[0] - before - drift_span:
        raise SystemExit(f"record {time[0] * 1e9:.3g} to {time[-1] * 1e9:.3g} ns does not hold the windows")
    grid, samples = ringdown.uniform(time, columns["limit"], 0.25e-12)
    period = int(round(1.0 / rf.CARRIER_HZ / 0.25e-12))
    averaged = np.convolve(samples, np.ones(period) / period, mode="same")

    def mean(start, stop):
        return float(np.mean(averaged[(grid >= start) & (grid <= stop)]))

    held = mean(kick[0] - before, kick[0])
    drift = abs(held - mean(kick[0] - before - drift_span, kick[0] - drift_span))
    deviation = np.abs(averaged - held)

    def largest(window):
        inside = (grid >= kick[1] + window[0]) & (grid <= kick[1] + window[1])
        return float(np.max(deviation[inside]))

    first, last = largest(early), largest(late)
    if first < least_kick_v:
        raise SystemExit(f"the kick moved the limit's gate {first * 1e3:.3g} mV from {held:.3f} V, under "
                         f"{least_kick_v * 1e3:.3g} mV: the limit is not engaged")
    span = (time >= held_span[0]) & (time <= held_span[1])
    peaks = {device: float(np.max(columns[f"vce_{device}"][span])) for device in conduction.DEVICES}
    for device, value in peaks.items():
        emit(f"vce_held_{device}_v", value)
    emit("vce_held_max_v", max(peaks.values()))
    emit("limit_v", held)
    emit("drift_mv", drift * 1e3)
    emit("kick_mv", first * 1e3)
    emit("late_mv", last * 1e3)
    emit("growth", last / first)


# RING-DOWN

def quiet(folder, kick=(1e-9, 2e-9), early=(2.5e-9, 4.5e-9), late=(13e-9, 15e-9), largest_step=0.5e-12):
    """Growth of the rfout envelope after the kicks of the quiet benches (benches/quiet_kick.inc)."""
    path = os.path.join(folder, "quiet.txt")
    if not os.path.isfile(path):
        raise SystemExit(f"no ring-down record {path}")
    columns = rf.load_columns(path, ["time", "output"])
    time = columns["time"]
    if time[-1] < late[1] * (1 - 1e-6):
        raise SystemExit(f"record ends at {time[-1] * 1e9:.3g} ns, before the late window's end at {late[1] * 1e9:.3g} ns")
    if time[0] > kick[0]:
        raise SystemExit(f"record starts at {time[0] * 1e9:.3g} ns, after the first kick")
    step = float(np.max(np.diff(time)))
    if step > largest_step * 1.01:
        raise SystemExit(f"record steps up to {step * 1e12:.3g} ps, over {largest_step * 1e12:.3g} ps, so a mode near the carrier may be damped")
    during = (time >= kick[0]) & (time <= kick[1])
    kicked = float(np.max(np.abs(columns["output"][during]))) if during.any() else 0.0
    if kicked < 1e-3:
        raise SystemExit(f"rfout moves {kicked * 1e3:.3g} mV during the kicks, under 1 mV, so the kicks did not reach it")
    ratio, first, last = ringdown.growth(time, columns["output"], early, late)
    emit("kick_mv", kicked * 1e3)
    emit("early_uv", first * 1e6)
    emit("late_uv", last * 1e6)
    emit("growth", ratio)


def main(argv):
    folder = run_dir()
    bench = argv[1] if len(argv) > 1 else ""
    if bench == "large":
        large(folder, rise="--rise" in argv)
    elif bench == "sp":
        small(folder)
    elif bench == "loop":
        loop(folder)
    elif bench == "wake":
        wake(folder)
    elif bench == "drive":
        drive(folder)
    elif bench == "quiet":
        quiet(folder)
    elif bench == "limit":
        limit_loop(folder)
    elif bench == "rugged":
        names = argv[argv.index("--loads") + 1:] if "--loads" in argv else list(rugged.LOADS)
        rugged.report(folder, emit, names)
    elif bench == "burst":
        if "--start" not in argv or argv.index("--start") + 1 >= len(argv):
            raise SystemExit("burst needs --start SECONDS")
        burst(folder, float(argv[argv.index("--start") + 1]))
    else:
        raise SystemExit("usage: python3 -m measure.post large|sp|loop|wake|drive|burst|quiet|limit|rugged")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        raise SystemExit(f"measure: {error}")
