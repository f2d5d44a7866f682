import importlib
import os
import re
import resource
import subprocess
import time

import numpy as np

from measure import compression, post, rf
from model import records
from model.cascade import Cascade
from model.forms import Curve, db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CIRCUITS = os.path.join(ROOT, "circuits")

IREF_A = 100e-6
FREQUENCIES = (24.0e9, 24.25e9, 11)
TEMPERATURE_STEP_C = 20.0
IREF_SCALES = (0.25, 0.5, 0.75, 1.0, 1.1)

# The stack's first level puts a linear -5 dBm at rfout, 14 dB or more under every corner's P1dB.
# One at -1 dBm left the whole amplifier's reference level 0.05 dB compressed at slow_hot.
STACK_START_DBM = -5.0
# At tt the driver's gain rises 1.4 dB as the stack compresses and its input impedance grows, so
# the cascade is only 1 dB down where the stack alone is 2 dB down. The stack therefore runs to
# 4 dB, and gets a level more while the cascade ends under COVER_DB past its P1dB input.
STACK_STOP_DB = 4.0
COVER_DB = 1.5
STACK_LEVELS = 8
DRIVER_LEVELS = 8
WHOLE_LEVELS = 8
FIRST_LENGTH_S = 8e-9

FAILED = re.compile(r"error|aborted|timestep too small|iteration limit", re.IGNORECASE)


# LEVEL CHOICE

def prescan_step(compression_db, stop_db=STACK_STOP_DB):
    """Next coarse step above a level compressed by `compression_db`, or None once the gain is
    `stop_db` down. Past 1 dB the step halves, so the top stays near the stop."""
    if compression_db >= stop_db:
        return None
    return 4.0 if compression_db < 1.0 else 2.0


def fill_levels(levels_db, compression_db, room, most=2, least_rise_db=0.2, narrowest_db=1.0):
    """Midpoints of the pre-scan's intervals whose compression rises most, where the curve bends."""
    levels = np.asarray(levels_db, dtype=float)
    comp = np.asarray(compression_db, dtype=float)
    if levels.size < 2 or levels.shape != comp.shape or np.any(np.diff(levels) <= 0):
        raise ValueError("a pre-scan needs two or more rising levels with their compression")
    rise = np.diff(comp)
    width = np.diff(levels)
    order = [i for i in np.argsort(-rise, kind="stable") if rise[i] >= least_rise_db and width[i] >= narrowest_db]
    chosen = order[:max(0, min(room, most))]
    return sorted(float(levels[i] + width[i] / 2.0) for i in chosen)


def next_driver_level(pins_dbm, bases_v, target_v, below_top_db=(10.0, 6.0, 3.0, 1.5, 0.0), past_db=0.3,
                      least_gap_db=2.0):
    """The driver's next input level, or None once the Q1 bases reach `target_v`. The top is
    predicted at the last level's gain, 0.3 dB past the target, and the levels close in on it."""
    if bases_v[-1] >= target_v:
        return None
    top = pins_dbm[-1] + 20 * np.log10(target_v / bases_v[-1]) + past_db
    gap = least_gap_db if len(pins_dbm) == 1 else 0.5
    for offset in below_top_db:
        if top - offset >= pins_dbm[-1] + gap:
            return float(top - offset)
    return float(pins_dbm[-1] + max(gap, top - pins_dbm[-1]))


def whole_levels(p1db_in_dbm, offsets_db=(-0.5, 0.0, 0.5)):
    return [p1db_in_dbm + offset for offset in offsets_db]


def carry_from(done, level):
    """Starting length, movement and loop node of a level from the recorded level just below it.
    A loop node of 0 makes the level take it from the operating point."""
    below = [entry for entry in done if entry[0] < level]
    if not below:
        return FIRST_LENGTH_S, 0.0, 0.0
    record = max(below, key=lambda entry: entry[0])[1]
    return record["length_s"], record["settle_pct"], record["loop_v"]


