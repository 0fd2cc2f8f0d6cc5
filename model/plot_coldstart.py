"""cold-start plot, VTUNE, BAND, AMP and LOCK

usage: python3 model/plot_coldstart.py WAVES.txt OUT.png "TITLE"
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    src, out, title = sys.argv[1], sys.argv[2], sys.argv[3]
    with open(src) as f:
        names = f.readline().split()
    d = np.loadtxt(src, skiprows=1)
    col = {n: d[:, k] for k, n in enumerate(names)}
    t = col["time"] * 1e6
    ten = t[np.argmax(col["v(vbias)"] > 0.5)]
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    ax[0].plot(t - ten, col["v(vtune)"], lw=0.8)
    ax[0].set_ylabel("VTUNE (V)")
    ax[1].step(t - ten, col["v(vband)"], where="post", lw=0.9, label="BAND")
    ax[1].set_ylabel("BAND")
    ax1b = ax[1].twinx()
    ax1b.step(t - ten, col["v(vamp)"], where="post", lw=0.9, color="tab:orange")
    ax1b.set_ylabel("AMP", color="tab:orange")
    ax[2].step(t - ten, col["v(vlock)"], where="post", lw=0.9, color="tab:green")
    ax[2].set_ylabel("LOCK")
    ax[2].set_xlabel("time after EN (us)")
    ax[0].set_title(title, fontsize=9)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
