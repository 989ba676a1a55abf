"""Short tests of the lane bench's own measurements: python3 tests/test_lane.py (or pytest)."""
import os
import sys
import tempfile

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


def rect_params(amp, t0_ps=0.0):
    return {"ui_ps": [1000.0], "pulse_dt_ps": [10.0], "pulse_t0_ps": [t0_ps], "pulse_v": [amp] * 100}


def test_model_eye_known_answer():
    tx = gen_tx.tx("lane", 184)
    e = lane.model_eye(rect_params(0.2), tx)
    assert abs(e["height_mv"] - 400.0) < 0.5
    assert e["width_ui"] > 0.97
    e2 = lane.model_eye(rect_params(0.4, 1500.0), tx)
    assert abs(e2["height_mv"] - 800.0) < 1.0
    assert abs(e2["delay_s"] - 1.5e-9) < 0.02e-9


def test_model_eye_isi():
    # one-pole pulse, tau 0.3 UI: the worst 1 sits 2 e^(-1/tau) / (1 + e^(-1/tau)) below the full level
    tx = gen_tx.tx("lane", 184)
    t = np.arange(3000) * 10e-12

    def step(x):
        return np.where(x > 0, 1 - np.exp(-x / 0.3e-9), 0.0)

    pulse = 0.2 * (step(t - 1e-9) - step(t - 2e-9))
    p = {"ui_ps": [1000.0], "pulse_dt_ps": [10.0], "pulse_t0_ps": [0.0], "pulse_v": list(pulse)}
    q = np.exp(-1 / 0.3)
    want = 400.0 * (1 - 2 * q / (1 + q))
    assert abs(lane.model_eye(p, tx)["height_mv"] - want) < 2.0


def test_model_eye_rejects_other_ui():
    tx = gen_tx.tx("lane", 184)
    p = rect_params(0.2)
    p["ui_ps"] = [800.0]
    assert fails(lane.model_eye, p, tx)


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


def test_read_params():
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "p.txt")
        with open(path, "w") as fh:
            fh.write("# comment\ncorner tt\nui_ps 1000\npulse_dt_ps 5\npulse_t0_ps 100 # trailing\npulse_v 0 0.1 0.2\n")
        p = lane.read_params(path)
        assert p["corner"] == ["tt"] and p["pulse_v"] == [0.0, 0.1, 0.2] and p["pulse_t0_ps"] == [100.0]
        with open(path, "w") as fh:
            fh.write("corner tt\nui_ps 1000\npulse_dt_ps 5\npulse_v 0 0.1\n")
        assert fails(lane.read_params, path)
        assert fails(lane.read_params, os.path.join(d, "missing.txt"))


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


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    for n in names:
        globals()[n]()
        print("ok", n)
