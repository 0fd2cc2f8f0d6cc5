"""linear loop check of model/pll_model.sp, step response by fixed Talbot

usage: python3 model/loop_linear.py [icp kvco_i_hz_per_v n]
"""
import sys

import numpy as np

ICP, KVI, N = 100e-6, 25e6, 24.8
FREF, DT = 100e6, 1e-9
C1, R2, C2, R3, C3 = 3e-12, 18e3, 60e-12, 5e3, 1.5e-12


def z_tune(s):
    y2 = 1 / (R2 + 1 / (s * C2))
    y3 = 1 / (R3 + 1 / (s * C3))
    return 1 / (s * C1 + y2 + y3) / (1 + s * R3 * C3)


def g_open(s, icp, kvi, n):
    return icp / (2 * np.pi) * z_tune(s) * 2 * np.pi * kvi / s / n


def talbot(f, t, m=32):
    """fixed-Talbot inverse Laplace transform"""
    r = 0.4 * m / t
    th = np.arange(1, m) * np.pi / m
    cot = 1 / np.tan(th)
    sk = r * th * (cot + 1j)
    sig = th + (th * cot - 1) * cot
    return r / m * (0.5 * np.exp(r * t) * f(r).real + np.sum((np.exp(t * sk) * f(sk) * (1 + 1j * sig)).real))


def main(icp=ICP, kvi=KVI, n=N):
    f = np.logspace(4, 8, 40000)
    g = g_open(2j * np.pi * f, icp, kvi, n)
    i = np.argmin(abs(abs(g) - 1))
    h = abs(g / (1 + g))
    j = np.nonzero(h < 1 / np.sqrt(2))[0][0]
    print(f"crossover_mhz = {f[i] / 1e6:.3f}")
    print(f"phase_margin_deg = {180 + np.angle(g[i], deg=True):.1f}")
    print(f"closed_loop_3db_mhz = {f[j] / 1e6:.3f}")
    print(f"closed_loop_peak_db = {20 * np.log10(h.max()):.2f}")

    def v(s):
        return (-2 * np.pi * FREF * DT) / s * icp / (2 * np.pi) * z_tune(s) / (1 + g_open(s, icp, kvi, n))

    for t in (0.5e-6, 1e-6, 2e-6, 4e-6):
        print(f"linear_dvtune_{t * 1e6:g}us_mv = {talbot(v, t) * 1e3:.1f}".replace(".5us", "p5us"))
    tt = np.linspace(0.02e-6, 6e-6, 600)
    vv = np.array([talbot(v, t) for t in tt])
    print(f"linear_vtune_min_mv = {vv.min() * 1e3:.1f}")
    print(f"linear_vtune_min_us = {tt[vv.argmin()] * 1e6:.2f}")


if __name__ == "__main__":
    main(*[float(a) for a in sys.argv[1:4]])
