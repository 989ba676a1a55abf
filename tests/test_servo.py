"""Short tests of the benches' threshold searches on a stand-in latch: python3 tests/test_servo.py (or pytest)."""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicelib  # noqa: E402
import modelblocks  # noqa: E402

VDD = 1.2
MV = 1e-3
FALL = 0.50e-9                 # clock's fall after the strobe
CAPTURE = 0.88e-9              # clk_adc's fall after the strobe at tt
EARLY = 0.55e-9                # the servo's early read after the strobe


class Latch:
    """q - qb after the strobe for an input x against a threshold: both outputs dip together by DIP first, then
    the difference grows as exp(t / TAU) from GAIN x (x - threshold) until it reaches the rails. Near the
    threshold the dip still leads at the clock's fall, so q - qb there has the wrong sign."""

    TAU = 45e-12
    GAIN = 1.0e-2
    DIP = -0.09
    DIP_TAU = 300e-12

    def __init__(self, threshold):
        self.threshold = threshold
        self.reads = []

    def dq(self, x, t):
        grown = self.GAIN * (x - self.threshold) * math.exp(t / self.TAU)
        grown = max(-VDD, min(VDD, grown))
        dip = self.DIP * math.exp(-t / self.DIP_TAU)
        return max(-VDD, min(VDD, grown + dip))

    def decide(self, x, t):
        self.reads.append(x)
        return spicelib.decision(self.dq(x, t), 0.0, VDD)


def bisect(latch, lo, hi, steps, t):
    b = spicelib.Bisection(lo, hi, steps)
    brackets = [(b.lo, b.hi)]
    while not b.done():
        assert b.take(latch.decide(b.x, t)), "retries spent"
        brackets.append((b.lo, b.hi))
    return b, brackets


def test_decision():
    assert spicelib.decision(1.2, 0.0, VDD) is True
    assert spicelib.decision(0.0, 1.2, VDD) is False
    assert spicelib.decision(0.62, 0.71, VDD) is None
    assert spicelib.decision(0.9, 0.31, VDD) is None


def test_late_decision_is_read_at_capture():
    """An input 10 uV above the threshold: unresolved and of the wrong sign at the clock's fall, resolved at
    the capture edge. Read at the fall by its sign it would say 0; the search reads 1."""
    latch = Latch(0.0)
    x = 0.01 * MV
    assert latch.dq(x, FALL) < 0 and spicelib.decision(latch.dq(x, FALL), 0.0, VDD) is None
    assert spicelib.decision(latch.dq(x, CAPTURE), 0.0, VDD) is True


def test_bisection_never_moves_the_wrong_way():
    for threshold in (0.0, 0.07 * MV, -0.2 * MV, 3.1 * MV):
        latch = Latch(threshold)
        b, brackets = bisect(latch, -16 * MV, 16 * MV, 10, CAPTURE)
        for lo, hi in brackets:
            assert lo <= threshold <= hi, (threshold, lo, hi)
        assert abs(b.threshold() - threshold) <= 32 * MV / 2 ** 11 + 1e-12
        assert not b.at_end()


def test_unresolved_at_capture_is_retried():
    """A threshold exactly at the first test point: still unresolved at the capture edge. The point is retried a
    quarter of the bracket away, the bracket never moves past the threshold, and it ends as narrow as ever."""
    latch = Latch(0.0)
    b, brackets = bisect(latch, -16 * MV, 16 * MV, 10, CAPTURE)
    assert b.retries >= 1
    assert latch.reads[1] == 8 * MV
    for lo, hi in brackets:
        assert lo <= 0.0 <= hi
    assert b.hi - b.lo <= 32 * MV / 2 ** 10 + 1e-12


