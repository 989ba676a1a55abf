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


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    for n in names:
        globals()[n]()
        print("ok", n)
