#!/usr/bin/env python3
"""loop noise budget at I and integrated jitter, an estimate, doc/notes/noise.md

usage: python3 model/noise_budget.py --corner tt --locks LOCKS --pump PUMP --vco VCO --t-rst 3.1e-10 --temp 27
           --r2 R2 --c2 C2 --c1 C1 --r3 R3 --c3 C3 [--plot FILE.png]
LOCKS: label icp_A kvco_I_Hz_per_V N icp_code; PUMP: code up|dn S(10k) .. S(100M); VCO: label f0_hz white_1m lf_10k lf_100k lf_1m
prints jitter_ps = X for each lock
"""
import argparse
import sys

import numpy as np

K_B = 1.380649e-23
F1, F2 = 1e4, 1e7


def die(msg):
    print("noise_budget: " + msg)
    sys.exit(1)


def finite(name, x):
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        die("%s is missing or not finite" % name)
    return x


def z_filter(s, r2, c2, c1, r3, c3):
    """CPOUT current to VTUNE"""
    return 1.0 / ((1 + s * r3 * c3) * (s * c1 + s * c2 / (1 + s * r2 * c2)) + s * c3)


def z_resistors(s, r2, c2, c1, r3, c3):
    """VTUNE per current across R2 and R3"""
    out = []
    for k in range(len(s)):
        y = s[k]
        Y = np.array([[y * c1 + 1 / r2 + 1 / r3, -1 / r2, -1 / r3],
                      [-1 / r2, 1 / r2 + y * c2, 0],
                      [-1 / r3, 0, 1 / r3 + y * c3]], dtype=complex)
        v2 = np.linalg.solve(Y, np.array([-1, 1, 0], dtype=complex))   # current from a into m
        v3 = np.linalg.solve(Y, np.array([-1, 0, 1], dtype=complex))   # current from a into b
        out.append((v2[2], v3[2]))
    out = np.array(out)
    return out[:, 0], out[:, 1]


def mash2_error(frac, n=8192):
    """MASH timing error in I periods, fixed seed"""
    m = 1 << 20
    x = int(round(frac * m))
    a1 = a2 = 0
    c1p = 0
    rng = np.random.default_rng(1)
    dith = rng.integers(0, 2, n)
    e, acc = [], 0.0
    for k in range(n):
        a1 += x + int(dith[k])
        c1 = a1 >> 20
        a1 &= m - 1
        a2 += a1
        c2 = a2 >> 20
        a2 &= m - 1
        y = c1 + c2 - c1p
        c1p = c2
        acc += y - frac
        e.append(acc)
    e = np.array(e[256:])
    return e - e.mean()


def records(path):
    """table words"""
    with open(path) as f:
        for raw in f:
            w = raw.split("#")[0].split()
            if w:
                yield w


def read_vco(path):
    out = {}
    try:
        for w in records(path):
            v = finite("the VCO noise of %s" % w[0], [float(x) for x in w[1:6]])
            if len(v) != 5:
                die("%s: the line for %s has %d values, not 5" % (path, w[0], len(v)))
            out[w[0]] = dict(f0=v[0], lw=v[1], lf=v[2:5])
    except (OSError, ValueError, IndexError) as ex:
        die("cannot read %s: %s" % (path, ex))
    return out


def l_vco(f, t):
    """vco phase noise, 1/Hz"""
    lw = 10 ** (t["lw"] / 10) * (1e6 / f) ** 2
    fo = np.log10([1e4, 1e5, 1e6])
    lf_db = np.interp(np.log10(np.minimum(f, 1e6)), fo, t["lf"],
                      left=None, right=None)
    lo = f < 1e4
    slope = (t["lf"][1] - t["lf"][0]) / 1.0
    lf_db = np.where(lo, t["lf"][0] + slope * (np.log10(f) - 4), lf_db)
    lf = 10 ** (lf_db / 10) * np.where(f > 1e6, (1e6 / f) ** 2, 1.0)
    return lw + lf


