import argparse
import csv
import os
import sys

import numpy as np

from measure import compression, post
from model import figures, records
from model.cascade import Cascade
from model.forms import Curve

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
RECORDS = ("stack.csv", "driver.csv", "whole.csv", "small.csv", "noise.csv", "wake.csv")
SUMMARY = ["corner", "model_p1db_dbm", "transistor_p1db_dbm", "ampm_p1db_deg", "model_psat_dbm",
           "large_high_p1db_dbm", "run", "large_high_run"]
STEP_DB = 0.1


def fail(message):
    raise SystemExit(message)


# RECORDS

def corner_folder(run, corner):
    """The records that the model bench leaves for one corner, every one of them present."""
    folder = os.path.join(run, "spec", "model", corner, "model")
    if not os.path.isdir(folder):
        fail(f"{folder}: no model records for {corner}, so {run} holds no model bench run at that corner")
    return present(folder)


def present(folder):
    for name in RECORDS:
        if not os.path.isfile(os.path.join(folder, name)):
            fail(f"{os.path.join(folder, name)}: record missing")
    return folder


def read(reader, folder, name):
    """One record through the model bench's own reader, a failure naming the file."""
    path = os.path.join(folder, name)
    try:
        return reader(path)
    except (OSError, ValueError) as error:
        fail(str(error) if path in str(error) else f"{path}: {error}")


def cascade(folder):
    """Driver and stack curves and their cascade, read as the model bench reads them."""
    try:
        return Cascade(Curve(*read(records.read_driver, folder, "driver.csv")),
                       Curve(*read(records.read_stack, folder, "stack.csv")))
    except ValueError as error:
        fail(f"{folder}: {error}")


def whole(folder):
    return read(records.read_whole, folder, "whole.csv")


def p1db_of(pin_dbm, pout_dbm, place):
    """Output P1dB of a level sweep, read as the large benches' post reads it."""
    try:
        return compression.p1db_dbm(pin_dbm, pout_dbm)
    except ValueError as error:
        fail(f"{place}: {error}")


# FIGURES

def sweep(model):
    """Output power, gain and AM-PM of the cascade across its whole record range."""
    pin = np.append(np.arange(model.pin_low, model.pin_high, STEP_DB), model.pin_high)
    gain = model.gain_db(pin)
    turn = np.degrees(np.unwrap(np.radians(model.phase_deg(pin))))
    return {"pin": pin, "pout": pin + gain, "gain": gain, "phase": turn - turn[0]}


def corner_figures(folder):
    """The model's figures at one corner, as the model bench prints them, from its records."""
    model = cascade(present(folder))
    try:
        p1db_in, p1db_out = model.p1db()
        extra = figures.extra(folder)
    except (OSError, ValueError) as error:
        fail(f"{folder}: {error}")
    transistors = whole(folder)
    transistor_p1db = p1db_of(transistors["pin_dbm"], transistors["pout_dbm"], os.path.join(folder, "whole.csv"))
    result = {
        "p1db_error_db": abs(p1db_out - transistor_p1db),
        "model_p1db_dbm": p1db_out,
        "transistor_p1db_dbm": transistor_p1db,
        "model_p1db_in_dbm": p1db_in,
        "model_gain_db": float(model.gain_db(model.pin_low)),
        "ampm_p1db_deg": model.ampm_deg(p1db_in),
        "model_ampm_p1db_deg": abs(model.ampm_deg(p1db_in)),
        "model_psat_dbm": float(sweep(model)["pout"].max()),
    }
    result.update(extra)
    return result


def large_levels(folder):
    try:
        levels = post.read_levels(folder)
    except ValueError as error:
        fail(f"{folder}: {error}")
    pin = np.array([level["pin"] for level in levels])
    pout = np.array([level["pout"] for level in levels])
    phase = np.degrees(np.unwrap(np.radians([level["phase"] for level in levels])))
    return {"pin": pin, "pout": pout, "gain": pout - pin, "phase": phase - phase[0],
            "p1db": p1db_of(pin, pout, folder)}


