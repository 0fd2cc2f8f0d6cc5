"""Plots the loop bench's transistor run: REF and FDIV, DIV - REF per locked cycle and VTUNE,
and the VTUNE response to the 1 ns REF step, transistors against the model.

Generator of doc/plots/loop_tt_lock.png and doc/plots/loop_tt_step.png. Reads the waveform file that
benches/loop.tcl's transistor run writes (closed/closed.txt in the bench's run folder: ten locked cycles,
the step, ten more) and the bench's command.log beside it:

    python3 benches/plot_loop.py build/out-loop-tt/spec/loop/tt doc/plots/loop_tt_lock.png doc/plots/loop_tt_step.png "RUN"

RUN names the run in the titles (the commit and how it was run). The 1 ns REF step is found in the
waveform (the one REF period that is not 10 ns) and marked on both time axes.

Needs matplotlib (not used by CI).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

run, out_lock = sys.argv[1], sys.argv[2]
out_step = sys.argv[3] if len(sys.argv) > 3 else None
run_name = sys.argv[4] if len(sys.argv) > 4 else ""


def wave(name):
    path = f"{run}/{name}/{name}.txt"
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


offsets, step = [], []
corner = "tt"
with open(f"{run}/command.log") as f:
    for line in f:
        m = re.match(r"cycle (\d+): DIV - REF ([-+]\d+\.\d+) ns", line)
        if m:
            offsets.append(float(m.group(2)))
        m = re.match(r"step cycle\s+(\d+): transistors\s+([-+]\d+\.\d+) mV, model\s+([-+]\d+\.\d+) mV", line)
        if m:
            step.append((int(m.group(1)), float(m.group(2)), float(m.group(3))))
m = re.search(r"/loop/(\w+)/?$", run)
if m:
    corner = m.group(1)

col = wave("closed")
t = col["time"] * 1e9
vref = col["v(ref)"]
mid = 0.5 * vref.max()
up = np.nonzero((vref[:-1] < mid) & (vref[1:] >= mid))[0]
edges = t[up] + (mid - vref[up]) / (vref[up + 1] - vref[up]) * (t[up + 1] - t[up])
periods = np.diff(edges)
odd = np.nonzero(np.abs(periods - 10.0) > 0.5)[0]
t_step = edges[odd[0] + 1] if len(odd) else None
if t_step is None:
    sys.exit("plot_loop.py: no REF period other than 10 ns in the waveform: the step was not found")
fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=False)
ax[0].plot(t, col["v(ref)"], label="REF")
ax[0].plot(t, col["v(fdiv)"], label="FDIV")
ax[0].set_ylabel("V")
ax[0].set_xlabel("time (ns)")
ax[0].legend(loc="upper left", fontsize=8)
ax[0].set_title(f"Channel 26 transmit, transistors at {corner}, from the settled model state\n{run_name}", fontsize=9)
ax[1].bar(range(1, len(offsets) + 1), offsets)
ax[1].axhline(1.0, color="r", lw=0.8)
ax[1].axhline(-1.0, color="r", lw=0.8)
ax[1].set_ylabel("DIV - REF (ns)")
ax[1].set_xlabel("reference cycle after the aligned start")
ax[2].plot(t, col["v(vtune)"])
for a in (ax[0], ax[2]):
    a.axvline(t_step, color="k", ls=":", lw=1.0)
ax[0].annotate("1 ns REF step", (t_step, 0.5 * mid), xytext=(4, 0), textcoords="offset points", fontsize=8)
ax[2].set_ylabel("VTUNE (V)")
ax[2].set_xlabel("time (ns)")
fig.tight_layout()
fig.savefig(out_lock, dpi=80)

if out_step and step:
    k = np.array([s[0] for s in step])
    fig, ax = plt.subplots(1, 1, figsize=(7, 3))
    ax.plot(k, [s[1] for s in step], "o-", label="transistors")
    ax.plot(k, [s[2] for s in step], "s--", label="model")
    ax.set_xlabel("REF cycle after the 1 ns step")
    ax.set_ylabel("VTUNE - pre-step mean (mV)")
    ax.set_title(f"REF-cycle means of VTUNE after a 1 ns REF step, {corner}\n{run_name}", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_step, dpi=80)
