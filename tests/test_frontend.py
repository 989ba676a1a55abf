"""Short tests of the front end's own measurements (benches/frontend.py, the held pulse's cursors of
benches/modelblocks.py): python3 tests/test_frontend.py (or pytest)."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import numpy as np  # noqa: E402
import frontend  # noqa: E402
import modelblocks  # noqa: E402


def fails(fn, *args):
    try:
        fn(*args)
    except SystemExit as e:
        return e.code != 0
    return False


def test_run_level():
    assert abs(frontend.run_level({"run_one": 0.120, "run_zero": -0.110}, "run") - 115.0) < 1e-9
    assert abs(frontend.run_level({"pad_one": 0.330, "pad_zero": -0.330}, "pad") - 330.0) < 1e-9
    # levels swapped, one of them missing, or both on one side of zero
    assert fails(frontend.run_level, {"run_one": -0.110, "run_zero": 0.120}, "run")
    assert fails(frontend.run_level, {"run_one": 0.120}, "run")
    assert fails(frontend.run_level, {"run_one": 0.120, "run_zero": 0.010}, "run")


def pulse(main, pre, post, at=3.0):
    """Three 1 UI wide triangles on the PULSE_DT grid, of heights pre, main and post a UI apart, main at AT UI."""
    k = int(round(modelblocks.UI / modelblocks.PULSE_DT))
    y = np.zeros(8 * k)
    i = int(round(at * k))
    for j, a in ((i - k, pre), (i, main), (i + k, post)):
        y[j - k // 2:j + k // 2 + 1] += a * (1 - np.abs(np.arange(-(k // 2), k // 2 + 1)) / (k / 2))
    return y


def test_cursors():
    main, pre, post = modelblocks.cursors(pulse(0.100, 0.002, -0.020))
    assert abs(main - 0.100) < 1e-12
    assert abs(pre - 2.0) < 1e-9 and abs(post + 20.0) < 1e-9
    # pre and post in the other order, and a main cursor twice as high
    main, pre, post = modelblocks.cursors(pulse(0.200, -0.020, 0.002))
    assert abs(main - 0.200) < 1e-12
    assert abs(pre + 10.0) < 1e-9 and abs(post - 1.0) < 1e-9


def test_cursors_bad_input():
    k = int(round(modelblocks.UI / modelblocks.PULSE_DT))
    # a peak less than a UI from either end of the record
    for i in (k // 2, 8 * k - k // 2):
        y = np.zeros(8 * k)
        y[i] = 0.1
        assert fails(modelblocks.cursors, y)
    assert fails(modelblocks.cursors, -pulse(0.100, 0.0, 0.0))
    y = pulse(0.100, 0.0, 0.0)
    y[10] = np.nan
    assert fails(modelblocks.cursors, y)


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    for n in names:
        globals()[n]()
        print("ok", n)
