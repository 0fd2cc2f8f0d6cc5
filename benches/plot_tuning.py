"""Plots the VCO's tuning curves, every band at each corner, from the vco bench's band tables.

Generator of doc/plots/vco_tuning.png. Reads the table that benches/vco.tcl prints in its command.log
(lines '# vco bench at VDD ... window LO..HI V' and '#  b | f at lo c hi | ...'), one log a corner:

    python3 benches/plot_tuning.py doc/plots/vco_tuning.png --run="RUN" \
        tt=build/signoff/katydid/spec/vco/tt/command.log \
        ss_hot=build/signoff/katydid/spec/vco/ss_hot/command.log \
        ff_cold=build/signoff/katydid/spec/vco/ff_cold/command.log

The points of a band are evenly spaced from the corner's TUNE_LO to its TUNE_HI: three (TUNE_LO, the
centre, TUNE_HI) from the bench of f6d27b0 on, five (with the quarter points) before. Dashed lines: the
specification's 4.78 and 4.98 GHz. Needs matplotlib (not used by CI).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    """Returns (window_lo, window_hi, {band: [f at the points in GHz]}); fails on a missing table."""
    lo = hi = None
    bands = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"#\s*vco bench at VDD [\d.]+ V: window ([\d.]+)\.\.([\d.]+) V", line)
            if m:
                lo, hi = float(m.group(1)), float(m.group(2))
                continue
            m = re.match(r"#\s*(\d+)\s*\|\s*([\d.\s]+)\|", line)
            if m:
                fs = [float(x) for x in m.group(2).split()]
                if len(fs) not in (3, 5):
                    sys.exit(f"{path}: band {m.group(1)} has {len(fs)} frequencies, not 3 or 5")
                bands[int(m.group(1))] = fs
    if lo is None or sorted(bands) != list(range(16)):
        sys.exit(f"{path}: no window line or not 16 bands")
    return lo, hi, bands


def main():
    out = sys.argv[1]
    args = sys.argv[2:]
    run_name = ""
    if args and args[0].startswith("--run="):
        run_name = args.pop(0)[len("--run="):]
    runs = [a.split("=", 1) for a in args]
    if not runs or any(len(r) != 2 for r in runs):
        sys.exit("usage: plot_tuning.py OUT.png [--run=RUN] CORNER=command.log ...")
    fig, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 4.2), sharey=True)
    if len(runs) == 1:
        axes = [axes]
    for ax, (corner, path) in zip(axes, runs):
        lo, hi, bands = read_table(path)
        for b in range(16):
            n = len(bands[b])
            v = [lo + k * (hi - lo) / (n - 1) for k in range(n)]
            ax.plot(v, bands[b], "-", lw=1, color=plt.cm.viridis(b / 15))
        for f in (4.78, 4.98):
            ax.axhline(f, ls="--", lw=0.8, color="k")
        ax.set_title(f"{corner}: window {lo:.2f}..{hi:.2f} V")
        ax.set_xlabel("VTUNE (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f VCO (GHz), bands 0..15")
    fig.suptitle("VCO tuning at the calibrated code, DET_EN 0 (vco bench, schematic)" + (f"; {run_name}" if run_name else ""), fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
