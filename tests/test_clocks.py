"""Short tests of the bench clocks (spicelib.clock_sources) and the clkbuf bench's delays: python3 tests/test_clocks.py."""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import numpy as np  # noqa: E402
import spicelib  # noqa: E402
import clkbuf  # noqa: E402


def fails(fn, *args, **kw):
    try:
        fn(*args, **kw)
    except SystemExit as e:
        return e.code != 0
    return False


def pwl_points(text, node):
    """(time, value) pairs of V<node>'s PWL, with {vdd} read as 1."""
    m = re.search(r"^V%s %s_src 0 PWL\((.*?)\)" % (node, node), text, re.S | re.M)
    assert m, node
    words = m.group(1).replace("+", " ").replace("{vdd}", "1").split()
    return np.array(words, float).reshape(-1, 2)


def mid_crossings(points):
    """50 % times of a PWL whose levels are 0 and 1, from its linear segments."""
    out = []
    for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
        if v0 != v1:
            out.append(t0 + (t1 - t0) * (0.5 - v0) / (v1 - v0))
    return np.array(out)


def test_edges_without_jitter():
    text, edges = spicelib.clock_sources([("a", 1e-9, True), ("b", 0.45e-9, False)], 1e-9, 5e-9)
    rise, fall = edges["a"]
    assert abs(fall[0] - 1e-9) < 1e-15 and abs(rise[0] - 1.5e-9) < 1e-15
    assert np.allclose(np.diff(fall), 1e-9, atol=1e-15)
    pa = pwl_points(text, "a")
    assert pa[0][1] == 1 and np.allclose(mid_crossings(pa)[:4], [1e-9, 1.5e-9, 2e-9, 2.5e-9], atol=1e-15)
    pb = pwl_points(text, "b")
    assert pb[0][1] == 0 and abs(mid_crossings(pb)[0] - 0.45e-9) < 1e-15
    assert abs(edges["b"][0][0] - 0.45e-9) < 1e-15 and abs(edges["b"][1][0] - 0.95e-9) < 1e-15

    # 30 ps from 20 % to 80 % of the linear edge
    t0, t1 = pa[1][0], pa[2][0]
    assert abs(0.6 * (t1 - t0) - 30e-12) < 1e-15

    # the source resistance and the route capacitance sit between the source and the node
    assert "Ra a_src a 100" in text and "Ca_route a 0 2e-14" in text
    assert spicelib.clock_sources([("a", 1e-9, True)], 1e-9, 3e-9)[0] == spicelib.clock_sources(
        [("a", 1e-9, True)], 1e-9, 3e-9)[0]


def test_jitter_is_seeded_and_stated():
    phases = [("a", 1e-9, True), ("b", 1e-9, True)]
    text, edges = spicelib.clock_sources(phases, 1e-9, 2001e-9, jitter=1e-12)
    again, _ = spicelib.clock_sources(phases, 1e-9, 2001e-9, jitter=1e-12)
    other, _ = spicelib.clock_sources(phases, 1e-9, 2001e-9, jitter=1e-12, seed=2)
    assert text == again and text != other
    nominal = 1e-9 + np.arange(len(edges["a"][1])) * 1e-9
    err_a = edges["a"][1] - nominal
    err_b = edges["b"][1] - nominal
    assert 0.9e-12 < np.std(err_a) < 1.1e-12 and abs(np.mean(err_a)) < 0.1e-12
    assert abs(np.corrcoef(err_a, err_b)[0, 1]) < 0.1         # a stream of its own for each phase
    assert np.allclose(mid_crossings(pwl_points(text, "a"))[1::2][:50], edges["a"][0][:50], atol=1e-16)


def test_bad_clock_requests_fail():
    assert fails(spicelib.clock_sources, [("a", 10e-12, True)], 1e-9, 3e-9)
    assert fails(spicelib.clock_sources, [("a", 1e-9, True)], 1e-9, 3e-9, jitter=60e-12)
    assert fails(spicelib.clock_sources, [("a", 1e-9, True)], 1e-9, 3e-9, jitter=-1e-12)


def test_crossings_and_delays():
    t = np.linspace(0, 10e-9, 100001)
    period = 1e-9
    phase = (t - 0.3e-9) % period
    v = np.clip((phase < period / 2) * 1.0, 0, 1)
    rise = clkbuf.crossings(t, v, 0.5, True)
    fall = clkbuf.crossings(t, v, 0.5, False)
    assert abs(rise[0] - 0.3e-9) < 1e-13 and abs(fall[0] - 0.8e-9) < 1e-13
    src_rise = rise - 230e-12
    src_fall = fall - 210e-12
    assert abs(clkbuf.delays(src_rise, rise).mean() - 230e-12) < 1e-13
    assert abs(clkbuf.delays(src_fall, fall).mean() - 210e-12) < 1e-13
    # swapped: the falls measured from the rises give the high time, not the delay
    assert abs(clkbuf.delays(src_rise, fall).mean() - 730e-12) < 1e-13
    assert fails(clkbuf.delays, src_rise[:2], rise)
    assert fails(clkbuf.delays, src_rise, np.array([]))


def test_edge_time():
    t = np.linspace(0, 10e-9, 200001)
    period = 1e-9
    phase = (t % period)
    v = np.clip(np.where(phase < period / 2, phase / 100e-12, (period - phase) / 50e-12), 0, 1)
    assert abs(clkbuf.edge_time(t, v, 1.0) - 60e-12) < 1e-13          # the slower edge, 0.6 of 100 ps
    assert fails(clkbuf.edge_time, t, np.zeros_like(t), 1.0)


def test_strobe_clocks():
    text = spicelib.strobe_clocks(["c1", "c2"], 0.2e-9, 1e-9, 2.7e-9)
    for node in ("c1", "c2"):
        p = pwl_points(text, node)
        assert p[0][1] == 0 and abs(p[1][0] - 0.2e-9) < 1e-15      # low, then the first rise starts at 0.2 ns
        assert np.allclose(mid_crossings(p)[:3], [0.225e-9, 0.725e-9, 1.225e-9], atol=1e-15)
    assert text.count("PWL(") == 2
    assert text == spicelib.strobe_clocks(["c1", "c2"], 0.2e-9, 1e-9, 2.7e-9)     # no jitter drawn


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    for n in names:
        globals()[n]()
        print("ok", n)
