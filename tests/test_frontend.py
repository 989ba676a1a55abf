"""Short tests of the front end's own measurements (benches/frontend.py, benches/compression.py, the held pulse's
cursors of benches/modelblocks.py): python3 tests/test_frontend.py (or pytest)."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import numpy as np  # noqa: E402
import frontend  # noqa: E402
import compression  # noqa: E402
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


def tone(t, amp, phase, f=compression.F0):
    """A tone with a DC part and a third harmonic on top."""
    return 0.5 + amp * np.cos(2 * np.pi * f * t + phase) + 0.3 * amp * np.cos(6 * np.pi * f * t - 1.0)


def test_fundamental():
    f = compression.F0
    # an uneven time grid past both ends of a two-period window
    t = np.sort(np.r_[np.linspace(0, 6 / f, 3001), np.random.default_rng(1).uniform(0, 6 / f, 500)])
    t0, t1 = 2 / f, 4 / f
    a = compression.fundamental(t, tone(t, 0.100, 0.3), t0, t1)
    assert abs(abs(a) - 0.100) < 1e-4 and abs(np.angle(a) - 0.3) < 1e-3
    a = compression.fundamental(t, tone(t, 0.200, 0.3), t0, t1)
    assert abs(abs(a) - 0.200) < 2e-4
    a = compression.fundamental(t, -tone(t, 0.100, 0.3) + 1.0, t0, t1)
    assert abs(abs(a) - 0.100) < 1e-4 and abs(abs(np.angle(a) - 0.3) - np.pi) < 1e-3


def test_fundamental_bad_input():
    f = compression.F0
    t = np.linspace(0, 6 / f, 3001)
    y = tone(t, 0.1, 0.0)
    assert fails(compression.fundamental, t, y, 1 / f, 2.5 / f)          # not a whole number of periods
    assert fails(compression.fundamental, t, y, 5 / f, 7 / f)            # beyond the waveform
    assert fails(compression.fundamental, t, y[:-1], 1 / f, 3 / f)       # lengths differ
    bad = y.copy()
    bad[100] = np.nan
    assert fails(compression.fundamental, t, bad, 1 / f, 3 / f)
    assert fails(compression.fundamental, t[::-1], y, 1 / f, 3 / f)      # time runs backwards


def test_compression():
    # gain 0.3 dB lower at ten times the drive; phase plays no part
    high = 1.0 * 10 ** (-0.3 / 20) * np.exp(1j)
    assert abs(compression.compression_db(0.1, 0.1, 1.0, high) - 0.3) < 1e-9
    assert abs(compression.compression_db(0.1, 0.1, 1.0, 2 * high) - (0.3 - 20 * np.log10(2))) < 1e-9
    # an expanding stage reads negative
    assert compression.compression_db(0.1, 0.1, 1.0, 1.1) < 0
    assert fails(compression.compression_db, 1.0, 1.0, 0.1, 0.1)         # drives swapped
    assert fails(compression.compression_db, 0.1, 0.0, 1.0, 1.0)         # no signal
    assert fails(compression.compression_db, -0.1, 0.1, 1.0, 1.0)
    assert fails(compression.compression_db, 0.1, np.nan, 1.0, 1.0)


def tanh_case(s, amps, periods=2, points=400):
    k = np.arange(periods * points)
    xs = [a * np.sin(2 * np.pi * periods * k / len(k)) for a in amps]
    ys = [compression.fundamental_uniform(s * np.tanh(x / s), periods) for x in xs]
    return xs, ys


def test_saturation():
    for s in (0.30, 0.60):
        xs, ys = tanh_case(s, [0.21, 0.30])
        assert abs(compression.saturation(xs, ys, 2) / s - 1) < 2e-3
    # one drive alone pins S too
    xs, ys = tanh_case(0.40, [0.25])
    assert abs(compression.saturation(xs, ys, 2) / 0.40 - 1) < 2e-3
    # a linear stage gives the top of the range
    xs, _ = tanh_case(1.0, [0.2])
    lin = [compression.fundamental_uniform(x, 2) for x in xs]
    assert abs(compression.saturation(xs, lin, 2) / (compression.S_RANGE[1] * 0.2) - 1) < 1e-9


def test_saturation_bad_input():
    xs, ys = tanh_case(0.30, [0.21, 0.30])
    assert fails(compression.saturation, xs, ys[:1], 2)                 # one fundamental short
    assert fails(compression.saturation, xs, [1.2 * y for y in ys], 2)   # the gain expands
    assert fails(compression.saturation, xs, [0.01 * y for y in ys], 2)  # beyond the range
    assert fails(compression.saturation, xs, [np.nan, ys[1]], 2)
    assert fails(compression.saturation, [xs[0][:4], xs[1]], ys, 2)


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    for n in names:
        globals()[n]()
        print("ok", n)
