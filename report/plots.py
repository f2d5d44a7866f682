import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import post, rf, stability


def finish(axis, xlabel, ylabel, limit=None, fontsize=None):
    if limit is not None:
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True)
    axis.legend(fontsize=fontsize)


def save(figure, title, out):
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def compression_curves(runs, out):
    figure, (gain_axis, vce_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for mode in ("high", "low"):
        folder = os.path.join(runs, f"large_{mode}", "tt")
        levels = post.read_levels(folder)
        pin = np.array([level["pin"] for level in levels])
        pout = np.array([level["pout"] for level in levels])
        gain_axis.plot(pout, pout - pin, marker=".", label=f"{mode} mode")
        for name in ("vce_q1", "vce_q2", "vce_q3"):
            vce_axis.plot(pout, [level["peaks"][name] for level in levels], label=f"{name[4:].upper()}, {mode}")
    finish(gain_axis, "output power (dBm)", "gain (dB)")
    finish(vce_axis, "output power (dBm)", "peak Vce (V)", limit=1.6, fontsize=7)
    save(figure, "large_high and large_low at tt, schematic", out)


def s_parameters(runs, out):
    figure, (gain_axis, k_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for mode in ("high", "low"):
        hertz, s = post.read_sp(os.path.join(runs, f"sp_{mode}", "tt", "sp.txt"))
        ghz = hertz / 1e9
        gain_axis.plot(ghz, 20 * np.log10(np.abs(s[:, 1, 0])), label=f"S21, {mode}")
        gain_axis.plot(ghz, 20 * np.log10(np.abs(s[:, 0, 0])), linestyle=":", label=f"S11, {mode}")
        k, _ = stability.rollett(s)
        k_axis.semilogy(ghz, k, label=f"{mode} mode")
    gain_axis.axvline(rf.CARRIER_HZ / 1e9, color="k", linewidth=0.6)
    finish(gain_axis, "frequency (GHz)", "dB", fontsize=7)
    finish(k_axis, "frequency (GHz)", "Rollett K", limit=1.0, fontsize=7)
    save(figure, "sp_high and sp_low at tt, schematic", out)


def main(folder, runs):
    os.makedirs(folder, exist_ok=True)
    compression_curves(runs, os.path.join(folder, "compression_tt.png"))
    s_parameters(runs, os.path.join(folder, "sparameters_tt.png"))


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("doc/plots", "build/signoff/pa/spec")))