# RUNS

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.decks = 0
        self.cpu_s = 0.0

    def run(self, group, name, title, lines, outputs):
        """Write one deck into its group's folder and run it there; every output must appear."""
        folder = os.path.join(self.folder, group)
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, f"{name}.sp")
        for output in outputs:
            path = os.path.join(folder, output)
            if os.path.exists(path):
                os.remove(path)
        text = [title, f".include {self.header}", f".include {self.netlist}"] + list(lines) + [".end"]
        with open(deck, "w") as handle:
            handle.write("\n".join(text) + "\n")
        log = os.path.join(folder, f"{name}.log")
        with open(log + ".cmd", "w") as handle:
            handle.write(f"cd {folder} && stdbuf -oL ngspice -b {deck}\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.decks += 1
        self.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if result.returncode != 0:
            raise SystemExit(f"{deck}: ngspice ended with {result.returncode}, see {log}")
        with open(log) as handle:
            for line in handle:
                if FAILED.search(line):
                    raise SystemExit(f"{deck}: {line.strip()} (see {log})")
        for output in outputs:
            if not os.path.isfile(os.path.join(folder, output)):
                raise SystemExit(f"{deck}: wrote no {output}, see {log}")
        return folder


def include(*parts):
    return f".include {os.path.join(*parts)}"


def amplifier_lines(probed=False):
    lines = [include(CIRCUITS, "pa_top.sp")] if not probed else []
    if probed:
        lines.append(include(BENCHES, "model_probed.inc"))
    else:
        lines += [include(BENCHES, "model_amplifier.inc"), include(BENCHES, "loop_start.inc")]
    return lines + [".param high_mode=1", include(BENCHES, "operating_point.inc")]


def stack_lines(ohm, farad):
    return [f".param driver_ohm={ohm:.8g} driver_farad={farad:.8g}", include(BENCHES, "model_stack.inc"),
            include(BENCHES, "loop_start.inc"), ".param high_mode=1", include(BENCHES, "operating_point_stack.inc")]


# SMALL SIGNAL

def small_rows(temperature):
    start, stop, points = FREQUENCIES
    rows = [("frequency", temperature, 1.0, points, start, stop)]
    for offset in (-TEMPERATURE_STEP_C, 0.0, TEMPERATURE_STEP_C):
        rows.append(("temperature", temperature + offset, 1.0, 1, rf.CARRIER_HZ, rf.CARRIER_HZ))
    for scale in IREF_SCALES:
        rows.append(("current", temperature, scale, 1, rf.CARRIER_HZ, rf.CARRIER_HZ))
    return rows


def row_lines(index, row):
    _, temperature, scale, points, start, stop = row
    return [f"let row = {index}", f"let temperature = {temperature:.6g}", f"let reference = {scale * IREF_A:.6g}",
            f"let points = {points}", f"let start = {start:.8g}", f"let stop = {stop:.8g}"]


def small_signal(runner, temperature):
    """Driver and stack gains across the band, temperature and iref, with each row's driver
    output admittance and currents. Returns the record's rows and the carrier row's figures."""
    rows = small_rows(temperature)
    lines = amplifier_lines(probed=True) + [".control"]
    outputs = []
    for index, row in enumerate(rows):
        lines += row_lines(index, row) + [include(BENCHES, "model_small_amplifier.inc")]
        outputs += [f"current_{index}.txt", f"gain_{index}.txt", f"admittance_{index}.txt"]
    folder = runner.run("small", "amplifier", "model: small-signal rows of the whole amplifier", lines + [".endc"], outputs)
    analysed_at(os.path.join(folder, "amplifier.log"), [row[1] for row in rows])
    measured = []
    for index, row in enumerate(rows):
        current = rf.load_columns(os.path.join(folder, f"current_{index}.txt"), ["driver_a", "stack_a"])
        gain = rf.load_columns(os.path.join(folder, f"gain_{index}.txt"), ["frequency", "gain_re", "gain_im"])
        admittance = rf.load_columns(os.path.join(folder, f"admittance_{index}.txt"),
                                    ["frequency", "admittance_re", "admittance_im"])
        if gain["frequency"].size != row[3] or admittance["frequency"].size != row[3]:
            raise SystemExit(f"small-signal row {index}: {gain['frequency'].size} points, not {row[3]}")
        measured.append({
            "frequency": gain["frequency"],
            "driver": gain["gain_re"] + 1j * gain["gain_im"],
            "admittance": admittance["admittance_re"] + 1j * admittance["admittance_im"],
            "driver_ma": float(current["driver_a"][0]) * 1e3,
            "stack_ma": float(current["stack_a"][0]) * 1e3,
        })

    # Each row's driver stands in at its own temperature and iref, and the band's at the carrier.
    lines = stack_lines(1e3, 1e-15) + [".control"]
    outputs = []
    carrier = carrier_row(rows, temperature)
    for index, row in enumerate(rows):
        ohm, farad = parallel_form(complex(measured[carrier if row[3] > 1 else index]["admittance"][0]))
        lines += row_lines(index, row) + [f"let ohm = {ohm:.8g}", f"let farad = {farad:.8g}",
                                          include(BENCHES, "model_small_stack.inc")]
        outputs.append(f"gain_{index}.txt")
    folder = runner.run("small", "stack", "model: small-signal rows of the stack block", lines + [".endc"], outputs)
    for index, row in enumerate(rows):
        gain = rf.load_columns(os.path.join(folder, f"gain_{index}.txt"),
                              ["frequency", "gain_re", "gain_im", "drive_re", "drive_im"])
        if gain["frequency"].size != row[3]:
            raise SystemExit(f"small-signal stack row {index}: {gain['frequency'].size} points, not {row[3]}")
        measured[index]["stack"] = gain["gain_re"] + 1j * gain["gain_im"]
        measured[index]["drive"] = gain["drive_re"] + 1j * gain["drive_im"]

    table = []
    for row, entry in zip(rows, measured):
        for point, frequency in enumerate(entry["frequency"]):
            table.append((row[0], frequency, row[1], row[2], entry["driver"][point].real, entry["driver"][point].imag,
                          entry["stack"][point].real, entry["stack"][point].imag, entry["driver_ma"], entry["stack_ma"]))
    return table, measured[carrier]


def analysed_at(log, temperatures):
    """Every row's temperature, set by option temp between analyses, must appear in the log."""
    with open(log) as handle:
        seen = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", handle.read())]
    for temperature in temperatures:
        if not any(abs(value - temperature) < 1e-6 for value in seen):
            raise SystemExit(f"{log}: no analysis ran at {temperature:g} C")


def carrier_row(rows, temperature):
    for index, row in enumerate(rows):
        if row[0] == "temperature" and row[1] == temperature:
            return index
    raise ValueError("no carrier row at the corner temperature")


def parallel_form(admittance):
    """Resistance and capacitance in parallel of an admittance at the carrier."""
    if admittance.real <= 0 or admittance.imag <= 0:
        raise SystemExit(f"driver output admittance {admittance:.4g} S is not a resistance with a capacitance")
    return 1.0 / admittance.real, admittance.imag / (2 * np.pi * rf.CARRIER_HZ)


# RESISTORS OF THE CURRENT PROBES

def rppd_sizes(netlist, name):
    with open(netlist) as handle:
        for line in handle:
            found = re.match(rf"^{name}\s+\S+\s+\S+\s+\S+\s+rppd\s+([^;]*)", line.strip(), re.IGNORECASE)
            if found:
                return found.group(1).strip()
    raise SystemExit(f"{netlist}: no rppd named {name}")


def probe_ohms(runner, stack_ma, driver_ma):
    """The sense and feed resistors alone at the corner, at their own currents, since the model
    takes the stack's and the driver's supply currents from the wake record's drops across them."""
    lines = [f"isense 0 sense dc {stack_ma * 1e-3:.6g}",
             f"xrsense sense 0 0 rppd {rppd_sizes(runner.netlist, 'xrsense')}",
             f"ifeed 0 feed dc {driver_ma * 1e-3:.6g}",
             f"xrfeed feed 0 0 rppd {rppd_sizes(runner.netlist, 'xrfeed')}",
             ".control", "set wr_singlescale", "set wr_vecnames", "op",
             "let sense = v(sense)", "let feed = v(feed)", "wrdata ohms.txt sense feed", ".endc"]
    folder = runner.run("wake", "ohms", "model: sense and feed resistors", lines, ["ohms.txt"])
    drops = rf.load_columns(os.path.join(folder, "ohms.txt"), ["sense", "feed"])
    return float(drops["sense"][0]) / (stack_ma * 1e-3), float(drops["feed"][0]) / (driver_ma * 1e-3)


def wake(runner, sense_ohm, feed_ohm):
    lines = [include(CIRCUITS, "pa_top.sp"), "vmode mode_s 0 dc {vdd}", include(BENCHES, "wake_edge.inc")]
    folder = runner.run("wake", "edge", "model: enable edge with no RF, high mode", lines, ["wake.txt"])
    columns = rf.load_columns(os.path.join(folder, "wake.txt"), ["time", "en", "sense_drop", "feed_drop"])
    return [(t, en, driver / feed_ohm * 1e3, stack / sense_ohm * 1e3)
            for t, en, stack, driver in zip(columns["time"], columns["en"], columns["sense_drop"], columns["feed_drop"])]


def noise(runner):
    lines = amplifier_lines() + [".control", include(BENCHES, "model_noise.inc"), ".endc"]
    folder = runner.run("noise", "noise", "model: output and input noise of the whole amplifier", lines, ["noise.txt"])
    columns = rf.load_columns(os.path.join(folder, "noise.txt"), ["frequency", "output", "input"])
    return list(zip(columns["frequency"], columns["output"], columns["input"]))


# LARGE SIGNAL

class Levels:
    """The stack block's and the driver chain's levels of one corner, extended on demand."""

    def __init__(self, runner, carrier, ohm, farad):
        self.runner = runner
        self.ohm = ohm
        self.farad = farad
        self.carrier = carrier
        self.stack = []
        self.driver = []
        self.comp = []

    # stack block
    def stack_level(self, amplitude):
        n = len(self.stack)
        reached, moved, loop = carry_from(self.stack, amplitude)
        lines = stack_lines(self.ohm, self.farad) + [
            ".control", f"let amp = {amplitude:.8g}", f"let n = {n}", f"let reached = {reached:.6g}",
            f"let moved = {moved:.6g}", f"let loop_v = {loop:.8g}", include(BENCHES, "model_level_stack.inc"), ".endc"]
        folder = self.runner.run("stack", f"level_{n}", f"model: stack block at {amplitude:.4g} V", lines,
                                 [f"level_{n}.txt"])
        level = records.read_level(os.path.join(folder, f"level_{n}.txt"))
        if "output" not in level or "isup_a" not in level:
            raise SystemExit(f"stack level {n}: the record lacks the output or the supply current")
        self.stack.append((amplitude, level))
        self.stack.sort(key=lambda entry: entry[0])
        return level

    def stack_compression(self, level):
        first = self.stack[0][1]
        return float(db(first["output"] / first["base"]) - db(level["output"] / level["base"]))

    def stack_sweep(self):
        """Coarse levels from small signal until the stack's gain is 4 dB down, then levels filled
        in where it bends."""
        out_amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (STACK_START_DBM / 10))
        amplitude = out_amplitude / abs(self.carrier["stack"][0]) / abs(self.carrier["drive"][0])
        levels_db, comp = [], []
        while True:
            if len(self.stack) >= STACK_LEVELS:
                raise SystemExit(f"stack block: {STACK_LEVELS} levels and the gain is {comp[-1]:.2f} dB down, "
                                 f"not {STACK_STOP_DB}")
            level = self.stack_level(amplitude)
            levels_db.append(20 * np.log10(amplitude))
            comp.append(self.stack_compression(level))
            step = prescan_step(comp[-1])
            if step is None:
                break
            amplitude *= 10 ** (step / 20)
        # one level stays free for an extension
        for level_db in fill_levels(levels_db, comp, STACK_LEVELS - 1 - len(self.stack)):
            self.stack_level(10 ** (level_db / 20))

    def stack_extend(self, step_db=2.0):
        if len(self.stack) >= STACK_LEVELS:
            raise SystemExit(f"stack block: {STACK_LEVELS} levels and the cascade still ends under {COVER_DB} dB past P1dB")
        self.stack_level(self.stack[-1][0] * 10 ** (step_db / 20))

    def stack_rows(self):
        return [(amplitude, level["base"].real, level["base"].imag, level["output"].real, level["output"].imag,
                 level["isup_a"], level["settle_pct"]) for amplitude, level in self.stack]

    # driver chain
    def driver_start(self):
        """The driver's first level puts the Q1 bases 0.5 dB over the stack record's lowest, so the
        cascade and the whole amplifier read their small-signal gain at the same input level."""
        base_low = abs(self.stack[0][1]["base"])
        return rf.available_dbm(base_low * 10 ** (0.5 / 20) / abs(self.carrier["driver"][0]))

    def driver_sweep(self, covered):
        """Levels until the Q1 bases pass the stack record's top, less 0.3 dB, or until the
        record holds records.DRIVER_LEAST_ROWS levels and `covered()`, the cascade's reach past its P1dB
        input, is COVER_DB or more. The limit in pa_detector holds the bases under the stack
        record's top at the fast corners, and the driver chain's levels, run in the whole
        amplifier into 50 ohm, carry its attenuation."""
        target = abs(self.stack[-1][1]["base"]) * 10 ** (-0.3 / 20)
        if not self.driver:
            amplifier_level(self.runner, self.driver, "driver", 0, self.driver_start())
        while True:
            ordered = sorted(self.driver, key=lambda entry: entry[0])
            pin = next_driver_level([entry[0] for entry in ordered], [abs(entry[1]["base"]) for entry in ordered], target)
            if pin is None:
                return
            if len(self.driver) >= records.DRIVER_LEAST_ROWS and covered() >= COVER_DB:
                return
            if len(self.driver) >= DRIVER_LEVELS:
                raise SystemExit(f"driver chain: {DRIVER_LEVELS} levels and the Q1 bases stay under {target:.4g} V")
            amplifier_level(self.runner, self.driver, "driver", len(self.driver), pin)

    def driver_fill(self):
        """One more level, while the record has room, at the midpoint of the interval whose
        compression rises most, since the limit bends the driver chain's curve within a few dB."""
        ordered = sorted(self.driver, key=lambda entry: entry[0])
        pins = [entry[0] for entry in ordered]
        gain = [float(db(entry[1]["base"])) - entry[0] for entry in ordered]
        compression = [gain[0] - value for value in gain]
        for pin in fill_levels(pins, compression, DRIVER_LEVELS - len(self.driver), most=1):
            amplifier_level(self.runner, self.driver, "driver", len(self.driver), pin)

    def driver_rows(self):
        return [(rf.available_dbm(level["source_v"]), level["source_v"], level["base"].real, level["base"].imag,
                 level["settle_pct"]) for _, level in sorted(self.driver, key=lambda entry: entry[0])]


