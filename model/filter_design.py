#!/usr/bin/env python3
"""loop-filter check and pump table, phase domain

usage: python3 model/filter_design.py --icp 100e-6 --kvco 60e6 40e6 --n 24.4
       python3 model/filter_design.py --table model/pump_table.txt --n 24.03 24.8
table lines: icp CORNER I0..I7 (uA), filter CORNER R2 C2 C1 R3 C3, kvco CORNER BAND KMEAN (MHz/V)
"""
import argparse
import numpy as np


def z_filter(s, r2, c2, c1, r3, c3):
    """transimpedance, pump current to VTUNE"""
    return 1.0 / ((1 + s * r3 * c3) * (s * c1 + s * c2 / (1 + s * r2 * c2)) + s * c3)


def open_loop(f, icp, kvco, n, parts):
    s = 2j * np.pi * f
    kpd = icp / (2 * np.pi)
    kv = 2 * np.pi * kvco / s
    return kpd * z_filter(s, *parts) * kv / n


def crossing(f, y, level):
    """first falling crossing of level, log-interpolated"""
    i = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    if len(i) == 0:
        raise SystemExit("filter_design: no crossing of %.2f dB in the frequency grid" % level)
    i = i[0]
    lf = np.log10(f[i]) + (level - y[i]) * (np.log10(f[i + 1]) - np.log10(f[i])) / (y[i + 1] - y[i])
    return 10 ** lf


def loop_figures(icp, kvco, n, parts):
    f = np.logspace(3, 9, 60001)
    g = open_loop(f, icp, kvco, n, parts)
    gdb = 20 * np.log10(np.abs(g))
    fc = crossing(f, gdb, 0.0)
    pm = 180.0 + np.degrees(np.angle(open_loop(fc, icp, kvco, n, parts)))
    h = g / (1 + g)
    hdb = 20 * np.log10(np.abs(h))
    peak = max(hdb.max(), 0.0)
    ipk = int(np.argmax(hdb))
    f3 = crossing(f[ipk:], hdb[ipk:], -3.0103)
    return fc, pm, f3, peak


def read_table(path):
    icp, filt, kv = {}, {}, {}
    with open(path) as f:
        for raw in f:
            w = raw.split("#")[0].split()
            if not w:
                continue
            if w[0] == "icp" and len(w) == 10:
                icp[w[1]] = np.array([float(x) for x in w[2:]]) * 1e-6
            elif w[0] == "filter" and len(w) == 7:
                filt[w[1]] = tuple(float(x) for x in w[2:])
            elif w[0] == "kvco" and len(w) == 4:
                kv.setdefault(w[1], {})[int(w[2])] = float(w[3]) * 1e6
            else:
                raise SystemExit("filter_design: unread line in %s: %s" % (path, raw.strip()))
    corners = sorted(kv)
    for c in corners:
        if c not in icp or c not in filt:
            raise SystemExit("filter_design: corner %s lacks its icp or filter line" % c)
    bands = sorted(set.intersection(*[set(kv[c]) for c in corners]))
    if not bands:
        raise SystemExit("filter_design: no band has a gain at every corner")
    return corners, bands, icp, filt, kv


def pump_table(path, n, design=100e-6 * 60e6):
    corners, bands, icp, filt, kv = read_table(path)
    table = {}
    for b in bands:
        worst = [max(abs(icp[c][k] * kv[c][b] / design - 1) for c in corners) for k in range(8)]
        table[b] = int(np.argmin(worst))
    print("icp_table = %s" % " ".join(str(table[b]) for b in bands))
    for b in bands:
        print("band %2d code %d: " % (b, table[b]) + ", ".join(
            "%s %.0f uA x %.1f MHz/V = %+.1f %%" % (c, icp[c][table[b]] * 1e6, kv[c][b] / 1e6,
                                                    100 * (icp[c][table[b]] * kv[c][b] / design - 1))
            for c in corners))
    for c in corners:
        prod = {b: icp[c][table[b]] * kv[c][b] for b in bands}
        print("spread_%s_pct = %+.1f %+.1f" % (c, 100 * (min(prod.values()) / design - 1),
                                                100 * (max(prod.values()) / design - 1)))
        picks = (("gain_hi", max(bands, key=lambda b: kv[c][b])), ("gain_lo", min(bands, key=lambda b: kv[c][b])),
                 ("prod_hi", max(prod, key=prod.get)), ("prod_lo", min(prod, key=prod.get)))
        for tag, b in picks:
            for nn in n:
                fc, pm, f3, peak = loop_figures(icp[c][table[b]], kv[c][b], nn, filt[c])
                print("%s %s: band %d, Icp %.0f uA, Kvco,I %.1f MHz/V, N %.2f: crossover %.3f MHz, PM %.1f deg, "
                      "-3 dB %.3f MHz, peaking %.2f dB" % (c, tag, b, icp[c][table[b]] * 1e6, kv[c][b] / 1e6, nn,
                                                           fc / 1e6, pm, f3 / 1e6, peak))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--icp", type=float, default=100e-6, help="pump current, A")
    ap.add_argument("--kvco", type=float, nargs="+", default=[60e6, 40e6], help="VCO gain at I, Hz/V (highest first)")
    ap.add_argument("--n", type=float, nargs="+", default=[24.4], help="division ratio, I frequency / reference (the table takes several)")
    ap.add_argument("--r2", type=float, default=18e3)
    ap.add_argument("--c2", type=float, default=60e-12)
    ap.add_argument("--c1", type=float, default=3e-12)
    ap.add_argument("--r3", type=float, default=5e3)
    ap.add_argument("--c3", type=float, default=1.5e-12)
    ap.add_argument("--table", help="per-band gains, pump currents and filters by corner: print the ICP table")
    a = ap.parse_args()
    if a.table:
        pump_table(a.table, a.n)
        return
    a.n = a.n[0]
    parts = (a.r2, a.c2, a.c1, a.r3, a.c3)

    fz = 1 / (2 * np.pi * a.r2 * a.c2)
    fp2 = 1 / (2 * np.pi * a.r2 * a.c1 * a.c2 / (a.c1 + a.c2))
    fp3 = 1 / (2 * np.pi * a.r3 * a.c3)
    print("zero_khz = %.4g" % (fz / 1e3))
    print("pole2_mhz = %.4g" % (fp2 / 1e6))
    print("pole3_mhz = %.4g" % (fp3 / 1e6))

    gains = sorted(a.kvco, reverse=True)
    names = {0: "_hi", len(gains) - 1: "_lo"} if len(gains) > 1 else {0: ""}
    for k, kv in enumerate(gains):
        tag = names.get(k, "_%d" % k)
        fc, pm, f3, peak = loop_figures(a.icp, kv, a.n, parts)
        for name, val in (("kvco_mhz_per_v", kv / 1e6), ("crossover_mhz", fc / 1e6),
                          ("phase_margin_deg", pm), ("bw3db_mhz", f3 / 1e6), ("peaking_db", peak)):
            if not np.isfinite(val):
                raise SystemExit("filter_design: %s%s is not finite" % (name, tag))
            print("%s%s = %.4g" % (name, tag, val))


if __name__ == "__main__":
    main()
