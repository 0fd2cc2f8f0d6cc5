#!/usr/bin/env python3
"""vco phase noise from the ISF and .noise, an estimate, doc/notes/noise.md

usage: python3 model/pn_isf.py points --ref ref.txt --before T --n 16 --inner sp sn
       python3 model/pn_isf.py estimate --ref ref.txt --kick kick.txt --kicks kicks.txt --noise noise.txt
           --before T --temp 27 --lcoil 1.2e-9 --rcoil 3.68 --fref 4.9e9
"""
import argparse
import sys

import numpy as np

K_B = 1.380649e-23
WIN = 0.6e-9          # phase window before a kick
NHARM = 4             # isf fit harmonics


def die(msg):
    print("pn_isf: " + msg)
    sys.exit(1)


def load(path):
    try:
        with open(path) as f:
            names = f.readline().split()
        d = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        die("cannot read %s: %s" % (path, str(e).splitlines()[0]))
    if d.ndim != 2 or d.shape[1] != len(names) or d.shape[0] < 100 or not np.all(np.isfinite(d)):
        die("%s is not a finite waveform table" % path)
    return names, d


def crossings(t, v, rising=True):
    s = (v[:-1] < 0) & (v[1:] >= 0) if rising else (v[:-1] > 0) & (v[1:] <= 0)
    i = np.nonzero(s)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def cycle(t, vd, before):
    """rising crossings and period before 'before'"""
    up = crossings(t, vd)
    up = up[up < before]
    if len(up) < 12:
        die("fewer than 12 cycles before %.3g s" % before)
    per = np.mean(np.diff(up[-11:]))
    return up, per


def cmd_points(a):
    names, d = load(a.ref)
    cols = ["v(outp)", "v(outn)"] + ["v(xvco.%s)" % n for n in a.inner]
    for c in cols:
        if c not in names:
            die("%s has no column %s" % (a.ref, c))
    t = d[:, 0]
    vd = d[:, names.index("v(outp)")] - d[:, names.index("v(outn)")]
    up, per = cycle(t, vd, a.before)
    ta = up[-2]  # last whole cycle before the kicks
    for j in range(a.n):
        tj = ta + j * per / a.n
        vals = [np.interp(tj, t, d[:, names.index(c)]) for c in cols]
        print("POINT %d %.6f %s" % (j, 2 * np.pi * j / a.n, " ".join("%.6f" % v for v in vals)))


def fourier_fit(theta, y, nh):
    cols = [np.ones_like(theta)]
    for k in range(1, nh + 1):
        cols += [np.cos(k * theta), np.sin(k * theta)]
    A = np.array(cols).T
    c, *_ = np.linalg.lstsq(A, y, rcond=None)
    return c