def amplifier_level(runner, done, group, n, pin):
    reached, moved, loop = carry_from(done, pin)
    lines = amplifier_lines() + [".control", f"let pin = {pin:.6g}", f"let n = {n}", f"let reached = {reached:.6g}",
                                 f"let moved = {moved:.6g}", f"let loop_v = {loop:.8g}",
                                 include(BENCHES, "model_level_amplifier.inc"), ".endc"]
    folder = runner.run(group, f"level_{n}", f"model: whole amplifier at {pin:.2f} dBm", lines, [f"level_{n}.txt"])
    path = os.path.join(folder, f"level_{n}.txt")
    level = records.read_level(path)
    done.append((pin, level))
    return level, path


def whole_sweep(runner, start_dbm, p1db_in):
    """The small-signal level and levels around the model's P1dB input, until they bracket P1dB."""
    done = []
    rows = {}

    def add(pin):
        if len(done) >= WHOLE_LEVELS:
            raise SystemExit(f"whole amplifier: {WHOLE_LEVELS} levels and P1dB is not bracketed")
        level, path = amplifier_level(runner, done, "whole", len(done), pin)
        large = post.read_level(path)
        gain = large["pout"] - large["pin"]
        rows[pin] = (large["pin"], large["pout"], gain, large["phase"], level["isup_a"], large["settle"])

    add(start_dbm)
    for pin in whole_levels(p1db_in):
        add(pin)
    while True:
        ordered = [rows[pin] for pin in sorted(rows)]
        reference = ordered[0][2]
        if reference - ordered[-1][2] < 1.0:
            add(max(rows) + 0.5)
        elif reference - ordered[1][2] >= 1.0:
            add(sorted(rows)[1] - 0.5)
        else:
            break
    return [rows[pin] for pin in sorted(rows)]


