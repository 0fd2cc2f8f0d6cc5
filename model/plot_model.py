"""model lock and step plots, from make model-plots"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    d = np.loadtxt(path)
    return d[:, 0], d[:, 1], d[:, 3], d[:, 5]


def cycle_mean(t, v, tref=10e-9):
    """VTUNE REF-cycle means"""
    edges = np.arange(t[0], t[-1], tref)
    vi = np.interp(np.linspace(t[0], t[-1], int((t[-1] - t[0]) / 1e-10)), t, v)
    n = len(vi) // 100
    return edges[:n] + tref / 2, vi[: n * 100].reshape(n, 100).mean(axis=1)


def main(settle, step, out_lock, out_step, t_step=None, run_name=""):
    t, vt, vc1, vc2 = load(settle)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(t * 1e6, vc1, lw=0.4, color="0.7", label="CPOUT (C1)")
    ax.plot(t * 1e6, vt, lw=0.6, label="VTUNE (C3)")
    ax.plot(t * 1e6, vc2, lw=1.0, label="C2 node")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("model/pll_model.sp, channel 26 TX (N 24.80), example values" + ("\n" + run_name if run_name else ""), fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out_lock)

    t, vt, _, _ = load(step)
    tm, vm = cycle_mean(t, vt)
    pre = (tm > t_step - 1e-6) & (tm < t_step)
    v0 = vm[pre].mean()
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot((tm - t_step) * 1e6, (vm - v0) * 1e3, lw=1.0)
    ax.set_xlim(-1, (t[-1] - t_step) * 1e6)
    ax.set_xlabel("time after the 1 ns REF delay step (us)")
    ax.set_ylabel("VTUNE change, REF-cycle mean (mV)")
    ax.set_title("model/pll_model.sp with ref_step = 1n, example values" + ("\n" + run_name if run_name else ""), fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_step)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], float(sys.argv[5]), sys.argv[6] if len(sys.argv) > 6 else "")
