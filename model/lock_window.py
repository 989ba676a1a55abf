#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
RUNNER = os.path.join(HERE, "run_model.sh")
LINE = re.compile(r"^(lock_fails_[pm]100|lock_ui_[pm]100) = (\S+)\s*$")
BOUND_UI = 3000


def grid(low_db, high_db, step_db):
    n = int(round((high_db - low_db) / step_db))
    if n < 0 or abs(low_db + n * step_db - high_db) > 1e-9:
        sys.exit("lock_window: %g .. %g dB is not a whole number of %g dB steps" % (low_db, high_db, step_db))
    return [low_db + k * step_db for k in range(n + 1)]


def parse(text):
    """lock_fails and lock_ui at +100 and -100 ppm from the lock case's output; every one must be there."""
    figs = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    missing = [k for k in ("lock_fails_p100", "lock_ui_p100", "lock_fails_m100", "lock_ui_m100") if k not in figs]
    if missing:
        raise ValueError("the lock case printed no %s" % ", ".join(missing))
    return figs


def locks(figs):
    return (figs["lock_fails_p100"] == 0 and figs["lock_fails_m100"] == 0 and
            max(figs["lock_ui_p100"], figs["lock_ui_m100"]) <= BOUND_UI)


def edges(points):
    """The lowest and highest dB of the run of locking points that holds 0 dB, or None when 0 dB fails.
    POINTS is a list of (dB, locks) in rising dB."""
    i0 = min(range(len(points)), key=lambda i: abs(points[i][0]))
    if abs(points[i0][0]) > 1e-9:
        raise ValueError("the grid has no 0 dB point")
    if not points[i0][1]:
        return None
    lo = hi = i0
    while lo > 0 and points[lo - 1][1]:
        lo -= 1
    while hi < len(points) - 1 and points[hi + 1][1]:
        hi += 1
    return points[lo][0], points[hi][0]


def run_lock(params, db):
    scale = 10 ** (db / 20)
    p = subprocess.run(["bash", RUNNER, "+params=" + params, "+case=lock", "+held_scale=%.6f" % scale],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("lock case at %+.1f dB on %s failed: %s" % (db, params, (p.stderr.strip().splitlines()
                                                                                     or ["no message"])[-1]))
    return parse(p.stdout)


def main():
    ap = argparse.ArgumentParser(description="The model's lock case over a grid of front-end gains, and the edges of "
                                             "the window in which every phase locks within 3,000 UI.")
    ap.add_argument("params", nargs="+", help="NAME=FILE: a corner's name and its parameter file")
    ap.add_argument("--low", type=float, default=-4.0)
    ap.add_argument("--high", type=float, default=4.0)
    ap.add_argument("--step", type=float, default=0.5)
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_args()
    corners = []
    for arg in a.params:
        name, _, path = arg.partition("=")
        if not path or not os.path.isfile(path):
            sys.exit("lock_window: %s is not NAME=FILE with an existing file" % arg)
        corners.append((name, os.path.abspath(path)))
    dbs = grid(a.low, a.high, a.step)

    # build once, then the grid side by side
    run_lock(corners[0][1], 0.0)
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        jobs = {(name, db): pool.submit(run_lock, path, db) for name, path in corners for db in dbs}
        results = {k: f.result() for k, f in jobs.items()}

    print("| corner | dB | held scale | fails +100 / -100 ppm (of 32) | worst lock UI +100 / -100 ppm | locks |")
    print("|---|---|---|---|---|---|")
    summary = []
    for name, _ in corners:
        points = []
        for db in dbs:
            r = results[(name, db)]
            ok = locks(r)
            points.append((db, ok))
            print("| %s | %+.1f | %.3f | %d / %d | %.0f / %.0f | %s |"
                  % (name, db, 10 ** (db / 20), r["lock_fails_p100"], r["lock_fails_m100"], r["lock_ui_p100"],
                     r["lock_ui_m100"], "yes" if ok else "no"))
        e = edges(points)
        summary.append((name, e))
    print()
    for name, e in summary:
        if e is None:
            print("window_%s: none (0 dB fails)" % name)
        else:
            print("window_%s: %+.1f .. %+.1f dB" % (name, e[0], e[1]))


if __name__ == "__main__":
    main()