def test_wide_metastable_window_ends_on_the_balanced_point():
    """A slow latch unresolved at capture for inputs within 0.1 mV of its threshold, wider than the final bracket:
    the search takes the unresolved point inside a narrow bracket as the threshold and never reads it as 0 or 1."""
    class Slow(Latch):
        TAU = 120e-12
        GAIN = 4.0
    latch = Slow(0.137 * MV)
    b, brackets = bisect(latch, -16 * MV, 16 * MV, 10, CAPTURE)
    for lo, hi in brackets[:-1]:
        assert lo <= latch.threshold <= hi
    assert b.done()
    assert abs(b.threshold() - latch.threshold) <= spicelib.Bisection.META * 32 * MV / 2 ** 10


def test_retries_are_limited():
    b = spicelib.Bisection(-1.0, 1.0, 4, retries=2)
    assert b.take(None) and b.take(None)
    assert not b.take(None)


def servo_measures(latch, start, steps, t_early, t_read):
    """What a servo deck prints, from the stand-in: each sample's input, q - qb held at T_EARLY and at T_READ after
    its strobe, and the run's schedule. A decision resolved early moves the input after its own sample; one
    unresolved early holds the input a sample and moves it on the decision read at T_READ, or not at all."""
    first = modelblocks.WARM - 1
    last = modelblocks.run_samples(steps)
    x = start
    xs = []
    m = {"t_strobe": 1e-9, "t_capture": 1e-9 + t_read}
    waiting = False
    taken = 0
    held = None
    for n in range(last):
        xs.append(x)
        if n < first:
            continue
        early = latch.dq(x, t_early)
        m["s_de%d" % n] = early
        m["s_wt%d" % n] = 1.0 if waiting else 0.0
        m["s_dc%d" % n] = latch.dq(x, t_read)
        if taken == len(steps):
            continue
        if waiting:
            d = spicelib.decision(held, 0.0, VDD)
            waiting = False
        else:
            d = spicelib.decision(early, 0.0, VDD)
            if d is None:
                waiting = True
                held = m["s_dc%d" % n]
                continue
        taken += 1
        if d is not None:
            x += (-steps[taken - 1] if d else steps[taken - 1]) * MV
    xs.append(x)
    for k in range(1, last + 2):
        m["s_x%d" % k] = xs[k - 1]
        m["s_held%d" % k] = 0.7 * xs[k - 1]
        m["s_cm%d" % k] = 0.9
    m["xfinal"] = x - start
    for r in modelblocks.REFS:
        m[r] = 0.7
    return m


def servo(latch, start, t_read, t_early=EARLY):
    runs = []

    def run(s, steps, attempt):
        runs.append((s, list(steps)))
        return servo_measures(latch, s, steps, t_early, t_read)

    return modelblocks.servo_search(run, start, modelblocks.SERVO_MV, VDD, "stand-in"), runs


def test_servo_reads_at_capture():
    """Thresholds a fraction of a step from the search's test points, whose decisions are still resolving at the
    clock's fall: the search ends within its last step of each."""
    for threshold in (0.1 * MV, -0.2 * MV, 0.4 * MV, 7.9 * MV, -12.3 * MV):
        latch = Latch(threshold)
        r, runs = servo(latch, 0.0, CAPTURE)
        assert len(runs) == 1
        assert abs(r["thr"] - threshold) <= 0.5 * MV + 1e-12, (threshold, r["thr"])
        for x, d in zip(r["inputs"], r["decisions"]):
            assert d == (x > threshold)


def test_servo_takes_early_decisions_at_once():
    """Decisions resolved at the early read and the same at the capture edge steer the next sample: with every
    test point well away from the threshold, the six decisions take six samples."""
    latch = Latch(-3.5 * MV)
    r, runs = servo(latch, 0.0, CAPTURE)
    assert len(runs) == 1 and r["retries"] == 0
    assert all(r["early"]), r["early"]
    first = modelblocks.WARM - 1
    assert list(r["inputs"][:-1]) == list(r["x"][first:first + len(modelblocks.SERVO_MV)])
    assert abs(r["thr"] - latch.threshold) <= 0.5 * MV + 1e-12


