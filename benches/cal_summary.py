#!/usr/bin/env python3
import argparse
import collections
import glob
import math
import os
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NEEDED = ("offset_raw_mv", "offset_trimmed_mv", "offset_trimmed_signed_mv", "trim_code", "end_code_fail",
          "fifth_block", "memory_faults", "undecided", "bench_cpu_s")


def fail(msg):
    print("cal summary: " + msg, file=sys.stderr)
    sys.exit(1)


def read_sample(path):
    figures = {}
    with open(path) as fh:
        for line in fh:
            m = FIGURE.match(line.strip())
            if m:
                figures[m.group(1)] = float(m.group(2))
    missing = [k for k in NEEDED if k not in figures]
    if missing:
        fail("%s has no %s" % (path, ", ".join(missing)))
    return figures


def samples(run):
    logs = glob.glob(os.path.join(run, "spec", "comparator", "*_sample_*", "command.log"))
    out = {}
    for log in logs:
        m = re.search(r"_sample_(\d+)$", os.path.dirname(log))
        out[int(m.group(1))] = read_sample(log)
    return out


def sigma(values):
    n = len(values)
    mean = sum(values) / n
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))


def worst(runs, key):
    """Sample with the largest figure; the lower sample number on a tie."""
    best = None
    for n in sorted(runs):
        if best is None or runs[n][key] > runs[best][key]:
            best = n
    return best


def summary(runs):
    lines = []
    n = len(runs)
    raw = [runs[k]["offset_raw_mv"] for k in sorted(runs)]
    w = worst(runs, "offset_trimmed_mv")
    codes = collections.Counter(int(r["trim_code"]) for r in runs.values())
    faulty = sorted(k for k in runs if runs[k]["memory_faults"] > 0)
    cpu = [r["bench_cpu_s"] for r in runs.values()]
    lines.append("samples: %d" % n)
    lines.append("worst offset_trimmed_mv: %.3f (sample %d, code %d)"
                 % (runs[w]["offset_trimmed_mv"], w, runs[w]["trim_code"]))
    lines.append("samples over 12 mV trimmed: %d" % sum(r["offset_trimmed_mv"] > 12 for r in runs.values()))
    lines.append("offset_raw_mv: mean %.3f, sigma %.3f, from %.3f to %.3f" % (sum(raw) / n, sigma(raw), min(raw), max(raw)))
    lines.append("codes: " + ", ".join("%d: %d" % (c, codes[c]) for c in sorted(codes)))
    lines.append("fifth block run: %d, end-code fail: %d"
                 % (sum(r["fifth_block"] > 0 for r in runs.values()), sum(r["end_code_fail"] > 0 for r in runs.values())))
    lines.append("samples with a memory fault: %d (steps %d)%s"
                 % (len(faulty), sum(runs[k]["memory_faults"] for k in faulty),
                    (": " + " ".join(str(k) for k in faulty)) if faulty else ""))
    lines.append("decisions still resolving at the read: %d" % sum(r["undecided"] for r in runs.values()))
    lines.append("bench_cpu_s a sample: mean %.2f, max %.2f" % (sum(cpu) / n, max(cpu)))
    return lines


def main():
    ap = argparse.ArgumentParser(description="Summary of a make cal run")
    ap.add_argument("run", help="the run's --out folder")
    ap.add_argument("--samples", type=int, required=True, help="samples the run must hold")
    ap.add_argument("--write", help="also write the summary here")
    a = ap.parse_args()
    runs = samples(a.run)
    if sorted(runs) != list(range(1, a.samples + 1)):
        fail("%s holds samples %s, not 1..%d" % (a.run, sorted(runs)[:5] + ["..."], a.samples))
    text = "\n".join(summary(runs)) + "\n"
    sys.stdout.write(text)
    if a.write:
        with open(a.write, "w") as fh:
            fh.write(text)


if __name__ == "__main__":
    main()
