#!/usr/bin/env python3
"""logic bench cold start, channel 26 transmit, doc/plots/logic_coldstart.png

usage: make rtl-plot (needs matplotlib)
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

src, out = sys.argv[1], sys.argv[2]
run_name = sys.argv[3] if len(sys.argv) > 3 else ""
d = np.loadtxt(src, comments="#")
if d.ndim != 2 or d.shape[0] < 100:
    sys.exit("plot_coldstart: no trace in %s" % src)
t, vt, band, amp, det, hold, mrun, lock = (d[:, i] for i in range(8))
t = t - t[np.argmax(amp > 0)]          # from BIAS

fig, ax = plt.subplots(3, 1, figsize=(7.0, 5.6), sharex=True, gridspec_kw={"height_ratios": [2, 1.3, 1]})
ax[0].plot(t, vt, lw=0.8, color="C0")
ax[0].axhspan(0.4, 1.4, color="0.92", zorder=0)
ax[0].set_ylabel("VTUNE (V)")
ax[0].set_ylim(0.3, 1.5)
ax[0].set_xlim(-0.5, None)
ax[1].step(t, band, where="post", lw=0.9, color="C1", label="BAND")
ax[1].set_ylabel("BAND")
ax1b = ax[1].twinx()
ax1b.step(t, amp, where="post", lw=0.9, color="C2", label="AMP")
ax1b.set_ylabel("AMP", color="C2")
for k, (sig, name) in enumerate([(det, "DET_EN"), (mrun, "MMD_RSTN"), (1 - hold, "loop closed"), (lock, "LOCK")]):
    ax[2].fill_between(t, k, k + 0.8 * sig, step="post", color="C%d" % (3 + k), lw=0)
    ax[2].text(t[-1] * 1.01, k + 0.2, name, fontsize=7, va="bottom")
ax[2].set_yticks([])
ax[2].set_xlabel("time from BIAS_EN (us)")
t_lock = t[np.argmax(lock > 0)] if lock.max() > 0 else float("nan")
fig.suptitle("Logic bench cold start, channel 26 transmit (tb/ctrl_tb.sv, RTL + tt-fitted model): "
             "LOCK at %.2f us%s" % (t_lock, "\n" + run_name if run_name else ""), fontsize=8)
fig.tight_layout()
fig.savefig(out, dpi=110)
print("plot_coldstart: wrote %s (LOCK at %.2f us)" % (out, t_lock))