def corner_curves(run, corner, large=None):
    folder = corner_folder(run, corner)
    model = cascade(folder)
    transistors = whole(folder)
    phase = np.degrees(np.unwrap(np.radians(transistors["phase_deg"])))
    result = {
        "corner": corner,
        "figures": corner_figures(folder),
        "model": sweep(model),
        "whole": {"pout": transistors["pout_dbm"], "gain": transistors["gain_db"], "phase": phase - phase[0]},
        "large": None,
        "large_run": "",
    }
    if large is not None and os.path.isdir(os.path.join(large, corner)):
        result["large_run"] = os.path.join(large, corner)
        result["large"] = large_levels(result["large_run"])
    return result


# OUTPUT

def write_figure(figure, title, out):
    import matplotlib.pyplot as plt

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot(curves, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for index, curve in enumerate(curves):
        color = f"C{index}"
        for axis, name in ((gain_axis, "gain"), (phase_axis, "phase")):
            axis.plot(curve["model"]["pout"], curve["model"][name], color=color, label=f"{curve['corner']}, model")
            axis.plot(curve["whole"]["pout"], curve["whole"][name], color=color, marker="o", markersize=3, linestyle="none",
                      label=f"{curve['corner']}, model bench transistors")
            if curve["large"] is not None:
                axis.plot(curve["large"]["pout"], curve["large"][name], color=color, marker="x", markersize=4, linestyle="none",
                          label=f"{curve['corner']}, large_high")
    for axis, label in ((gain_axis, "gain (dB)"), (phase_axis, "AM-PM against the lowest level (deg)")):
        axis.set_xlabel("output power (dBm)")
        axis.set_ylabel(label)
        axis.grid(True)
    phase_axis.legend(fontsize=5)
    write_figure(figure, title, out)


def write_summary(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], str) else f"{row[name]:.6g}" for name in columns])


def guarded(out, run, work):
    """Run `work`, leaving out/summary.csv on success and out/failure.txt with the reason on failure."""
    os.makedirs(out, exist_ok=True)
    for name in ("summary.csv", "failure.txt"):
        if os.path.exists(os.path.join(out, name)):
            os.remove(os.path.join(out, name))
    try:
        work()
    except (SystemExit, ValueError) as error:
        message = str(error.code if isinstance(error, SystemExit) else error)
        with open(os.path.join(out, "failure.txt"), "w") as handle:
            handle.write(f"{run}\n{message}\n")
        raise SystemExit(message) from None


def record_parser(prog):
    """The arguments shared by the commands that read the model bench's records."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("run", help="run folder that holds spec/model/CORNER/model/")
    parser.add_argument("out", help="folder for summary.csv")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    return parser


def main(argv=None):
    parser = record_parser("python3 -m model.linearity")
    parser.add_argument("--large", help="large_high bench folder with one folder a corner")
    parser.add_argument("--plot", default="doc/plots/linearity.png")
    args = parser.parse_args(argv)

    def work():
        if args.large is not None and not os.path.isdir(args.large):
            fail(f"{args.large}: no large_high bench folder")
        curves = [corner_curves(args.run, corner, args.large) for corner in args.corners]
        rows = []
        for curve in curves:
            values = curve["figures"]
            rows.append({"corner": curve["corner"], "model_p1db_dbm": values["model_p1db_dbm"],
                         "transistor_p1db_dbm": values["transistor_p1db_dbm"], "ampm_p1db_deg": values["ampm_p1db_deg"],
                         "model_psat_dbm": values["model_psat_dbm"],
                         "large_high_p1db_dbm": curve["large"]["p1db"] if curve["large"] is not None else "",
                         "run": args.run, "large_high_run": curve["large_run"]})
        plot(curves, args.plot, f"model AM-AM and AM-PM, {args.run}")
        write_summary(os.path.join(args.out, "summary.csv"), SUMMARY, rows)

    guarded(args.out, args.run, work)


if __name__ == "__main__":
    main(sys.argv[1:])
