import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import post, rf, stability

RUNS = "build/signoff/pa/spec"


def compression_curves(out):
    figure, (gain_axis, vce_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for mode in ("high", "low"):
        folder = os.path.join(RUNS, f"large_{mode}", "tt")
        levels = sorted((post.read_level(path) for path in post.level_files(folder)), key=lambda level: level["pin"])
        pin = np.array([level["pin"] for level in levels])
        pout = np.array([level["pout"] for level in levels])
        gain_axis.plot(pout, pout - pin, marker=".", label=f"{mode} mode")
        for name in ("vce_q1", "vce_q2", "vce_q3"):
            vce_axis.plot(pout, [level["peaks"][name] for level in levels], label=f"{name[4:].upper()}, {mode}")
    gain_axis.set_xlabel("output power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.grid(True)
    gain_axis.legend()
    vce_axis.axhline(1.6, color="k", linestyle="--", linewidth=0.8)
    vce_axis.set_xlabel("output power (dBm)")
    vce_axis.set_ylabel("peak Vce (V)")
    vce_axis.grid(True)
    vce_axis.legend(fontsize=7)
    figure.suptitle("large_high and large_low at tt, schematic")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def s_parameters(out):
    figure, (gain_axis, k_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    names = ["frequency"] + [f"{part}{i}{j}" for i in (1, 2) for j in (1, 2) for part in ("re", "im")]
    for mode in ("high", "low"):
        columns = rf.load_columns(os.path.join(RUNS, f"sp_{mode}", "tt", "sp.txt"), names)
        s = np.empty((columns["frequency"].size, 2, 2), dtype=complex)
        for i in (1, 2):
            for j in (1, 2):
                s[:, i - 1, j - 1] = columns[f"re{i}{j}"] + 1j * columns[f"im{i}{j}"]
        ghz = columns["frequency"] / 1e9
        gain_axis.plot(ghz, 20 * np.log10(np.abs(s[:, 1, 0])), label=f"S21, {mode}")
        gain_axis.plot(ghz, 20 * np.log10(np.abs(s[:, 0, 0])), linestyle=":", label=f"S11, {mode}")
        k, _ = stability.rollett(s)
        k_axis.semilogy(ghz, k, label=f"{mode} mode")
    gain_axis.axvline(rf.CARRIER_HZ / 1e9, color="k", linewidth=0.6)
    gain_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_ylabel("dB")
    gain_axis.grid(True)
    gain_axis.legend(fontsize=7)
    k_axis.axhline(1.0, color="k", linestyle="--", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    k_axis.set_ylabel("Rollett K")
    k_axis.grid(True)
    k_axis.legend(fontsize=7)
    figure.suptitle("sp_high and sp_low at tt, schematic")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    compression_curves(os.path.join(folder, "compression_tt.png"))
    s_parameters(os.path.join(folder, "sparameters_tt.png"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/plots")
