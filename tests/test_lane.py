"""Short tests of the lane bench's own measurements: python3 tests/test_lane.py (or pytest)."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import numpy as np  # noqa: E402
import gen_tx  # noqa: E402
import lane  # noqa: E402


def fails(fn, *args):
    try:
        fn(*args)
    except SystemExit as e:
        return e.code != 0
    return False


def fake_eye(best):
    return {"delay_s": 2e-9, "best_phase_ui": best}


def test_end_code_share():
    tx = gen_tx.tx("lane", 184)
    t0 = tx["t0"] + 2e-9 + (lane.PRE + lane.SOF) * lane.UI
    lines, ta, tb = [], [], []
    for k in range(lane.PRBS):
        # A samples at phase 0.5 (data with best phase 0.5) and reads an end code on every other bit; B samples at
        # phase 0 and always reads an end code
        lines.append((0, 0, "1111111" if k % 2 else "0001111", "0000000"))
        ta.append(t0 + (k + 0.5) * lane.UI)
        tb.append(t0 + (k + 1.0) * lane.UI)
    share, n = lane.end_code_share(lines, ta, tb, tx, fake_eye(0.5))
    assert n == lane.PRBS and abs(share - 63 / 127) < 1e-9
    share, n = lane.end_code_share(lines, ta, tb, tx, fake_eye(0.02))
    assert abs(share - 1.0) < 1e-9


def test_end_code_share_needs_samples():
    tx = gen_tx.tx("lane", 184)
    assert fails(lane.end_code_share, [], [], [], tx, fake_eye(0.5))


def test_trim_nets():
    nets = lane.trim_nets([8] * 7 + [1] * 7).split()
    assert len(nets) == 56
    assert nets[:4] == ["0", "0", "0", "thi"]
    assert nets[28:32] == ["thi", "0", "0", "0"]
    assert fails(lane.trim_nets, [16] + [8] * 13)
    assert fails(lane.trim_nets, [8] * 13)


def test_line0_sample():
    k, t_a0 = lane.line0_sample()
    # clk_adc line 0 comes from bench clk180's fall at 3.525 ns; A sampled it 550 ps before
    assert k == 3
    assert abs(lane.clk180_fall(k) - t_a0 - 0.55e-9) < 1e-12
    assert abs(t_a0 - (0.975e-9 + 2 * lane.TCLK)) < 1e-12


def test_phase_ui():
    # clk0 first rises at 0.525 ns, the far end's edges sit at 1 ns + k UI
    assert abs(lane.phase_ui(0.0) - 0.475) < 1e-9
    assert abs(lane.phase_ui(0.30e-9) - 0.775) < 1e-9
    assert abs(lane.phase_ui(0.60e-9) - 0.075) < 1e-9
    assert lane.late_tag(0.28e-9) == "late280" and lane.late_tag(0.0) == "late000"


def launch(late_ps, eye, model, errors=0):
    return {"late_ps": late_ps, "phase_ui": lane.phase_ui(late_ps * 1e-12), "eye_mv": eye, "eye_ui": eye / 300.0,
            "model_eye_mv": model, "gap_pct": 100.0 * abs(model - eye) / eye,
            "margins_ps": [400.0 - late_ps / 10, 300.0 - late_ps / 20, 350.0, 250.0 + late_ps / 5],
            "sof_found": 1, "prbs_errors": errors, "prbs_bits": 127}


def test_worst_of():
    runs = [launch(0, 282.0, 299.0), launch(300, 242.0, 299.0, errors=2), launch(340, 259.0, 250.0)]
    for order in (runs, runs[::-1]):
        w = lane.worst_of(order)
        assert abs(w["model_gap_pct"] - 100.0 * 57.0 / 242.0) < 1e-9
        assert w["model_eye_height_mv"] == 299.0 and abs(w["model_gap_phase_ui"] - 0.775) < 1e-9
        assert w["eye_height_mv"] == 242.0 and abs(w["eye_width_ui"] - 242.0 / 300.0) < 1e-12
        assert w["setup_a_ps"] == 366.0 and w["hold_a_ps"] == 283.0 and w["hold_b_ps"] == 250.0
        assert w["prbs_errors"] == 2 and w["prbs_bits"] == 381
    assert fails(lane.worst_of, [])


def kick_case(swap=False):
    """A data wave, the curves of both interleaves and a periodic part, and the wave they make."""
    mb = lane.modelblocks
    t = np.arange(0.0, 60e-9, mb.KICK_DT)
    bits = np.random.default_rng(7).integers(0, 2, 64) * 2.0 - 1.0
    held = np.convolve(np.repeat(bits, 200), np.hanning(120) / np.sum(np.hanning(120)), "same")[:len(t)] * 0.2
    tau = np.arange(int(round(mb.KICK_SPAN / mb.KICK_DT))) * mb.KICK_DT

    def curve(peak, tc):
        return np.where(tau >= mb.KICK_LEAD, peak * np.exp(-(tau - mb.KICK_LEAD) / tc), 0.0)
    kick = {"a": curve(0.40, 60e-12), "b": curve(0.25, 120e-12), "gamma": 0.3,
            "q": 2e-3 * np.sin(2 * np.pi * np.arange(int(round(mb.KICK_TCLK / mb.KICK_DT)) + 1) * mb.KICK_DT
                               / mb.KICK_TCLK),
            "dt": mb.KICK_DT}
    if swap:
        kick = dict(kick, a=kick["b"], b=kick["a"])
    sa = 0.7e-9 + np.arange(64) * mb.KICK_TCLK
    sb = sa - mb.KICK_TCLK / 2
    return t, held, mb.kick_waveform(t, held, kick, sa, sb, mb.KICK_TCLK), sa, sb, kick


def peak(c):
    return c[np.argmax(np.abs(c))]


def test_kick_fit():
    mb = lane.modelblocks
    window = (12e-9, 55e-9)
    t, held, run, sa, sb, kick = kick_case()
    k = mb.fit_kick(t, run, held, sa, sb, mb.KICK_TCLK, window)
    assert abs(peak(k["a"]) - 0.40) < 0.04 and abs(peak(k["b"]) - 0.25) < 0.025, (peak(k["a"]), peak(k["b"]))
    assert abs(k["gamma"] - 0.3) < 0.015
    assert k["resid_mv"] < 0.05 * k["rms_mv"]

    # the interleaves in the other order give the other curves
    t, held, run, sa, sb, _ = kick_case(swap=True)
    k = mb.fit_kick(t, run, held, sa, sb, mb.KICK_TCLK, window)
    assert abs(peak(k["a"]) - 0.25) < 0.025 and abs(peak(k["b"]) - 0.40) < 0.04

    # a kick of zero leaves the wave, an attenuating one shrinks it
    zero = dict(kick, a=0 * kick["a"], b=0 * kick["b"], q=0 * kick["q"])
    assert np.max(np.abs(mb.kick_waveform(t, held, zero, sa, sb, mb.KICK_TCLK) - held)) == 0.0
    sel = (t > window[0]) & (t < window[1])
    assert np.mean(np.abs(run[sel])) < np.mean(np.abs(held[sel]))

    bad = run.copy()
    bad[5000] = np.nan
    assert fails(mb.fit_kick, t, bad, held, sa, sb, mb.KICK_TCLK, window)


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    for n in names:
        globals()[n]()
        print("ok", n)
