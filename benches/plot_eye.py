"""Eye diagram at kea_th's input from a lane run; writes a small PNG for the docs.

Usage: python3 benches/plot_eye.py RUN_DIR OUT.png "caption naming the run"
RUN_DIR is one launch's folder of a lane bench run (build/signoff/.../lane/CORNER/late000 for the lane's own
phase, lateNNN for the far end launched NNN ps later): it reads lane.dat
(the transient the bench saved) and tx_lane.json (the pattern), folds the differential
T/H input over the 127 PRBS7 bits at the TX unit interval, and marks the bench's height
and width (benches/eye.py).
"""
import json
import os
import sys

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ[_v] = "1"
import numpy as np  # noqa: E402
import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402

UI = 1e-9


def main():
    run, out, caption = sys.argv[1], sys.argv[2], sys.argv[3]
    with open(os.path.join(run, "lane.dat")) as fh:
        names = fh.readline().split()
    a = np.loadtxt(os.path.join(run, "lane.dat"), skiprows=1)
    w = {n: a[:, i] for i, n in enumerate(names)}
    meta = json.load(open(os.path.join(run, "tx_lane.json")))
    bits = [int(c) for c in meta["bits"]]
    t0 = meta["t0_s"]
    first, count = 32, 127
    t = w["time"]
    v = w["v(xlane.thp)"] - w["v(xlane.thn)"]
    e = eye.eye_opening(t, v, bits, t0, UI, first=first, count=count)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    ph = np.linspace(0, 2, 201)
    for k in range(first - 1, first + count):
        ts = t0 + e["delay_s"] + (k + ph - 0.5 + e["best_phase_ui"]) * UI
        ax.plot(ph - 1, 1e3 * np.interp(ts, t, v), color="tab:blue", lw=0.5, alpha=0.35)
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the best phase (UI)")
    ax.set_ylabel("T/H input, differential (mV)")
    ax.set_title("eye at the ADC input: %.0f mVppd, %.2f UI" % (e["height_mv"], e["width_ui"]), fontsize=10)
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    main()
