"""Plots of a finished `frontend` bench run: the eye at the frontend output (and at the
pads, for the channel's closed eye) and the gain of each CTLE stage and the cascade.

    python3 benches/frontend_plot.py RUN_DIR OUT.png

RUN_DIR is the bench's run folder (build/signoff/kea_strobe.sim.frontend/spec/frontend/CORNER),
which holds tran_out.txt and ac_gain.txt; the TX pattern comes from tests/cases/gen_tx.py, as in
the bench. Nothing is simulated here.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tests", "cases"))
import eye  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print(__doc__)
        sys.exit(2)
    run, out = sys.argv[1], sys.argv[2]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import frontend  # noqa: E402  (the bench's own TX adapter)

    tx = frontend.tx_pattern()
    ui = frontend.UI
    a = np.loadtxt(os.path.join(run, "tran_out.txt"))
    t, vd, vpad = a[:, 0], a[:, 1], a[:, 5]
    g = np.loadtxt(os.path.join(run, "ac_gain.txt"))
    f = g[:, 0]

    fig, ax = plt.subplots(1, 3, figsize=(12, 3.6))
    for k, (v, title) in enumerate(((vpad, "pads (after the channel)"), (vd, "frontend output (ADC input)"))):
        e = eye.eye_opening(t, v, tx["bits"], tx["t0"], ui, tx["first"], tx["count"])
        tt = np.linspace(0, 2 * ui, 401)
        for n in range(tx["first"] - 1, tx["first"] + tx["count"] - 1):
            ts = tx["t0"] + e["delay_s"] + (n + e["best_phase_ui"] - 0.5) * ui + tt
            ax[k].plot(1e12 * tt, 1e3 * np.interp(ts, t, v), color="C0", lw=0.4)
        ax[k].set_title("%s\n%.0f mVppd, %.2f UI" % (title, e["height_mv"], e["width_ui"]), fontsize=9)
        ax[k].set_xlabel("ps")
        ax[k].set_ylabel("mV (differential)")
        ax[k].grid(alpha=0.3)
    ax[2].semilogx(f, g[:, 1], label="stage 1")
    ax[2].semilogx(f, g[:, 3], "--", label="stage 2 (T/H load)")
    ax[2].semilogx(f, g[:, 5], lw=2.5, label="cascade")
    ax[2].axvline(500e6, color="k", lw=0.5)
    ax[2].set_xlabel("Hz")
    ax[2].set_ylabel("dB")
    ax[2].set_title("CTLE gain", fontsize=9)
    ax[2].legend(fontsize=8)
    ax[2].grid(alpha=0.3, which="both")
    corner = os.path.basename(os.path.normpath(run))
    fig.suptitle("kea_frontend at %s (signoff sim signoff/kea_strobe.toml frontend --corner %s)"
                 % (corner, corner), fontsize=10)
    fig.tight_layout()
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=64)
    buf.seek(0)
    # a 48-colour palette keeps the committed PNG small
    Image.open(buf).convert("RGB").quantize(48).save(out, optimize=True)


if __name__ == "__main__":
    main()