# FIGURES

def transistor_p1db(whole):
    return compression.p1db_dbm(whole["pin_dbm"], whole["pout_dbm"])


def model_figures(folder):
    stack = Curve(*records.read_stack(os.path.join(folder, "stack.csv")))
    driver = Curve(*records.read_driver(os.path.join(folder, "driver.csv")))
    cascade = Cascade(driver, stack)
    p1db_in, p1db_out = cascade.p1db()
    return cascade, driver, stack, p1db_in, p1db_out


def extra_figures(folder):
    """Figures of model.figures, which reads the drift, wake and noise records, where it exists."""
    try:
        module = importlib.import_module("model.figures")
    except ModuleNotFoundError as error:
        if error.name != "model.figures":
            raise
        return
    result = module.extra(folder)
    items = result.items() if isinstance(result, dict) else result
    for name, value in items:
        post.emit(name, float(value))


def main():
    folder = post.run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_TEMP", temperature)):
        if not value:
            raise SystemExit(f"{name} is not set")
    temperature = float(temperature)
    out = os.path.join(folder, "model")
    os.makedirs(out, exist_ok=True)
    started = time.monotonic()
    runner = Runner(folder, header, netlist)

    table, carrier = small_signal(runner, temperature)
    records.write(os.path.join(out, "small.csv"), records.SMALL, table)
    ohm, farad = parallel_form(complex(carrier["admittance"][0]))
    print(f"driver output at the carrier: {ohm:.1f} ohm in parallel with {farad * 1e15:.1f} fF")

    sense_ohm, feed_ohm = probe_ohms(runner, carrier["stack_ma"], carrier["driver_ma"])
    records.write(os.path.join(out, "wake.csv"), records.WAKE, wake(runner, sense_ohm, feed_ohm))
    records.write(os.path.join(out, "noise.csv"), records.NOISE, noise(runner))

    levels = Levels(runner, carrier, ohm, farad)
    levels.stack_sweep()

    def covered():
        records.write(os.path.join(out, "stack.csv"), records.STACK, levels.stack_rows())
        records.write(os.path.join(out, "driver.csv"), records.DRIVER, levels.driver_rows())
        try:
            cascade = model_figures(out)[0]
            return cascade.pin_high - cascade.p1db()[0]
        except ValueError as error:
            print(f"cascade: {error}")
            return -np.inf

    while True:
        levels.driver_sweep(covered)
        if covered() >= COVER_DB:
            break
        levels.stack_extend()
    levels.driver_fill()
    covered()
    start_dbm = levels.driver[0][0]

    cascade, driver, stack, p1db_in, p1db_out = model_figures(out)
    records.write(os.path.join(out, "whole.csv"), records.WHOLE, whole_sweep(runner, start_dbm, p1db_in))
    whole = records.read_whole(os.path.join(out, "whole.csv"))
    transistors = transistor_p1db(whole)

    # every record read back as the model code reads it
    small = records.read_small(os.path.join(out, "small.csv"))
    if len(small["kind"]) != len(table):
        raise SystemExit(f"small.csv holds {len(small['kind'])} rows, not {len(table)}")
    records.read_noise(os.path.join(out, "noise.csv"))
    records.read_wake(os.path.join(out, "wake.csv"))

    print(f"driver curve: {driver.amam_form} AM-AM, {driver.ampm_form} AM-PM, {len(driver.amplitude_in)} levels")
    print(f"stack curve: {stack.amam_form} AM-AM, {stack.ampm_form} AM-PM, {len(stack.amplitude_in)} levels")
    post.emit("p1db_error_db", abs(p1db_out - transistors))
    post.emit("model_p1db_dbm", p1db_out)
    post.emit("transistor_p1db_dbm", transistors)
    post.emit("model_p1db_in_dbm", p1db_in)
    post.emit("model_gain_db", float(cascade.gain_db(cascade.pin_low)))
    post.emit("model_ampm_p1db_deg", abs(cascade.ampm_deg(p1db_in)))
    post.emit("model_fit_error_db", max(driver.amam_error_db, stack.amam_error_db))
    post.emit("driver_fit_error_db", driver.amam_error_db)
    post.emit("stack_fit_error_db", stack.amam_error_db)
    # Every level of the stack block, the driver chain and the whole amplifier, the limit's knee
    # among them, must settle as the sweeps' levels must: a level still moving is a loop that
    # does not.
    moved = [float(level["settle_pct"]) for _, level in levels.driver + levels.stack]
    moved += [float(value) for value in whole["settle_pct"]]
    post.emit("settle_max_pct", max(moved))
    extra_figures(out)
    print(f"{runner.decks} decks, {runner.cpu_s:.0f} s of ngspice CPU, {time.monotonic() - started:.0f} s in all")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"model: {error}")
