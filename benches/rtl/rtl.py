#!/usr/bin/env python3
import glob
import hashlib
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.join(ROOT, "benches", "rtl")
BUILD = os.path.join(ROOT, "build", "rtl")
PARAMS = os.path.join(BUILD, "rtl_link.params")
CAL_SAMPLES = os.path.join(ROOT, "tests", "cases", "cal_samples.txt")
SEED = 11

CASES = [
    "preset_start",
    "normal_start",
    "cal_p34",
    "cal_p50",
    "cal_m50",
    "cal_range",
    "cal_noise",
    "cal_samples",
    "silent_line",
    "norm",
    "prbs31_seed",
    "ebuf_p300",
    "ebuf_m300",
    "ebuf_p1000",
    "ebuf_m1000",
    "ebuf_stop",
    "timeout_cal",
    "timeout_acquire",
    "timeout_track",
    "timeout_check",
    "timeout_acquire_lost",
    "timeout_track_lost",
    "lock_loss",
    "reset_training",
    "registers",
]

RESET_CASE = "reset_unknown"
FARROW_CASE = "farrow_taps"


def fail(msg, log=None):
    if log:
        sys.stdout.write(log[-4000:])
    print("rtl bench: " + msg)
    sys.exit(1)


def run(cmd, **kw):
    return subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          universal_newlines=True, **kw)


def sources():
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    model = os.path.join(ROOT, "model", "kea_link.sv")
    if not rtl:
        fail("no rtl/*.sv")
    if not os.path.isfile(model):
        fail("model/kea_link.sv is missing")
    return rtl, model


def build_verilator(rtl, model, top="tb_rtl"):
    tb = os.path.join(HERE, top + ".sv")
    obj = os.path.join(BUILD, "obj" if top == "tb_rtl" else "obj_" + top)
    binary = os.path.join(obj, "V" + top)
    files = [tb, model] + rtl
    digest = hashlib.sha256()
    for f in files:
        digest.update(f.encode())
        with open(f, "rb") as fh:
            digest.update(fh.read())
    stamp = os.path.join(obj, "sources.sha256")
    # rebuild whenever a source differs from the last build's, so a patched copy is never stale
    if os.path.isfile(binary) and os.path.isfile(stamp) and open(stamp).read() == digest.hexdigest():
        return binary
    os.makedirs(obj, exist_ok=True)
    if os.path.isfile(stamp):
        os.remove(stamp)
    r = run(["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--top-module", top,
             "-Mdir", obj, "-j", "1", "-CFLAGS", "-O1"] + files)
    if r.returncode != 0 or not os.path.isfile(binary):
        fail("Verilator build failed", r.stdout)
    with open(stamp, "w") as fh:
        fh.write(digest.hexdigest())
    return binary


def run_case(binary, name):
    r = run([binary, "+case=" + name, "+params=" + PARAMS, "+seed=%d" % SEED, "+cal_file=" + CAL_SAMPLES])
    m = re.search(r"^case (\S+) (pass|MISS) ?(.*)$", r.stdout, re.M)
    n_checks = re.search(r"^checks = (\d+)$", r.stdout, re.M)
    n_failed = re.search(r"^failed = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or not (m and n_checks and n_failed) or m.group(1) != name:
        fail("case %s did not finish (exit %d)" % (name, r.returncode), r.stdout)
    details = [l.strip() for l in r.stdout.splitlines() if l.startswith("  ")]
    return int(n_checks.group(1)), int(n_failed.group(1)), m.group(3), details


def reset_test(rtl):
    vvp = os.path.join(BUILD, "reset.vvp")
    r = run(["iverilog", "-g2012", "-o", vvp, "-s", "tb_reset", os.path.join(HERE, "tb_reset.sv")] + rtl)
    if r.returncode != 0:
        fail("Icarus build of the reset test failed", r.stdout)
    r = run(["vvp", "-n", vvp])
    unknown = re.search(r"^unknown_samples = (\d+)$", r.stdout, re.M)
    state = re.search(r"^final_state = (\d+)$", r.stdout, re.M)
    cycles = re.search(r"^checked_cycles = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or not unknown or not cycles or not state:
        fail("the Icarus reset test did not finish", r.stdout)
    n_unknown, n_cycles = int(unknown.group(1)), int(cycles.group(1))
    details = [l.strip() for l in r.stdout.splitlines() if l.startswith("unknown at")]
    bad = 0 if (n_unknown == 0 and n_cycles >= 16384) else 1
    return 1, bad, "%d clk_adc cycles after reset release, %d samples with an unknown output, state %s at the end" % (
        n_cycles, n_unknown, state.group(1)), details


def farrow_test(rtl, model):
    binary = build_verilator(rtl, model, "tb_farrow")
    r = run([binary])
    figs = dict(re.findall(r"^(\w+) = (.+)$", r.stdout, re.M))
    keys = ("checks", "failed", "end_code_checks", "y_range", "err_max")
    if r.returncode != 0 or any(k not in figs for k in keys):
        fail("the interpolator test did not finish", r.stdout)
    n_checks, n_failed, n_end = int(figs["checks"]), int(figs["failed"]), int(figs["end_code_checks"])
    bad = n_failed + (0 if n_checks > 0 and n_end > 0 else 1)
    details = [l.strip() for l in r.stdout.splitlines() if l.startswith("  slot")]
    return n_checks, bad, "%d slots against the exact taps, %d off by more than 1/2 level, %d on end codes 1010 at " \
        "mu = 0.5 and k = 3, y from %s, largest error %s (1/2 level)" % (
            n_checks, n_failed, n_end, figs["y_range"].replace(" ", " to "), figs["err_max"]), details


def main():
    wanted = sys.argv[1:]
    for w in wanted:
        if w not in CASES and w not in (RESET_CASE, FARROW_CASE):
            fail("unknown case " + w)
    os.makedirs(BUILD, exist_ok=True)
    rtl, model = sources()
    if not os.path.isfile(CAL_SAMPLES):
        fail("%s is missing (python3 tests/cases/gen_cal_cases.py)" % CAL_SAMPLES)
    r = run([sys.executable, os.path.join(ROOT, "tests", "cases", "rtl_params.py"), PARAMS])
    if r.returncode != 0:
        fail("parameter file not written", r.stdout)

    results = []
    if not wanted or RESET_CASE in wanted:
        results.append((RESET_CASE,) + reset_test(rtl))
    if not wanted or FARROW_CASE in wanted:
        results.append((FARROW_CASE,) + farrow_test(rtl, model))
    todo = [c for c in CASES if not wanted or c in wanted]
    if todo:
        binary = build_verilator(rtl, model)
        for name in todo:
            results.append((name,) + run_case(binary, name))

    failures = 0
    for name, n_checks, n_failed, text, details in results:
        failures += n_failed
        print("%-20s %-4s %s" % (name, "pass" if n_failed == 0 else "MISS", text))
        for d in details:
            print("%20s %s" % ("", d))
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
    print("failures = %d" % failures)
    print("cases = %d" % len(results))
    print("cpu_s = %.1f" % cpu)


if __name__ == "__main__":
    main()
