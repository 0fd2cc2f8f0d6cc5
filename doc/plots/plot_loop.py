"""Plots the loop bench's transistor run: REF and FDIV edges, DIV - REF per cycle, VTUNE.

Generator of doc/plots/loop_tt_lock.png. Reads the waveform file that benches/loop.tcl's locked run writes
(closed.txt in the bench's run folder) and the bench's command.log beside it:

    python3 doc/plots/plot_loop.py build/signoff/katydid/spec/loop/tt doc/plots/loop_tt_lock.png

Needs matplotlib (not used by CI).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

run, out = sys.argv[1], sys.argv[2]
with open(f"{run}/closed.txt") as f:
    names = f.readline().split()
data = np.loadtxt(f"{run}/closed.txt", skiprows=1)
col = {n: data[:, i] for i, n in enumerate(names)}
t = col["time"] * 1e9
offsets = []
with open(f"{run}/command.log") as f:
    for line in f:
        m = re.match(r"cycle (\d+): DIV - REF ([-+]\d+\.\d+) ns", line)
        if m:
            offsets.append(float(m.group(2)))

fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=False)
ax[0].plot(t, col["v(ref)"], label="REF")
ax[0].plot(t, col["v(fdiv)"], label="FDIV")
ax[0].set_ylabel("V")
ax[0].set_xlabel("time (ns)")
ax[0].legend(loc="upper left", fontsize=8)
ax[0].set_title("Channel 26 transmit, transistors at tt, from the settled model state")
ax[1].bar(range(1, len(offsets) + 1), offsets)
ax[1].axhline(1.0, color="r", lw=0.8)
ax[1].axhline(-1.0, color="r", lw=0.8)
ax[1].set_ylabel("DIV - REF (ns)")
ax[1].set_xlabel("reference cycle after the aligned start")
ax[2].plot(t, col["v(vtune)"])
ax[2].set_ylabel("VTUNE (V)")
ax[2].set_xlabel("time (ns)")
fig.tight_layout()
fig.savefig(out, dpi=80)