def budget(f, icp, kv, n, parts, pump, t_rst, temp, fref, lref_dbc, vco, frac):
    s = 2j * np.pi * f
    z = z_filter(s, *parts)
    kvs = 2 * np.pi * kv / s
    g = icp / (2 * np.pi) * z * kvs / n
    h = g / (1 + g)
    e = 1 / (1 + g)
    fi = n * fref
    src = {}
    src["reference"] = 10 ** (lref_dbc / 10) * n ** 2 * np.abs(h) ** 2
    E = mash2_error(frac)
    ti = 1 / fi
    d_up = (t_rst + np.mean(np.maximum(E, 0)) * ti) * fref
    d_dn = (t_rst + np.mean(np.maximum(-E, 0)) * ti) * fref
    s_cp = sum(d * d * pump[k + " lf"] + d * pump[k + " w"] for k, d in (("up", d_up), ("dn", d_dn)))
    src["pump"] = s_cp * (2 * np.pi / icp) ** 2 * n ** 2 * np.abs(h) ** 2 / 2
    zr2, zr3 = z_resistors(s, *parts)
    kt4 = 4 * K_B * (temp + 273.15)
    src["filter R"] = (kt4 / parts[0] * np.abs(zr2) ** 2 + kt4 / parts[3] * np.abs(zr3) ** 2) * np.abs(kvs * e) ** 2 / 2
    src["MASH-2"] = (2 * np.pi) ** 2 / (12 * fref) * (2 * np.sin(np.pi * f / fref)) ** 2 * np.abs(h) ** 2
    src["VCO"] = l_vco(f, vco) / 4 * (2 * fi / vco["f0"]) ** 2 * np.abs(e) ** 2
    for k, v in src.items():
        finite("the %s noise" % k, v)
    return src, fi, (d_up, d_dn)


def jitter(f, l, fi):
    sel = (f >= F1) & (f <= F2)
    x, y = f[sel], l[sel]
    var = 2 * np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))
    return np.sqrt(var) / (2 * np.pi * fi)


def read_pump(path):
    p = {}
    try:
        for w in records(path):
            p[(int(w[0]), w[1])] = finite("pump noise code %s %s" % (w[0], w[1]), [float(x) for x in w[2:]])
    except (OSError, ValueError, IndexError) as ex:
        die("cannot read %s: %s" % (path, ex))
    return p


