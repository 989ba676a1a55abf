#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicelib  # noqa: E402
import cmpnoise  # noqa: E402

SIGMA_SOURCE = 0.016       # rms of each held value of the differential source (V)
STEP = 10e-12              # trrandom hold time, well under the integration time
DELAY = 0.5e-12            # keeps the source's steps off the clock's PWL corners
SEED = 11
LEVELS = [-1.5, -0.9, -0.3, 0.3, 0.9, 1.5]   # DC inputs in predicted sigmas, one comparator each
CYCLES = 30                # decisions a comparator; the first, from the precharged state, is dropped
TOLERANCE = 0.25           # |fitted / predicted - 1|


def source_density(f):
    """One-sided density of a held Gaussian sequence: 2 sigma^2 STEP sinc^2(f STEP)."""
    return np.sqrt(2 * SIGMA_SOURCE ** 2 * STEP) * np.abs(np.sinc(f * STEP))


def predicted(tint):
    f = np.geomspace(cmpnoise.F_LOW, cmpnoise.F_HIGH, 241)
    return cmpnoise.sigma_from_psd(f, np.maximum(source_density(f), 1e-30), tint)


def decisions_deck(inc, offsets, seed):
    n = len(offsets)
    t_stop = 0.5e-9 + CYCLES * cmpnoise.T
    # rndseed leaves trrandom on a time-based stream here; the seed option fixes it
    deck = ["* kea_cmp decisions with a seeded noise source at the input", inc, ".option seed=%d" % seed,
            "vdd vdd 0 {vdd}",
            spicelib.strobe_clocks(["clk%d" % i for i in range(n)], 0.5e-9 - spicelib.CLOCK_EDGE / 2,
                                   cmpnoise.T, t_stop),
            "vcm cm 0 %s" % cmpnoise.VCM, "vrp rp 0 %s" % cmpnoise.VCM, "vrn rn 0 %s" % cmpnoise.VCM]
    for i, v in enumerate(offsets):
        deck += ["vn%d nz%d 0 dc %.6f trrandom(2 %g %g %g 0)" % (i, i, v, STEP, DELAY, SIGMA_SOURCE),
                 "ep%d inp%d cm nz%d 0 0.5" % (i, i, i), "en%d inn%d cm nz%d 0 -0.5" % (i, i, i)]
        deck += cmpnoise.cell_lines("inp%d" % i, "inn%d" % i, "clk%d" % i, "q%d" % i, "qb%d" % i, "x%d" % i)
    deck += [".control", "tran 5p %g" % t_stop]
    for i in range(n):
        for k in range(1, CYCLES):
            t_read = 0.5e-9 + k * cmpnoise.T + 0.45e-9
            deck.append("meas tran q%d_%d find v(q%d) at=%g" % (i, k, i, t_read))
            deck.append("meas tran b%d_%d find v(qb%d) at=%g" % (i, k, i, t_read))
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def fit(x, prev, ones):
    """Probit fit with one threshold after a 1, another after a 0, and a common sigma."""
    def nll(p):
        mu = np.where(prev, p[0], p[1])
        z = (x - mu) / np.exp(p[2])
        return -np.sum(np.where(ones, norm.logcdf(z), norm.logcdf(-z)))
    r = minimize(nll, [0.0, 0.0, np.log(np.std(x) + 1e-4)], method="Nelder-Mead",
                 options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
    if not r.success:
        spicelib.fail("probit fit did not converge: %s" % r.message)

    # standard error of sigma from the curvature of the likelihood
    h = np.array([1e-5, 1e-5, 1e-3])
    hess = np.zeros((3, 3))
    for i in range(3):
        for j in range(3):
            ei, ej = np.eye(3)[i] * h[i], np.eye(3)[j] * h[j]
            hess[i, j] = (nll(r.x + ei + ej) - nll(r.x + ei - ej) - nll(r.x - ei + ej) + nll(r.x - ei - ej)) / (4 * h[i] * h[j])
    sigma = float(np.exp(r.x[2]))
    return r.x[0], r.x[1], sigma, sigma * float(np.sqrt(np.linalg.inv(hess)[2, 2]))


def main():
    ap = argparse.ArgumentParser(description="The noise method against a seeded trrandom source, at tt.")
    ap.add_argument("--netlist", default=os.path.join(spicelib.CIRCUITS, "kea_cmp.sp"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "test_cmp_noise"))
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args()
    d = os.path.abspath(a.out)
    os.makedirs(d, exist_ok=True)
    spicelib.write_spiceinit(d)
    vdd, _ = cmpnoise.header("tt", None, os.path.join(d, "header.spice"), seed_option=False)
    inc = ".include %s\n.include %s\n" % (os.path.join(d, "header.spice"), os.path.abspath(a.netlist))

    # PREDICTION
    tr = cmpnoise.integration(inc, d)
    sigma_pred = predicted(tr["tint"])
    print("integration time %.1f ps, source %.1f mV rms held %g ps, seed %d"
          % (tr["tint"] * 1e12, SIGMA_SOURCE * 1e3, STEP * 1e12, a.seed))
    print("predicted sigma %.3f mV" % (sigma_pred * 1e3))

    # DECISIONS
    offsets = [k * sigma_pred for k in LEVELS]
    m = spicelib.measures(spicelib.run(decisions_deck(inc, offsets, a.seed), d, "decisions"))
    x, prev, ones, undecided = [], [], [], 0
    for i, v in enumerate(offsets):
        last = None
        for k in range(1, CYCLES):
            q, qb = m.get("q%d_%d" % (i, k)), m.get("b%d_%d" % (i, k))
            if q is None or qb is None:
                spicelib.fail("decisions printed no q or qb for comparator %d, cycle %d" % (i, k))
            if abs(q - qb) < vdd / 2:
                undecided += 1
            one = q > qb
            if last is not None:
                x.append(v)
                prev.append(last)
                ones.append(one)
            last = one
    x, prev, ones = np.array(x), np.array(prev), np.array(ones)
    mu1, mu0, sigma_fit, sigma_se = fit(x, prev, ones)
    print("decisions %d (%d ones, %d unresolved at the read), threshold after a 1 %+.3f mV, after a 0 %+.3f mV"
          % (len(x), int(np.sum(ones)), undecided, mu1 * 1e3, mu0 * 1e3))
    print("fitted sigma %.3f mV (standard error %.3f mV), fitted / predicted %.3f, tolerance %.2f"
          % (sigma_fit * 1e3, sigma_se * 1e3, sigma_fit / sigma_pred, TOLERANCE))
    if abs(sigma_fit / sigma_pred - 1) > TOLERANCE:
        print("test_cmp_noise: FAIL")
        sys.exit(1)
    print("test_cmp_noise: pass")


if __name__ == "__main__":
    main()
