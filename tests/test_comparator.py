"""Short tests of the trim bench's own measurements: python3 tests/test_comparator.py (or pytest)."""
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cal_summary  # noqa: E402
import comparator  # noqa: E402

MV = 1e-3
RES = 2 * comparator.SPAN / 2 ** comparator.BISECT


class Synthetic:
    """A comparator with a known threshold at each code; hysteresis moves the threshold by +-h
    with the previous decision (after a 1 up, after a 0 down), stuck holds q whatever the input."""

    def __init__(self, offsets, hysteresis=0.0, stuck=None):
        self.offsets = offsets
        self.h = hysteresis
        self.stuck = stuck
        self.last = False
        self.cycles = []

    def decide(self, code, vin):
        thr = self.offsets[code] + (self.h if self.last else -self.h)
        self.last = self.stuck if self.stuck is not None else vin > thr
        self.cycles.append((code, vin))
        return self.last


def linear(raw_mv, step_mv):
    return [(raw_mv + step_mv * (c - 8)) * MV for c in range(16)]


def raises(fn, *args):
    try:
        fn(*args)
    except comparator.Fault:
        return True
    return False


def exits_nonzero(fn, *args):
    try:
        fn(*args)
    except SystemExit as e:
        return e.code not in (0, None)
    return False


# ---- bisection ----
def test_bisect_known_thresholds():
    for thr_mv in (12.345, -20.0, 30.0, -0.03, 79.5, -79.5):
        got = comparator.bisect(Synthetic([thr_mv * MV] * 16), 8)
        assert abs(got - thr_mv * MV) <= RES / 2 + 1e-12, (thr_mv, got)


def test_bisect_resolution():
    assert RES <= 0.1 * MV
    cmp = Synthetic([5 * MV] * 16)
    comparator.bisect(cmp, 3)
    assert len(cmp.cycles) == comparator.BISECT
    assert all(code == 3 for code, _ in cmp.cycles)


def test_bisect_outside_span_fails():
    assert raises(comparator.bisect, Synthetic([85 * MV] * 16), 8)
    assert raises(comparator.bisect, Synthetic([-85 * MV] * 16), 8)
    assert raises(comparator.bisect, Synthetic([0.0] * 16, stuck=True), 8)
    assert raises(comparator.bisect, Synthetic([0.0] * 16, stuck=False), 8)


# ---- the logic's search ----
def search(offsets, **kw):
    code, fail, fifth, steps = comparator.cal_search(Synthetic(offsets, **kw))
    return code, fail, fifth, [s[0] for s in steps]


def test_threshold_beyond_the_first_span():
    got = comparator.threshold(Synthetic([-150 * MV] * 16), 8)
    assert abs(got - (-150 * MV)) <= 0.1 * MV, got
    got = comparator.threshold(Synthetic([20 * MV] * 16), 8)
    assert abs(got - 20 * MV) <= 0.1 * MV, got
    assert raises(comparator.threshold, Synthetic([250 * MV] * 16), 8)
    assert raises(comparator.threshold, Synthetic([0.0] * 16, stuck=True), 8)


def test_search_positive_offset():
    # +12 mV, 5 mV a code: 8 (+12, 0) -> 4 (-8, 1) -> 6 (+2, 0) -> 5 (-3, 1), ends at 5
    assert search(linear(12, 5)) == (5, False, False, [8, 4, 6, 5])


def test_search_negative_offset():
    # -12 mV: 8 (-12, 1) -> 12 (+8, 0) -> 10 (-2, 1) -> 11 (+3, 0), ends at 10
    assert search(linear(-12, 5)) == (10, False, False, [8, 12, 10, 11])


def test_search_ends_on_the_code_below_zero():
    # the search keeps the highest code whose threshold is below zero, not the nearest one
    for raw in (-17.0, -3.0, 0.5, 4.0, 9.0, 21.0):
        offsets = linear(raw, 4.7)
        code = search(offsets)[0]
        assert offsets[code] < 0 and (code == 15 or offsets[code + 1] > 0), (raw, code)


def test_search_end_codes():
    # design review R6 at 4.7 mV a code: +34 mV ends at 0 and is not biased there; +50 mV is
    assert search(linear(34, 4.7)) == (0, False, True, [8, 4, 2, 1, 0])
    assert search(linear(50, 4.7)) == (0, True, True, [8, 4, 2, 1, 0])
    assert search(linear(-50, 4.7)) == (15, True, True, [8, 12, 14, 15, 15])
    assert search(linear(-38, 4.7)) == (15, True, True, [8, 12, 14, 15, 15])
    assert search(linear(-30, 4.7)) == (14, False, False, [8, 12, 14, 15])