def test_servo_waits_for_an_unresolved_early_read():
    """The first test point 0.1 mV under the threshold is not resolved at the early read: the input is held a
    sample, and the decision read at the capture edge moves it."""
    latch = Latch(0.1 * MV)
    first = modelblocks.WARM - 1
    assert spicelib.decision(latch.dq(0.0, EARLY), 0.0, VDD) is None
    assert spicelib.decision(latch.dq(0.0, CAPTURE), 0.0, VDD) is False
    r, runs = servo(latch, 0.0, CAPTURE)
    assert len(runs) == 1
    assert r["early"][0] is False and r["decisions"][0] is False
    assert r["x"][first + 1] == r["x"][first] == 0.0
    assert abs(r["x"][first + 2] - 16 * MV) < 1e-12
    assert abs(r["thr"] - latch.threshold) <= 0.5 * MV + 1e-12


class LateFlip(Latch):
    """Resolved at the early read as if its threshold were BAND lower, and the other way at the capture edge for
    inputs within BAND under the threshold."""

    BAND = 3.0 * MV

    def dq(self, x, t):
        if t < CAPTURE and self.threshold - self.BAND < x <= self.threshold:
            return 0.8
        return Latch.dq(self, x, t)


def test_servo_never_takes_a_late_flip():
    """A decision apart at the early read that turns before the capture edge is not taken: its run is used only up
    to it, and the search either ends within its last step of the threshold or stops."""
    for threshold in (2.0 * MV, 9.5 * MV, -4.5 * MV):
        latch = LateFlip(threshold)
        runs = []
        reads = []

        def run(s, steps, attempt):
            runs.append((s, list(steps)))
            m = servo_measures(latch, s, steps, EARLY, CAPTURE)
            reads.append(modelblocks.servo_read(m, steps, VDD, "stand-in"))
            return m

        try:
            r = modelblocks.servo_search(run, 0.0, modelblocks.SERVO_MV, VDD, "stand-in")
        except SystemExit:
            r = None
        assert reads[0]["late_flips"] >= 1, threshold
        for read in reads:
            for x, d in zip(read["inputs"], read["decisions"]):
                assert d is None or d == (x > threshold), (threshold, x, d)
        if r is not None:
            assert abs(r["thr"] - threshold) <= 0.5 * MV + 1e-12, (threshold, r["thr"])


def test_servo_read_at_the_fall_never_steps_wrong():
    """The same latch read at the clock's fall leaves every decision within about 1 mV unresolved. The search
    never steps on one: it runs again from further away each time, and stops when its runs are spent."""
    threshold = 0.1 * MV
    latch = Latch(threshold)
    runs = []

    def run(s, steps, attempt):
        runs.append((s, list(steps)))
        return servo_measures(latch, s, steps, FALL, FALL)

    try:
        modelblocks.servo_search(run, 0.0, modelblocks.SERVO_MV, VDD, "stand-in")
    except SystemExit:
        pass
    else:
        raise AssertionError("a search read at the fall ended")
    assert len(runs) == modelblocks.RETRIES + 1
    assert abs(runs[1][0] - (2 * 16.0 + 0.25) * MV) < 1e-12 and runs[1][1][0] == 32.0
    for start, steps in runs[1:]:
        assert start > threshold


def test_servo_retries_an_unresolved_decision():
    """A threshold on the search's third test point (8 mV, before its 4 mV step), unresolved at the capture
    edge: the search runs again from twice that step above it with steps from 8 mV, and ends within its last
    step."""
    latch = Latch(8.0 * MV)
    r, runs = servo(latch, 0.0, CAPTURE)
    assert len(runs) == 2
    assert abs(runs[1][0] - (8.0 + 2 * 4.0 + 0.25) * MV) < 1e-12
    assert runs[1][1] == [8.0, 4.0, 2.0, 1.0, 0.5]
    assert abs(r["thr"] - 8.0 * MV) <= 0.5 * MV + 1e-12
    assert r["retries"] == 1


