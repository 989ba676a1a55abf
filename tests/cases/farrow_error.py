#!/usr/bin/env python3
"""farrow_error.py: error of kea_farrow's integer arithmetic against the exact parabola.

Every pattern of four codes (levels -7..+7 odd) and every mu = mu6/64.  The row 'rtl' is
kea_farrow as built (weights in 1/128 and 1/256, sum in 1/128 level, y in 1/2 level); the
row '1/8' is the earlier form (weights in 1/512 and 1/1024, y in 1/8 level).
"""
import itertools
import math

FORMS = {                      # name: sum unit, w1 and a shifts and offsets, y unit
    "rtl": (128, 6, 32, 5, 16, 2),
    "1/8": (512, 4, 8, 3, 4, 8),
}


def interpolant(form, x, m):
    unit, w_sh, w_off, a_sh, a_off, out = FORMS[form]
    xm1, x0, x1, x2 = x
    h1 = (x1 - x0) // 2
    h2 = (xm1 + x2) // 2 - x0
    w1 = (m * (192 - m) + w_off) >> w_sh
    a = (m * (64 - m) + a_off) >> a_sh
    acc = x0 * unit + 2 * w1 * h1 - a * h2
    step = unit // out
    return ((acc + step // 2) // step) / out


def main():
    levels = range(-7, 8, 2)
    print("form | max error rms error (level)")
    for form in FORMS:
        worst = total = 0.0
        n = 0
        for x in itertools.product(levels, repeat=4):
            xm1, x0, x1, x2 = x
            c1 = (-xm1 - x0 + 3 * x1 - x2) / 2
            c2 = (xm1 - x0 - x1 + x2) / 2
            for m in range(64):
                mu = m / 64
                e = interpolant(form, x, m) - (x0 + mu * (c1 + mu * c2))
                worst = max(worst, abs(e))
                total += e * e
                n += 1
        print("%s | %.3f %.3f" % (form, worst, math.sqrt(total / n)))


if __name__ == "__main__":
    main()
