#!/usr/bin/env python3
"""fit of tb/pll_model.sv's vco to the tt band table of doc/notes/vco.md

f = 1 / (2 pi sqrt(L C)), C = C_FIX + C_BANK (15 - band) - K_VAR (VTUNE - 0.9) + C_AMP AMP
usage: python3 tb/vco_fit.py
"""
import math
import re
import sys

import numpy as np

L = 1.2e-9
VT = [0.4, 0.65, 0.9, 1.15, 1.4]
PUSH_HZ, F_CAL_HZ, C_CODES = 7.57e6, 4.8694e9, 10   # push at band 7, AMP 40 to 30


def table(path):
    rows = []
    for line in open(path):
        m = re.match(r"^#\s+(\d+)\s+((?:\d\.\d+\s+){5})\|\s+[\d.]+\s+[\d.]+\s+\|\s+(\d+)\s*$", line)
        if m:
            rows.append((int(m.group(1)), [float(x) * 1e9 for x in m.group(2).split()], int(m.group(3))))
    if len(rows) != 16:
        sys.exit("vco_fit: found %d band rows in %s, want 16" % (len(rows), path))
    return rows


def main():
    rows = table(sys.argv[1] if len(sys.argv) > 1 else "doc/notes/vco.md")
    c_cal = 1.0 / ((2 * math.pi * F_CAL_HZ) ** 2 * L)
    c_amp = c_cal * 2 * PUSH_HZ / F_CAL_HZ / C_CODES
    a, y = [], []
    for band, fs, code in rows:
        for v, f in zip(VT, fs):
            a.append([1.0, 15 - band, -(v - 0.9)])
            y.append(1.0 / ((2 * math.pi * f) ** 2 * L) - c_amp * code)
    # least squares, push taken out
    x, *_ = np.linalg.lstsq(np.array(a), np.array(y), rcond=None)
    c_fix, c_bank, k_var = x
    err = 0.0
    for band, fs, code in rows:
        for v, f in zip(VT, fs):
            c = c_fix + c_bank * (15 - band) - k_var * (v - 0.9) + c_amp * code
            err = max(err, abs(1.0 / (2 * math.pi * math.sqrt(L * c)) - f))
    print("C_FIX %.2f fF, C_BANK %.3f fF, K_VAR %.3f fF/V, C_AMP %.4f fF a code; largest error %.2f MHz"
          % (c_fix * 1e15, c_bank * 1e15, k_var * 1e15, c_amp * 1e15, err / 1e6))


if __name__ == "__main__":
    main()