def test_search_does_not_adapt_to_the_trim_sign():
    # a trim that moves the threshold down runs away to code 0, as the logic would
    code, fail, fifth, visited = search(linear(12, -5))
    assert (code, fail, fifth, visited) == (0, True, True, [8, 4, 2, 1, 0])


# ---- memory ----
def test_memory_fault_both_orders():
    # offset +1 mV inside +-3 mV of hysteresis at code 8: each answer follows the previous decision
    for start in (False, True):
        cmp = Synthetic(linear(1, 5), hysteresis=3 * MV)
        cmp.last = start
        first, repeat = comparator.step_decisions(cmp, 8)
        assert first != repeat
        assert first == (not start) and repeat == start
        assert comparator.memory_faults([(8, first, repeat)]) == [(8, first, repeat)]
    assert comparator.memory_faults([(8, True, True), (4, False, False)]) == []


def test_repeat_follows_the_opposite_decision():
    # first answer equal to the previous decision: one forcing cycle of the opposite sign before the repeat
    cmp = Synthetic(linear(-20, 5))
    cmp.last = True
    assert comparator.step_decisions(cmp, 8) == (True, True)
    assert [v for _, v in cmp.cycles] == [0.0, -comparator.FORCE, 0.0]
    cmp = Synthetic(linear(-20, 5))
    cmp.last = False
    assert comparator.step_decisions(cmp, 8) == (True, True)
    assert [v for _, v in cmp.cycles] == [0.0, 0.0]


def test_forcing_that_does_not_force_fails():
    cmp = Synthetic(linear(0, 5), stuck=True)
    cmp.last = True
    assert raises(comparator.step_decisions, cmp, 8)


# ---- picks ----
def test_nearest_zero_both_orders():
    assert comparator.nearest_zero([-3 * MV, 2 * MV]) == 1
    assert comparator.nearest_zero([2 * MV, -3 * MV]) == 0
    assert comparator.nearest_zero([-2 * MV, 3 * MV]) == 0
    assert comparator.nearest_zero([3 * MV, -2 * MV]) == 1
    assert comparator.nearest_zero([2 * MV, -2 * MV]) == 0


def test_summary_worst_both_orders():
    assert cal_summary.worst({1: {"x": 3.0}, 2: {"x": 7.0}}, "x") == 2
    assert cal_summary.worst({1: {"x": 7.0}, 2: {"x": 3.0}}, "x") == 1
    assert abs(cal_summary.sigma([1.0, 2.0, 3.0, 4.0]) - 1.2909944) < 1e-6


# ---- ngspice's answers ----
def test_parse_decision():
    assert comparator.parse_decision(["ngspice 5 -> print dq", "dq = 1.2000e+00"], 1.2) == 1.2
    assert comparator.parse_decision(["dq = -1.19"], 1.2) == -1.19
    for bad in ([], ["dq = "], ["dq = 1.2.3"], ["dq = nan"], ["dq = 1.2", "dq = -1.2"], ["dq = 5.0"],
                ["Error: no such vector dq", "dq = 1.2"], ["qd = 1.2"], ["dq = 1.2 V"]):
        assert raises(comparator.parse_decision, bad, 1.2), bad


FAKE = r'''#!/usr/bin/env python3
import re, sys
MODE = %r
THRESHOLD = [(12.0 + 5.0 * (c - 8)) * 1e-3 for c in range(16)]
vinp, trim, cal = 0.0, [0, 0, 0, 1], True
# "halfstep": thresholds half a step (2.5 mV) higher with cal low, as kea_cmp's half unit on xa sets them
SHIFT = 2.5e-3 if MODE == "halfstep" else 0.0
if MODE == "dies":
    print("garbage at start")
    sys.exit(0)
for line in sys.stdin:
    w = line.split()
    if not w:
        continue
    if w[0] == "echo":
        print(" ".join(w[1:]), flush=True)
    elif w[0] == "alter" and w[1] == "vinp":
        vinp = float(w[2].split("=")[1])
    elif w[0] == "alter" and w[1] == "vcal":
        cal = float(w[2].split("=")[1]) > 0.5
    elif w[0] == "alter" and w[1].startswith("vtrim"):
        trim[int(w[1][5:])] = 1 if float(w[2].split("=")[1]) > 0.5 else 0
    elif w[0] == "print" and w[1] == "dq":
        code = sum(b << k for k, b in enumerate(trim))
        q = 2 * vinp > THRESHOLD[code] + (0.0 if cal else SHIFT)
        if MODE == "garbled":
            print("dq = 1.2e+00e")
        elif MODE == "silent":
            print("nothing here")
        else:
            print("dq = %%g" %% (1.2 if q else -1.2))
    elif w[0] == "quit":
        break
'''