def pump_at(p, code, f):
    out = {}
    for d in ("up", "dn"):
        if (code, d) not in p or len(p[(code, d)]) != 5:
            die("no %s noise of the pump at ICP code %d" % (d, code))
        sp = p[(code, d)] ** 2
        s = 10 ** np.interp(np.log10(f), np.log10([1e4, 1e5, 1e6, 1e7, 1e8]), np.log10(sp))
        out[d + " w"] = sp[-1] * np.ones_like(f)
        out[d + " lf"] = np.maximum(s - sp[-1], 0.0)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--locks", required=True)
    ap.add_argument("--pump", required=True)
    ap.add_argument("--t-rst", type=float, required=True, help="the PFD's reset pulse, s")
    ap.add_argument("--temp", type=float, required=True, help="degrees C")
    ap.add_argument("--vco", required=True, help="the VCO's phase noise at each lock")
    ap.add_argument("--fref", type=float, default=100e6)
    ap.add_argument("--ref-dbc", type=float, default=-140.0)
    ap.add_argument("--r2", type=float, required=True)
    ap.add_argument("--c2", type=float, required=True)
    ap.add_argument("--c1", type=float, required=True)
    ap.add_argument("--r3", type=float, required=True)
    ap.add_argument("--c3", type=float, required=True)
    ap.add_argument("--plot", help="phase noise by source at the highest Icp x gain lock, PNG")
    ap.add_argument("--run", default="", help="the run the inputs come from, named in the plot's title")
    a = ap.parse_args()
    for k in ("t_rst", "temp", "fref", "ref_dbc", "r2", "c2", "c1", "r3", "c3"):
        finite("--" + k.replace("_", "-"), getattr(a, k))
    if a.t_rst <= 0 or a.t_rst > 5e-9:
        die("--t-rst %.3g s is not a reset pulse" % a.t_rst)
    parts = (a.r2, a.c2, a.c1, a.r3, a.c3)
    vcos = read_vco(a.vco)
    pump = read_pump(a.pump)
    locks = []
    try:
        with open(a.locks) as fh:
            for raw in fh:
                w = raw.split("#")[0].split()
                if w:
                    v = finite("lock %s" % w[0], [float(x) for x in w[1:5]])
                    locks.append((w[0], v[0], v[1], v[2], int(v[3])))
    except (OSError, ValueError, IndexError) as ex:
        die("cannot read %s: %s" % (a.locks, ex))
    if not locks:
        die("no lock point in %s" % a.locks)
    f = np.logspace(3, 8, 1001)
    print("# noise budget at %s (an estimate): reference %.0f dBc/Hz flat at %.0f MHz (assumed), the VCO at each "
          "lock from the bench's runs, filter R2 %.0f, C2 %.4g, C1 %.4g, R3 %.0f, C3 %.4g (measured) at %.0f C"
          % (a.corner, a.ref_dbc, a.fref / 1e6, a.r2, a.c2, a.c1, a.r3, a.c3, a.temp))
    best = None
    for label, icp, kv, n, code in locks:
        if icp <= 0 or kv <= 0 or n < 20 or n > 30:
            die("lock %s: Icp %.3g A, gain %.3g Hz/V, N %.3g are not a lock point" % (label, icp, kv, n))
        if label not in vcos:
            die("no VCO noise for lock %s" % label)
        vco = vcos[label]
        src, fi, duty = budget(f, icp, kv, n, parts, pump_at(pump, code, f), a.t_rst, a.temp, a.fref,
                               a.ref_dbc, vco, n - np.floor(n))
        tot = sum(src.values())
        jt = jitter(f, tot, fi)
        parts_ps = ", ".join("%s %.3f" % (k, 1e12 * jitter(f, v, fi)) for k, v in src.items())
        pn1 = 10 * np.log10(l_vco(np.array([1e6]), vco)[0])
        print("# %s: VCO %.2f dBc/Hz at 1 MHz (f0 %.4f GHz, the bench's own); Icp %.1f uA, %.1f MHz/V at I, N %.2f; "
              "pump on %.2f %% (UP) %.2f %% (DN); ps: %s; total %.3f"
              % (label, pn1, vco["f0"] / 1e9, icp * 1e6, kv / 1e6, n, 100 * duty[0], 100 * duty[1], parts_ps, jt * 1e12))
        if best is None or icp * kv > best[0]:
            best = (icp * kv, label, src, fi, jt)
        print("jitter_ps = %.6g" % (jt * 1e12))
    _, label, src, fi, jt = best
    print("# highest Icp x gain: %s, %.3f ps; at 100 kHz / 1 MHz / 10 MHz (dBc/Hz): %s" % (label, jt * 1e12, "; ".join(
        "%s %.1f %.1f %.1f" % (k, *(10 * np.log10(np.interp([1e5, 1e6, 1e7], f, v)))) for k, v in src.items())))
    if a.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        for k, v in src.items():
            ax.semilogx(f, 10 * np.log10(v), label=k)
        ax.semilogx(f, 10 * np.log10(sum(src.values())), "k", lw=2, label="total")
        ax.axvspan(F1, F2, color="0.93", zorder=0)
        ax.set_xlim(1e3, 1e8)
        ax.set_ylim(-170, -70)
        ax.set_xlabel("offset from the carrier (Hz)")
        ax.set_ylabel("phase noise at I (dBc/Hz)")
        ax.set_title("%s, %s: %.2f ps over 10 kHz..10 MHz (estimate)%s" % (a.corner, label, jt * 1e12, "\n" + a.run if a.run else ""), fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(a.plot)


if __name__ == "__main__":
    main()
