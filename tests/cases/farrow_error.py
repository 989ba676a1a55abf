#!/usr/bin/env python3
"""farrow_error.py: error of kea_farrow's integer arithmetic against its exact taps.

Every pattern of six codes u[m-2..m+3] (levels -7..+7 odd) and every mu = mu6/64, for
each precompensation strength k (c = k/16).  The exact interpolant is the parabola
behind [-c, 1 + 2c, -c] in real arithmetic; kea_farrow rounds its four taps to 1/256
code and y to 1/2 level.  Printed in levels: the largest and rms error, and the range
of y, which must fit 6 bits in 1/2 level.
"""
import itertools

import numpy as np


def codes():
    u = np.array(list(itertools.product(range(8), repeat=6)))
    um2, um1, u0, u1, u2, u3 = u.T
    e0 = u0 + u1
    return e0, u1 - u0, u2 - um1, um1 + u2 - e0, um2 + u3 - e0


def rtl(k, mu6, e0, d0, d1, g1, g2):
    """y in 1/2 level as kea_farrow forms it"""
    tm = abs(mu6 - 32)
    q = mu6 * (64 - mu6)
    r0 = 16 + 3 * k
    b0 = (r0 * tm + 2) >> 2
    a1 = (r0 * q + 4096 * k + 256) >> 9
    b1 = (k * tm + 2) >> 2
    a2 = (k * q + 256) >> 9
    sign = -1 if mu6 < 32 else 1
    acc = 128 * e0 + sign * b0 * d0 - a1 * g1 - sign * b1 * d1 + a2 * g2
    return (acc - 864) >> 6


def exact(k, mu6, e0, d0, d1, g1, g2):
    """y in 1/2 level from the exact taps"""
    mu = mu6 / 64
    t, a, c = mu - 0.5, mu * (1 - mu) / 2, k / 16
    yu = e0 / 2 + (1 + 3 * c) * t * d0 - ((1 + 3 * c) * a + c / 2) * g1 - c * t * d1 + c * a * g2
    return 4 * yu - 14


def main():
    ops = codes()
    print("k | max error rms error (level) | y range (1/2 level)")
    for k in range(4):
        worst, total, n, lo, hi = 0.0, 0.0, 0, 0, 0
        for mu6 in range(64):
            y = rtl(k, mu6, *ops)
            e = (y - exact(k, mu6, *ops)) / 2
            worst = max(worst, float(abs(e).max()))
            total += float((e * e).sum())
            n += len(e)
            lo, hi = min(lo, int(y.min())), max(hi, int(y.max()))
        print("%d | %.3f %.3f | %d %+d" % (k, worst, (total / n) ** 0.5, lo, hi))


if __name__ == "__main__":
    main()
