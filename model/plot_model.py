#!/usr/bin/env python3
"""Plots of the model on a parameter file: the symbol phase error of a normal-mode run at +100 ppm, word by word,
and the lock point's bias against mu from the mu_sweep case.

Command: python3 model/plot_model.py --params build/model/peaked.txt --out doc/plots/model_peaked.png [plusargs]
(the plusargs go to model/run_model.sh, for example the loop gains)."""
import argparse
import os
import re
import subprocess
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
RUNNER = os.path.join(HERE, "run_model.sh")


def run(args):
    p = subprocess.run(["bash", RUNNER] + args, capture_output=True, text=True)
    if p.returncode != 0:
        raise SystemExit("run_model.sh %s failed:\n%s" % (" ".join(args), p.stderr[-2000:]))
    return dict(re.findall(r"^(\w+) = (\S+)$", p.stdout, re.M))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("plusargs", nargs="*")
    a = ap.parse_args()

    with tempfile.TemporaryDirectory() as d:
        trace = os.path.join(d, "trace.txt")
        fig = run(["+params=" + a.params, "+case=jitter", "+jitter_ui=40000", "+trace=" + trace] + a.plusargs)
        rows = [l.split() for l in open(trace) if not l.startswith("#")]
    sweep = run(["+params=" + a.params, "+case=mu_sweep"] + a.plusargs)

    word = [int(r[0]) for r in rows]
    state = [int(r[1]) for r in rows]
    err = [float(r[6]) for r in rows]
    mu = [float(sweep["mu_sweep_%02d_mu" % i]) for i in range(16)]
    bias = [float(sweep["mu_sweep_%02d_bias_ui" % i]) for i in range(16)]

    f, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.2))
    ax1.plot(word, err, lw=0.6)
    locked = [w for w, s in zip(word, state) if s in (4, 5)]
    if locked:
        ax1.axvline(locked[0], color="0.5", lw=0.8)
        ax1.text(locked[0], 0.45, " locked", fontsize=7, va="top")
    ax1.set_xlabel("NCO word")
    ax1.set_ylabel("symbol phase error (UI)")
    ax1.set_ylim(-0.5, 0.5)
    ax1.set_title("+100 ppm, jitter_ui_rms = %s" % fig.get("jitter_ui_rms", "?"), fontsize=9)
    ax2.plot(mu, bias, "o", ms=3)
    ax2.set_xlabel("mu of the symbol slots")
    ax2.set_ylabel("bias against the eye centre (UI)")
    ax2.set_xlim(0, 1)
    ax2.set_title("0 ppm, 16 starting phases", fontsize=9)
    for ax in (ax1, ax2):
        ax.grid(lw=0.3)
    f.tight_layout()
    f.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()