def test_servo_stops_on_a_step_against_its_decision():
    latch = Latch(-3.5 * MV)
    m = servo_measures(latch, 0.0, modelblocks.SERVO_MV, EARLY, CAPTURE)
    n = modelblocks.WARM + 1
    m["s_de%d" % n] = -m["s_de%d" % n]
    try:
        modelblocks.servo_read(m, modelblocks.SERVO_MV, VDD, "stand-in")
    except SystemExit:
        return
    raise AssertionError("a step against its held decision passed")


def fails(call, *args):
    try:
        call(*args)
    except SystemExit:
        return True
    return False


# kea_cmp alone: 0.49 mV at its input a mV at kea_th's, offset -1.4 mV there (the model bench's map at tt)
MAP_SLOPE = 1 / 0.49
MAP_OFFSET = -1.4 * MV
POSITIONS = [(-75.0 + 25.0 * i + 0.3 * (i == 2)) * MV for i in range(7)]


def test_map_finds_a_known_line():
    direct = [MAP_SLOPE * POSITIONS[i] + MAP_OFFSET for i in modelblocks.DIRECT]
    slope, offset, thr = modelblocks.threshold_map(POSITIONS, direct)
    assert abs(slope - MAP_SLOPE) < 1e-9 and abs(offset - MAP_OFFSET) < 1e-12, (slope, offset)
    assert abs(thr[2] - (MAP_SLOPE * POSITIONS[2] + MAP_OFFSET)) < 1e-9
    assert abs(thr[6] - 151.66 * MV) < 0.01 * MV, thr[6]
    assert abs(thr[0] + 154.46 * MV) < 0.01 * MV, thr[0]


def test_map_keeps_the_thresholds_searched_through_the_t_h():
    direct = [MAP_SLOPE * POSITIONS[i] + MAP_OFFSET for i in modelblocks.DIRECT]
    direct[2] += 0.8 * MV
    _, _, thr = modelblocks.threshold_map(POSITIONS, direct)
    assert [thr[i] for i in modelblocks.DIRECT] == direct
    assert abs(thr[5] - (MAP_SLOPE * POSITIONS[5] + MAP_OFFSET)) > 0.1 * MV


def test_map_refuses_a_missing_garbled_or_falling_input():
    direct = [MAP_SLOPE * POSITIONS[i] + MAP_OFFSET for i in modelblocks.DIRECT]
    assert fails(modelblocks.threshold_map, POSITIONS[:6], direct)
    assert fails(modelblocks.threshold_map, POSITIONS, direct[:2])
    assert fails(modelblocks.threshold_map, POSITIONS[:3] + [float("nan")] + POSITIONS[4:], direct)
    assert fails(modelblocks.threshold_map, POSITIONS[::-1], direct)
    assert fails(modelblocks.threshold_map, POSITIONS, [-x for x in direct])


def test_gap_is_the_worst_difference():
    adc = [-162.0, -106.3, -51.9, 2.2, 56.5, 110.6, 165.3]
    model = [-160.9, -106.0, -52.3, 2.5, 56.1, 112.4, 164.6]
    assert abs(modelblocks.threshold_gap(adc, model) - 1.8) < 1e-6
    assert abs(modelblocks.threshold_gap(model, adc) - 1.8) < 1e-6
    assert modelblocks.threshold_gap(adc, adc) == 0.0
    assert abs(modelblocks.threshold_gap(adc, [-x for x in adc[::-1]]) - 4.6) < 1e-6


def test_gap_refuses_a_missing_or_garbled_set():
    adc = [-162.0, -106.3, -51.9, 2.2, 56.5, 110.6, 165.3]
    assert fails(modelblocks.threshold_gap, adc, adc[:6])
    assert fails(modelblocks.threshold_gap, adc, adc[:3] + [float("nan")] + adc[4:])
    assert fails(modelblocks.threshold_gap, [], adc)


def main():
    tests = [v for k, v in sorted(globals().items()) if k.startswith("test_") and callable(v)]
    failed = 0
    for t in tests:
        try:
            t()
            print("ok   " + t.__name__)
        except AssertionError as e:
            failed += 1
            print("FAIL %s: %s" % (t.__name__, e))
    print("%d of %d servo tests passed" % (len(tests) - failed, len(tests)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
