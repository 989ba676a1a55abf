#!/usr/bin/env python3
"""detector_curves.py: open-loop lock points of timing detectors on the generated links.

For a sample phase p (sample k at k*T + p UI) the slots are placed at a phase offset
d from the ideal (mid slots on the crossing of a transition after a long run), the
detector output is averaged over a PRBS7 stream, and the lock point is the zero of that
curve nearest d = 0.  Sweeping p over one sample gives the lock point against mu; the
figure is its largest distance from its mean (bias) and the mean itself.  Floating
point throughout, so it shows what the structure allows, not the RTL's rounding.

Interpolators: q3 (3-point quadratic, basepoint at or before the slot, with the 3-tap
precompensation k), pp4 (4-point piecewise-parabolic, alpha = 1/2), sinc16 (16-tap
windowed sinc).  Detectors: gardner (y[k] - y[k-2]) y[k-1], decision 8 (d[k] - d[k-2])
y[k-1].
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_codes import lane_crossing, waveform, waveform_pulse  # noqa: E402
from gen_tx import prbs7  # noqa: E402

LINKS = {"case": (120.0, 0.5), "edge": (300.0, 0.1)}   # mV, tau in UI


def levels(v, quantise):
    if not quantise:
        return v / 25.0
    ones = sum((v > (i - 3) * 50.0).astype(int) for i in range(7))
    return (2 * ones - 7).astype(float)


def interpolate(x, s, kind):
    m = np.floor(s).astype(int)
    mu = np.floor((s - m) * 64) / 64
    if kind == "q3":
        c1 = (x[m + 1] - x[m - 1]) / 2
        c2 = (x[m + 1] + x[m - 1]) / 2 - x[m]
        return x[m] + mu * (c1 + mu * c2)
    if kind == "pp4":
        c1 = (-x[m - 1] - x[m] + 3 * x[m + 1] - x[m + 2]) / 2
        c2 = (x[m - 1] - x[m] - x[m + 1] + x[m + 2]) / 2
        return x[m] + mu * (c1 + mu * c2)
    y = 0.0
    for o in range(-7, 9):
        d = mu - o
        y = y + np.sinc(d) * (0.5 + 0.5 * np.cos(np.pi * d / 8)) * x[m + o]
    return y


def lock_point(x, spacing, p, crossing, kind, detector, nbits):
    n = np.arange(30, nbits - 30)
    ds = np.linspace(-0.35, 0.35, 71)
    curve = []
    for d in ds:
        tm = n + crossing + d
        y = lambda t: interpolate(x, (t - p) / spacing, kind)  # noqa: E731
        ym, ya, yb = y(tm), y(tm + 0.5), y(tm - 0.5)
        # v_sum units: y in 1/8 level
        if detector == "decision":
            curve.append(np.mean(8 * (np.sign(ya) - np.sign(yb)) * 8 * ym))
        else:
            curve.append(np.mean(64 * (ya - yb) * ym))
    s = np.array(curve)
    i = np.where((s[:-1] <= 0) & (s[1:] > 0))[0]
    if len(i) == 0:
        return float("nan"), float("nan")
    i = i[np.argmin(abs(ds[i]))]
    slope = (s[i + 1] - s[i]) / (ds[i + 1] - ds[i])
    return ds[i] - s[i] / slope, slope


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bits", type=int, default=3000)
    ap.add_argument("--noise-mv", type=float, default=10.0)
    ap.add_argument("--phases", type=int, default=16)
    a = ap.parse_args()
    bits = prbs7(a.bits)
    runs = [
        ("case", "q3", 0, "gardner", 0.5, True), ("case", "q3", 1, "gardner", 0.5, True),
        ("case", "q3", 2, "gardner", 0.5, True), ("case", "pp4", 0, "gardner", 0.5, True),
        ("case", "pp4", 0, "decision", 0.5, True), ("case", "pp4", 0, "gardner", 0.5, False),
        ("case", "sinc16", 0, "gardner", 0.5, False), ("case", "sinc16", 0, "gardner", 0.25, False),
        ("lane", "q3", 1, "gardner", 0.5, True), ("lane", "pp4", 0, "gardner", 0.5, True),
        ("lane", "pp4", 0, "decision", 0.5, True),
        ("edge", "pp4", 0, "gardner", 0.5, True), ("edge", "pp4", 0, "decision", 0.5, True),
    ]
    print("link interpolator k detector spacing_ui quantised | lock point mean, bias (UI) | gain")
    for link, kind, k, det, spacing, quant in runs:
        crossing = lane_crossing() if link == "lane" else LINKS[link][1] * math.log(2.0)
        points, gains = [], []
        for j in range(a.phases):
            p = j * spacing / a.phases
            t = np.arange(int(a.bits / spacing)) * spacing + p
            if link == "lane":
                v = waveform_pulse(bits, 185.0, t)
            else:
                v = waveform(bits, LINKS[link][0], LINKS[link][1], t)
            v = v + np.random.default_rng(7).normal(0.0, a.noise_mv, len(v))
            x = levels(v, quant)
            if k:
                x = x + k * (2 * x - np.roll(x, 1) - np.roll(x, -1)) / 8
            point, gain = lock_point(x, spacing, p, crossing, kind, det, a.bits)
            points.append(point)
            gains.append(gain)
        z = np.array(points)
        c = np.nanmean(z)
        print("%s %s %d %s %.2f %d | %+.3f %.3f | %.0f" % (link, kind, k, det, spacing, quant, c,
                                                          np.nanmax(abs(z - c)), np.nanmean(gains)))


if __name__ == "__main__":
    main()
