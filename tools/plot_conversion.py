#!/usr/bin/env python3
"""Plot one conversion's waveform for the datasheet: the integrator's output OUT with VG and the
threshold VTH, and the phases (reset, window, coarse, fine), from the file that
`python3 -m kiestep.convert --wave FILE` writes.

    python3 tools/plot_conversion.py WAVE_FILE PNG_FILE "title"

The PNG it writes is a generated file (doc/img/), committed with this generator.
"""
import sys

import numpy as np


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.loadtxt(sys.argv[1])
    names = ["out", "vg", "vth", "rstn", "win", "cen", "fen", "done"]
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        sys.exit(f"plot_conversion: {sys.argv[1]} does not hold the {len(names)} waves expected")
    t = data[:, 0] * 1e6
    w = {n: data[:, 2 * i + 1] for i, n in enumerate(names)}
    vdd = max(w["rstn"].max(), 1e-3)
    fig, (ax, axp) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                  gridspec_kw={"height_ratios": [3, 1]})
    ax.plot(t, w["out"], label="OUT", lw=1.2)
    ax.plot(t, w["vth"], label="VTH", lw=0.9)
    ax.plot(t, w["vg"], label="VG", lw=0.9)
    ax.set_ylabel("V")
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(sys.argv[3], fontsize=9)
    ax.grid(alpha=0.3)
    for k, (n, lab) in enumerate([("rstn", "RSTN"), ("win", "WIN"), ("cen", "CEN"),
                                  ("fen", "FEN"), ("done", "DONE")]):
        axp.plot(t, w[n] / vdd * 0.8 + k, lw=0.9)
        axp.text(t[0], k + 0.2, lab, fontsize=7)
    axp.set_yticks([])
    axp.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
