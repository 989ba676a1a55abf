#!/usr/bin/env python3
"""Plot the channel's SDD21 from a `channel` bench run: doc/plots/channel_loss.png.

Usage: python3 benches/plot_channel.py RUN_FOLDER [--out doc/plots/channel_loss.png]
                                       [--run "the command that made RUN_FOLDER"]
RUN_FOLDER is where benches/channel.py ran (under signoff:
build/signoff/kea_strobe.sim.channel/spec/channel/tt); the plot reads its ac_dec.txt
(.ac, 50 points a decade, pads excluded and with the 200 fF pads) and draws SDD21 in dB
from 1 MHz to 2 GHz, marking -14 dB at 500 MHz.  The title names the run.
"""
import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="run folder of the channel bench")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "channel_loss.png"))
    ap.add_argument("--run-command", default="signoff sim signoff/kea_strobe.toml channel --corner tt")
    a = ap.parse_args()
    path = os.path.join(a.run, "ac_dec.txt")
    if not os.path.exists(path):
        raise SystemExit("no %s: run the channel bench first" % path)
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != 5:
        raise SystemExit("%s: expected frequency and two complex vectors" % path)
    f = d[:, 0]
    sdd = 2 * (d[:, 1] + 1j * d[:, 2])
    sddp = 2 * (d[:, 3] + 1j * d[:, 4])
    m = f <= 2e9
    db = 20 * np.log10(np.abs(sdd))
    dbp = 20 * np.log10(np.abs(sddp))
    at500 = np.interp(500e6, f, db)

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot(f[m] / 1e9, db[m], color="tab:blue", label="SDD21, pads excluded")
    ax.plot(f[m] / 1e9, dbp[m], color="tab:orange", ls="--", label="with 200 fF pad+ESD each end")
    ax.axhline(-14.0, color="grey", lw=0.8, ls=":")
    ax.axvline(0.5, color="grey", lw=0.8, ls=":")
    ax.plot([0.5], [at500], "o", color="tab:red",
            label="%.2f dB at 500 MHz (target -14.0 +- 0.3)" % at500)
    ax.set_xlim(0, 2.0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB), 100 ohm differential")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper right", fontsize=8)
    ax.set_title("kea_channel loss (benches/channel.inc)\nrun: %s" % a.run_command, fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out, dpi=100)
    print("wrote %s (%d bytes)" % (a.out, os.path.getsize(a.out)))


if __name__ == "__main__":
    main()