def fourier_eval(c, theta):
    y = c[0] * np.ones_like(theta)
    for k in range(1, (len(c) - 1) // 2 + 1):
        y = y + c[2 * k - 1] * np.cos(k * theta) + c[2 * k] * np.sin(k * theta)
    return y


def cmd_estimate(a):
    nr, dr = load(a.ref)
    nk, dk = load(a.kick)
    for names, p in ((nr, a.ref), (nk, a.kick)):
        if "v(outp)" not in names or "v(outn)" not in names:
            die("%s lacks v(outp) or v(outn)" % p)
    tr = dr[:, 0]
    vr = dr[:, nr.index("v(outp)")] - dr[:, nr.index("v(outn)")]
    tk = dk[:, 0]
    vk = dk[:, nk.index("v(outp)")] - dk[:, nk.index("v(outn)")]
    up, per = cycle(tr, vr, a.before)
    f0 = 1.0 / per
    late = (tr > a.before - 2e-9) & (tr < a.before)
    vpp = vr[late].max() - vr[late].min()

    # kicks
    kicks = []
    try:
        with open(a.kicks) as f:
            for line in f:
                w = line.split("#")[0].split()
                if w:
                    kicks.append((float(w[0]), w[1]))
    except (OSError, ValueError, IndexError) as e:
        die("cannot read %s: %s" % (a.kicks, e))
    if len(kicks) < 20 or {k[1] for k in kicks} != {"d", "c"}:
        die("%s holds %d kicks (20 or more of both types needed)" % (a.kicks, len(kicks)))
    qline = open(a.kicks).readline()
    q = float(qline.split("q =")[1].split()[0])

    # kicked phase at every crossing
    ph_t, ph = [], []
    for rising in (True, False):
        cr = crossings(tr, vr, rising)
        ck = crossings(tk, vk, rising)
        n = min(len(cr), len(ck))
        if n < 50:
            die("too few crossings in the transients")
        dt = ck[:n] - cr[:n]
        if np.max(np.abs(dt)) > per / 4:
            die("the kicked run's crossings are %.3g s from the reference's (more than a quarter period)" % np.max(np.abs(dt)))
        ph_t.append(cr[:n])
        ph.append(-2 * np.pi * f0 * dt)
    ph_t = np.concatenate(ph_t)
    ph = np.concatenate(ph)
    tend = min(tr[-1], tk[-1])

    ups = crossings(tr, vr)
    res = {"d": [], "c": []}
    spread = 0.0
    times = [k[0] for k in kicks] + [tend]
    for i, (tki, ty) in enumerate(kicks):
        nxt = times[i + 1] if i + 1 < len(kicks) else tend
        wb = (ph_t > tki - WIN) & (ph_t < tki - 5e-12)
        wa = (ph_t > nxt - WIN) & (ph_t < nxt - 5e-12)
        if wb.sum() < 3 or wa.sum() < 3:
            die("kick %d at %.4g s: too few crossings in its windows" % (i, tki))
        spread = max(spread, np.ptp(ph[wa]), np.ptp(ph[wb]))
        dphi = ph[wa].mean() - ph[wb].mean()
        prev = ups[ups <= tki + 2e-12]
        if len(prev) == 0:
            die("kick %d has no rising crossing before it" % i)
        theta = 2 * np.pi * ((tki + 2e-12 - prev[-1]) / per % 1.0)
        res[ty].append((theta, dphi / q))

    fits = {}
    print("# ISF of the kicks (rad/C, h = phase shift / charge): type theta_deg h")
    for ty in ("d", "c"):
        th = np.array([r[0] for r in res[ty]])
        h = np.array([r[1] for r in res[ty]])
        if len(th) < 2 * NHARM + 3:
            die("%d %s kicks: too few for the fit" % (len(th), ty))
        c = fourier_fit(th, h, NHARM)
        fits[ty] = c
        rms_res = np.sqrt(np.mean((fourier_eval(c, th) - h) ** 2))
        for x, y in sorted(zip(th, h)):
            print("# isf %s %6.1f %+.4e" % (ty, np.degrees(x), y))
        print("# isf %s fit: mean %+.4e, rms %.4e rad/C, fit residual %.2e rad/C" % (ty, c[0], np.sqrt(np.mean(h ** 2)), rms_res))
        print("isf_%s_rms_rad_per_pc = %.6g" % (ty, np.sqrt(np.mean(h ** 2)) * 1e-12))
    print("isf_window_spread_mrad = %.4g" % (spread * 1e3))

    # noise table: point part S(10k) S(100k) S(1M) S(f0)
    rows = {}
    try:
        with open(a.noise) as f:
            for line in f:
                w = line.split("#")[0].split()
                if w:
                    rows[(int(w[0]), w[1])] = np.array([float(x) for x in w[2:6]])
    except (OSError, ValueError, IndexError) as e:
        die("cannot read %s: %s" % (a.noise, e))
    npts = len({k[0] for k in rows})
    if npts < 8 or len(rows) != 2 * npts:
        die("%s holds %d rows for %d points" % (a.noise, len(rows), npts))
    for k, v in rows.items():
        if len(v) != 4 or not np.all(np.isfinite(v)) or np.any(v < 0):
            die("noise point %s is not finite and positive" % (k,))
    thj = 2 * np.pi * np.arange(npts) / npts
    fo = np.array([1e4, 1e5, 1e6])
    W = 0.0
    LF = np.zeros(3)
    print("# .noise at the bias points (A/sqrt(Hz)): point theta_deg part S(10k) S(100k) S(1M) S(f0)")
    for ty in ("d", "c"):
        h = fourier_eval(fits[ty], thj)
        s = np.array([rows[(j, ty)] for j in range(npts)]) ** 2     # A^2/Hz
        for j in range(npts):
            print("# noise %2d %6.1f %s %.3e %.3e %.3e %.3e" % (j, np.degrees(thj[j]), ty, *np.sqrt(s[j])))
        W += np.mean(h ** 2 * s[:, 3]) - np.mean(h * np.sqrt(s[:, 3])) ** 2
        for i in range(3):
            LF[i] += np.mean(h * np.sqrt(s[:, i])) ** 2
    kt = K_B * (a.temp + 273.15)
    s_coil = 4 * kt * a.rcoil / ((2 * np.pi * f0 * a.lcoil) ** 2 + a.rcoil ** 2)
    hd = fourier_eval(fits["d"], np.linspace(0, 2 * np.pi, 360, endpoint=False))
    w_coil = (np.mean(hd ** 2) - np.mean(hd) ** 2) * s_coil
    W += w_coil

    def dbc(x, f):
        return 10 * np.log10(x / (2 * (2 * np.pi * f) ** 2))

    figs = [("f0_ghz", f0 / 1e9), ("vpp", vpp),
            ("pn_white_1mhz_dbc", dbc(W, 1e6)), ("pn_coil_1mhz_dbc", dbc(w_coil, 1e6)),
            ("pn_lf_10khz_dbc", dbc(LF[0], 1e4)), ("pn_lf_100khz_dbc", dbc(LF[1], 1e5)),
            ("pn_lf_1mhz_dbc", dbc(LF[2], 1e6)),
            ("pn_meas_1mhz_dbc", dbc(W + LF[2], 1e6)),
            ("pn_1mhz_dbc", dbc(W + LF[2], 1e6) + 20 * np.log10(a.fref / f0))]
    for name, v in figs:
        if not np.isfinite(v):
            die("%s is not finite" % name)
    print("# estimate: white part W %.4e rad^2/s (coil %.4e), upconverted LF(10k, 100k, 1M) %.4e %.4e %.4e rad^2/s"
          % (W, w_coil, *LF))
    print("# pn_1mhz_dbc: at 1 MHz from f0 = %.4f GHz, referred to %.3f GHz by 20 log10(%.3f / f0)"
          % (f0 / 1e9, a.fref / 1e9, a.fref / 1e9))
    for name, v in figs:
        print("%s = %.6g" % (name, v))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("points")
    p.add_argument("--ref", required=True)
    p.add_argument("--before", type=float, required=True)
    p.add_argument("--n", type=int, default=16)
    p.add_argument("--inner", nargs="*", default=[])
    e = sub.add_parser("estimate")
    for k in ("ref", "kick", "kicks", "noise"):
        e.add_argument("--" + k, required=True)
    for k in ("before", "temp", "lcoil", "rcoil", "fref"):
        e.add_argument("--" + k, type=float, required=True)
    a = ap.parse_args()
    if a.cmd == "points":
        cmd_points(a)
    else:
        for k in ("before", "temp", "lcoil", "rcoil", "fref"):
            if not np.isfinite(getattr(a, k)):
                die("--%s is not finite" % k)
        cmd_estimate(a)


if __name__ == "__main__":
    main()