def run_bench(mode, all_codes=None):
    """The bench end to end on a fake ngspice with a known comparator."""
    with tempfile.TemporaryDirectory() as tmp:
        fake = os.path.join(tmp, "ngspice")
        with open(fake, "w") as fh:
            fh.write(FAKE % mode)
        os.chmod(fake, 0o755)
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(tmp, name), "w").close()
        env = dict(os.environ, PATH=tmp + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=os.path.join(tmp, "run"),
                   SIGNOFF_HEADER=os.path.join(tmp, "header.spice"), SIGNOFF_NETLIST=os.path.join(tmp, "cells.spice"),
                   SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25", SIGNOFF_SEED="1")
        env.pop("KEA_CMP_ALL_CODES", None)
        if all_codes is not None:
            env["KEA_CMP_ALL_CODES"] = all_codes
        p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "comparator.py")], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=120)
    figures = {}
    for line in p.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ")
            figures[k] = float(v)
    return p.returncode, figures, p.stderr


def test_bench_end_to_end():
    rc, f, err = run_bench("ok")
    assert rc == 0, err
    # +12 mV at code 8 and 5 mV a code: the search ends at code 5 (-3 mV)
    assert abs(f["offset_raw_mv"] - 12.0) <= RES / MV
    assert f["trim_code"] == 5
    assert abs(f["offset_trimmed_signed_mv"] + 3.0) <= RES / MV
    assert abs(f["offset_trimmed_mv"] - 3.0) <= RES / MV
    assert f["memory_faults"] == 0 and f["fifth_block"] == 0 and f["end_code_fail"] == 0
    assert "bench_cpu_s" in f


def test_bench_reads_offsets_in_operation():
    rc, f, err = run_bench("halfstep")
    assert rc == 0, err
    # the search in cal still ends at code 5 (-3 mV there); in operation code 8 is at +14.5 mV, code 5 at -0.5 mV
    assert f["trim_code"] == 5
    assert abs(f["offset_raw_mv"] - 14.5) <= RES / MV
    assert abs(f["offset_trimmed_signed_mv"] + 0.5) <= RES / MV


def test_bench_every_code():
    rc, f, err = run_bench("ok", all_codes="2,1")
    assert rc == 0, err
    for c in range(16):
        assert abs(f["offset_code%d_mv" % c] - (12.0 + 5.0 * (c - 8))) <= RES / MV, c
    # +2 mV at code 6 is nearer zero than -3 mV at code 5, which the search picks
    assert f["nearest_code"] == 6 and f["trim_code"] == 5
    rc, f, err = run_bench("ok", all_codes="2,3")
    assert rc == 0 and "offset_code0_mv" not in f


def test_bench_fails_on_bad_ngspice_output():
    for mode in ("dies", "garbled", "silent"):
        rc, f, err = run_bench(mode)
        assert rc != 0, mode
        assert "offset_trimmed_mv" not in f, mode


def test_summary_fails_on_missing_figures():
    with tempfile.TemporaryDirectory() as tmp:
        d = os.path.join(tmp, "spec", "comparator", "tt_sample_1")
        os.makedirs(d)
        with open(os.path.join(d, "command.log"), "w") as fh:
            fh.write("offset_raw_mv = 1.0\noffset_trimmed_mv = 2.0\n")
        assert exits_nonzero(cal_summary.samples, tmp)


# ---- the cmp bench's derived figures ----
def cmp_function(name):
    """One function of benches/cmp.py, which runs its bench at import."""
    import ast
    path = os.path.join(ROOT, "benches", "cmp.py")
    with open(path) as fh:
        tree = ast.parse(fh.read(), path)
    found = [n for n in tree.body if isinstance(n, ast.FunctionDef) and n.name == name]
    assert len(found) == 1, name
    space = {}
    exec(compile(ast.Module(body=found, type_ignores=[]), path, "exec"), space)
    return space[name]


def test_trim_cover():
    cover = cmp_function("trim_cover")
    assert cover(-37.5, 41.0, 1) == 37.5
    assert cover(-52.0, 36.9, 1) == 36.9
    assert cover(-52.0, 36.9, 0) == 0.0
    assert cover(12.0, 40.0, 1) == -12.0


if __name__ == "__main__":
    names = [n for n in sorted(globals()) if n.startswith("test_")]
    for n in names:
        globals()[n]()
        print("ok", n)
