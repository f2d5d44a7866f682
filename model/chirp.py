import os
import sys

import numpy as np

from model import envelope, figures
from model.linearity import CORNERS, cascade, corner_folder, fail, guarded, record_parser, write_figure, write_summary

# BURST TIMING
# One chirp a millisecond, as a level radar measures, with the macro powered down in between.
BURST_PERIOD_S = 1e-3
GUARD_S = 100e-9  # enable edge to chirp start, as the burst rows start their burst
CHIRP_S = 200e-6  # 24.0 to 24.25 GHz, 1.25 MHz/us
BURSTS = 4
CHIRP_LOW_HZ = 24.0e9  # the band of model.envelope.chirp_frequency
CHIRP_HIGH_HZ = 24.25e9
INPUT_DBM = -22.0  # the highest drive that the model records of every corner cover, 2.9 dB past P1dB at fast_cold
SETTLED_DB = 0.5
CHIRP_POINTS = 2001

SUMMARY = ["corner", "settle_ns", "chirp_start_dbm", "chirp_middle_dbm", "chirp_end_dbm", "ripple_db", "run"]

# The model leaves out the power-down tail, so every burst starts from a macro fully off, and it
# scales the settled large-signal level by the small-signal wake envelope, so a starved bias
# compresses no earlier here than a settled one would.


def burst_model(folder):
    model = cascade(folder)
    try:
        parts = figures.small_signal(folder)
        band_hz, band_db = figures.band(parts)
        since, level_db = figures.wake(folder, parts)
    except (OSError, ValueError) as error:
        fail(f"{folder}: {error}")
    if band_hz[0] > CHIRP_LOW_HZ or band_hz[-1] < CHIRP_HIGH_HZ:
        fail(f"{os.path.join(folder, 'small.csv')}: frequency rows span {band_hz[0] / 1e9:.4g} to {band_hz[-1] / 1e9:.4g} GHz, not the chirp's band")
    burst = envelope.Burst(model, band_hz, band_db, since, level_db)
    settled = envelope.Burst(model, band_hz, band_db, [0.0, 1.0], [0.0, 0.0])
    return burst, settled, since, level_db


def burst_times(enable, since):
    """The wake record's own points after the edge, then the chirp on an even grid."""
    start = enable + GUARD_S
    wake = enable + since[(since >= 0) & (since < GUARD_S + CHIRP_S)]
    chirp = np.linspace(start, start + CHIRP_S, CHIRP_POINTS)[:-1]
    return np.unique(np.concatenate([[enable - 1e-9], wake, chirp, [start + CHIRP_S]]))


def output(burst, time, enable):
    return burst.output_dbm(time, INPUT_DBM, enable, enable + GUARD_S, CHIRP_S, enable + GUARD_S + CHIRP_S)


def settle_time(time, difference_db, enable, limit_db=SETTLED_DB):
    """Time from the enable edge until the output stays within limit_db of its settled level."""
    on = time >= enable
    outside = on & ~(np.abs(difference_db) <= limit_db)
    indices = np.nonzero(outside)[0]
    if indices.size == 0:
        return 0.0
    last = indices[-1]
    if last + 1 >= time.size or not on[last + 1]:
        fail(f"the output is not within {limit_db} dB of its settled level by the end of the burst")
    return float(time[last + 1] - enable)


def chirp_figures(burst, settled, since, enable):
    """Settling and the output across one burst's chirp."""
    time = burst_times(enable, since)
    inside = (time >= enable) & (time < enable + GUARD_S + CHIRP_S)
    difference = output(burst, time[inside], enable) - output(settled, time[inside], enable)
    start = enable + GUARD_S
    marks = output(burst, np.array([start, start + CHIRP_S / 2, start + CHIRP_S * (1 - 1e-9)]), enable)
    chirp = output(burst, np.linspace(start, start + CHIRP_S * (1 - 1e-9), CHIRP_POINTS), enable)
    if not np.all(np.isfinite(marks)) or not np.all(np.isfinite(chirp)):
        fail("the output is not finite across the chirp")
    return {"settle_ns": settle_time(time[inside], difference, enable) * 1e9,
            "chirp_start_dbm": float(marks[0]), "chirp_middle_dbm": float(marks[1]), "chirp_end_dbm": float(marks[2]),
            "ripple_db": float(chirp.max() - chirp.min())}


def sequence(burst, settled, since):
    """Every burst of the sequence. The model holds no state from one burst to the next, so a
    burst that differs from the first is a fault of the equations, and fails."""
    results = [chirp_figures(burst, settled, since, index * BURST_PERIOD_S) for index in range(BURSTS)]
    for index, result in enumerate(results[1:], start=2):
        for name, value in result.items():
            if not abs(value - results[0][name]) <= 1e-6 * max(1.0, abs(value)):
                fail(f"burst {index} gives {name} = {value:.6g}, the first {results[0][name]:.6g}")
    return results[0]


# PLOTS

def plots(corners, burst_out, wake_out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (wake_axis, chirp_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for index, item in enumerate(corners):
        color = f"C{index}"
        time = burst_times(0.0, item["since"])
        level = output(item["burst"], time, 0.0)
        early = time <= 3 * GUARD_S
        wake_axis.plot(time[early] * 1e9, level[early], color=color, label=item["corner"])
        chirp_axis.plot(time * 1e6, level, color=color, label=item["corner"])
    wake_axis.axvline(GUARD_S * 1e9, color="k", linestyle="--", linewidth=0.8)
    settled = max(item["figures"]["chirp_start_dbm"] for item in corners)
    wake_axis.set_ylim(settled - 30, settled + 3)
    chirp_axis.set_ylim(min(item["figures"]["chirp_end_dbm"] for item in corners) - 3, settled + 2)
    for axis, label in ((wake_axis, "time from the enable edge (ns)"), (chirp_axis, "time from the enable edge (us)")):
        axis.set_xlabel(label)
        axis.set_ylabel("output (dBm)")
        axis.grid(True)
    chirp_axis.legend(fontsize=6)
    write_figure(figure, f"one burst at {INPUT_DBM:g} dBm, chirp from {GUARD_S * 1e9:g} ns for {CHIRP_S * 1e6:g} us, {title}", burst_out)

    figure, axis = plt.subplots(figsize=(5, 3.2))
    for index, item in enumerate(corners):
        axis.plot(item["since"] * 1e9, item["level_db"] - item["level_db"][-1], color=f"C{index}", label=item["corner"])
    axis.axhline(-SETTLED_DB, color="k", linestyle=":", linewidth=0.8)
    axis.axvline(GUARD_S * 1e9, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, 3 * GUARD_S * 1e9)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("time from the enable edge (ns)")
    axis.set_ylabel("small-signal gain against settled (dB)")
    axis.grid(True)
    axis.legend(fontsize=6)
    write_figure(figure, f"model wake envelope, {title}", wake_out)


def main(argv=None):
    parser = record_parser("python3 -m model.chirp")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)

    def work():
        corners = []
        for corner in args.corners:
            burst, settled, since, level_db = burst_model(corner_folder(args.run, corner))
            corners.append({"corner": corner, "burst": burst, "since": since, "level_db": level_db,
                            "figures": sequence(burst, settled, since)})
        plots(corners, os.path.join(args.plots, "chirp_burst.png"), os.path.join(args.plots, "wake_envelope.png"), args.run)
        rows = [dict(item["figures"], corner=item["corner"], run=args.run) for item in corners]
        write_summary(os.path.join(args.out, "summary.csv"), SUMMARY, rows)

    guarded(args.out, args.run, work)


if __name__ == "__main__":
    main(sys.argv[1:])
