#!/usr/bin/env python3
"""run_sweeps.py: loop figures of kea_rx on both generated links (gen_codes.py).

  lock    32 starting phases spread over 1 UI at +100 and -100 ppm: the worst lock
          time in UI (phase held within 0.1 UI of the ideal and no wrong symbol from
          there on, rxtrace.lock_word), the wrong symbols after lock, and the latest
          word at which a 32-word window in TRACK first has an integral change within
          1,024 or 4,096 (the sequencer's lock rule with those thresholds)
  jitter  +100 ppm, 120,000 UI from a start at 0.5 UI: recovered phase rms against
          the ideal, over the words from 1,000 on (112,000 UI)
  bias    0 ppm, 16 starting phases over one sample, 40,000 UI: the static phase error
          from word 2,000 on against the word's mu, and its largest distance from the
          mean
  ppm300  +300 and -300 ppm, 120,000 UI, 4 starting phases: wrong symbols after lock
  normal  a normal start on each link, the edge link too (CTRL alone, every other register at its reset value, CAL
          skipped by the trim override) from 32 starting phases at +100 and -100 ppm,
          6,000 UI, 3,000 bits checked: the worst LOCK_WORDS in UI, and the runs whose phase leaves 0.1 UI
          after `locked`, that lose lock, restart ACQUIRE, or whose checker makes an
          error or drops a seed
  edge    the edge link (300 mV, tau 0.1 UI, every sample an end code but those next
          to a crossing), 32 starting phases at 0 ppm and 8 at +100 ppm, 12,000 UI:
          lock, the phase error from word 1,000, the words in TRACK with v_sum = 0
          and the word at which the sequencer's rule (threshold 1,024) first passes
Gains are GAINS below, except in normal.  Plusargs given on the command line go ahead of them, and the
harness takes the first of a name, e.g. +det_norm=24 or +kp_trk=5.  Files go to build/rx/sweeps/ (not
committed).  Exits non-zero if a run could not be made; a figure over its target is
printed, not an exit.
"""
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import rxtrace  # noqa: E402

OUT = os.path.join(ROOT, "build", "rx", "sweeps")
RUN = os.path.join(ROOT, "benches", "rx", "run_rx.sh")
LINKS = {
    "case": ["--link", "case", "--tau-ui", "0.5", "--amp-mv", "120"],
    "lane": ["--link", "lane", "--amp-mv", "185"],
    "edge": ["--link", "case", "--tau-ui", "0.1", "--amp-mv", "300"],
}
NOISE = "10"
GAINS = ["+train_words=128", "+kp_acq=1", "+ki_acq=2", "+kp_trk=6", "+ki_trk=12"]


def sh(cmd):
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit("run failed: %s\n%s%s" % (" ".join(cmd), r.stdout, r.stderr))
    return r.stdout


def run(link, ppm, phase, ui, gains):
    tag = "%s_p%+d_ph%.4f_u%d" % (link, ppm, phase, ui)
    codes = os.path.join(OUT, tag + ".txt")
    if not os.path.exists(codes + ".json"):
        sh([sys.executable, os.path.join(HERE, "gen_codes.py"), "--out", codes, "--ui", str(ui),
            "--prbs-bits", str(ui - 100), "--ppm", str(ppm), "--phase", "%.6f" % phase,
            "--noise-mv", NOISE, "--seed", "7"] + LINKS[link])
    tr = os.path.join(OUT, tag + ".trace")
    sh([RUN, "+codes=" + codes, "+mode=train", "+trace=" + tr] + gains + GAINS)
    import json
    meta = json.load(open(codes + ".json"))
    res = rxtrace.analyse(tr, codes + ".json", words=meta["lines"] // 8 - 1)
    lock = rxtrace.lock_word(res)
    return {"res": res, "lock": lock, "ppm": ppm, "phase": phase}


def run_normal(link, ppm, phase, ui, extra):
    tag = "%s_p%+d_ph%.4f_u%d" % (link, ppm, phase, ui)
    codes = os.path.join(OUT, tag + ".txt")
    if not os.path.exists(codes + ".json"):
        sh([sys.executable, os.path.join(HERE, "gen_codes.py"), "--out", codes, "--ui", str(ui),
            "--prbs-bits", str(ui - 100), "--ppm", str(ppm), "--phase", "%.6f" % phase,
            "--noise-mv", NOISE, "--seed", "7"] + LINKS[link])
    tr = os.path.join(OUT, tag + ".normal.trace")
    # the check stops before the file's end, where the far end falls silent
    out = sh([RUN, "+codes=" + codes, "+mode=normal", "+trace=" + tr, "+check_len=3000"] + extra)
    fig = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    fig = {k: int(v) for k, v in fig.items()}
    import json
    meta = json.load(open(codes + ".json"))
    res = rxtrace.analyse(tr, codes + ".json", words=meta["lines"] // 8 - 1)
    lw = fig["lock_words"]
    # the words that follow locked: the phase must stay within 0.1 UI
    drift = max((abs(x["perr"]) for x in res if x["w"] >= lw and x["nsym"]), default=1.0)
    return {"fig": fig, "res": res, "drift": drift, "ppm": ppm, "phase": phase}


def stats(r, start):
    after = [x for x in r["res"] if x["w"] >= start]
    pe = [x["perr"] for x in after]
    mean = sum(pe) / len(pe)
    rms = math.sqrt(sum((p - mean) ** 2 for p in pe) / len(pe))
    tot = math.sqrt(sum(p * p for p in pe) / len(pe))
    errs = sum(x["errs"] for x in after)
    nsym = sum(x["nsym"] for x in after)
    return mean, rms, tot, errs, nsym


def rule_word(r, thr):
    """First word ending a 32-word window in TRACK (from word 128) whose integral
    changes by at most thr; None if never."""
    ints = [x["i"] for x in r["res"]]
    return next((32 * k for k in range(5, len(ints) // 32)
                 if abs(ints[32 * k] - ints[32 * (k - 1)]) <= thr), None)


def ui_of(words, ppm):
    return words * 16 / (2 * (1 + ppm * 1e-6))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--links", default="case,lane,edge")
    ap.add_argument("--only", default="lock,jitter,bias,ppm300,normal,edge")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("gains", nargs="*", help="harness plusargs, e.g. +kp_acq=1")
    a = ap.parse_args()
    os.makedirs(OUT, exist_ok=True)
    sh(["make", "-s", "-C", os.path.join(ROOT, "benches", "rx"), "build"])
    only = a.only.split(",")
    pool = ThreadPoolExecutor(a.jobs)
    for link in a.links.split(","):
        print("link = %s" % link)
        if link == "edge":
            if "edge" in only:
                edge(pool, a.gains)
            # the edge link runs the train-mode sweeps above; of the rest only the normal start
            only_here = [o for o in only if o == "normal"]
        else:
            only_here = only
        if "lock" in only_here:
            for ppm in (100, -100):
                rs = list(pool.map(lambda ph: run(link, ppm, ph, 6000, a.gains),
                                   [k / 32 for k in range(32)]))
                worst, errs, nlk = 0.0, 0, 0
                for r in rs:
                    if r["lock"] is None:
                        nlk += 1
                        continue
                    worst = max(worst, ui_of(r["lock"], ppm))
                    errs += stats(r, r["lock"])[3]
                print("%s lock_ui_%s = %.0f" % (link, "p100" if ppm > 0 else "m100", worst))
                print("%s lock_none_%s = %d" % (link, "p100" if ppm > 0 else "m100", nlk))
                print("%s lock_errs_after_%s = %d" % (link, "p100" if ppm > 0 else "m100", errs))
                # the sequencer's rule: first 32-word window in TRACK (from word 128)
                # whose integral changes by at most T
                for thr in (1024, 4096):
                    last = 0
                    for r in rs:
                        w = rule_word(r, thr)
                        last = max(last, w if w is not None else 10 ** 9)
                    print("%s lock_rule_word_%s_thr%d = %d" % (link, "p100" if ppm > 0 else "m100",
                                                               thr, last))
                print("%s lock_ui_list_%s = %s" % (link, "p100" if ppm > 0 else "m100", " ".join(
                    "-" if r["lock"] is None else "%.0f" % ui_of(r["lock"], ppm) for r in rs)))
        if "jitter" in only_here:
            r = run(link, 100, 0.5, 120000, a.gains)
            mean, rms, tot, errs, nsym = stats(r, 1000)
            print("%s jitter_ui_rms = %.4f" % (link, rms))
            print("%s jitter_mean_ui = %+.4f" % (link, mean))
            print("%s jitter_errors = %d / %d" % (link, errs, nsym))
        if "bias" in only_here:
            phs = [k / 32 for k in range(16)]
            rs = list(pool.map(lambda ph: run(link, 0, ph, 40000, a.gains), phs))
            means = []
            for ph, r in zip(phs, rs):
                mean, rms, tot, errs, nsym = stats(r, 2000)
                mu = sum(x["mu0"] for x in r["res"][2000:]) / len(r["res"][2000:]) / 64
                means.append(mean)
                print("%s bias phase %.4f mu0 %.3f perr %+.4f rms %.4f errs %d" % (link, ph, mu, mean, rms, errs))
            c = sum(means) / len(means)
            print("%s bias_mean_ui = %+.4f" % (link, c))
            print("%s bias_ui = %.4f" % (link, max(abs(m - c) for m in means)))
        if "ppm300" in only_here:
            for ppm in (300, -300):
                rs = list(pool.map(lambda ph: run(link, ppm, ph, 120000, a.gains),
                                   [0.0, 0.25, 0.5, 0.75]))
                errs = nsym = 0
                for r in rs:
                    if r["lock"] is None:
                        errs += 1
                        continue
                    e = stats(r, r["lock"])
                    errs += e[3]
                    nsym += e[4]
                print("%s errors_%s = %d / %d" % (link, "p300" if ppm > 0 else "m300", errs, nsym))
        if "normal" in only_here:
            for ppm in (100, -100):
                rs = list(pool.map(lambda ph: run_normal(link, ppm, ph, 6000, a.gains),
                                   [k / 32 for k in range(32)]))
                tag = "p100" if ppm > 0 else "m100"
                unlocked = [r for r in rs if r["fig"]["locked"] != 1]
                locked = [r for r in rs if r["fig"]["locked"] == 1]
                worst = max((ui_of(r["fig"]["lock_words"], ppm) for r in locked), default=0)
                print("%s normal_lock_ui_%s = %.0f" % (link, tag, worst))
                print("%s normal_unlocked_%s = %d" % (link, tag, len(unlocked)))
                print("%s normal_phase_out_%s = %d" % (link, tag,
                                                     sum(r["drift"] > 0.1 for r in locked)))
                print("%s normal_worst_phase_ui_%s = %.3f" % (link, tag,
                                                            max((r["drift"] for r in locked), default=1.0)))
                print("%s normal_lost_%s = %d" % (link, tag, sum(r["fig"]["lost_once"] for r in rs)))
                print("%s normal_restarts_%s = %d" % (link, tag, sum(r["fig"]["acq_restarts"] for r in rs)))
                print("%s normal_prbs_errors_%s = %d" % (link, tag, sum(r["fig"]["prbs_errors"] for r in rs)))
                print("%s normal_reseeds_%s = %d" % (link, tag, sum(r["fig"]["prbs_reseeds"] for r in rs)))
                print("%s normal_prbs_bits_min_%s = %d" % (link, tag, min(r["fig"]["prbs_bits"] for r in rs)))
                print("%s normal_lock_ui_list_%s = %s" % (link, tag, " ".join(
                    "%.0f" % ui_of(r["fig"]["lock_words"], ppm) if r["fig"]["locked"] == 1 else "-"
                    for r in rs)))


def edge(pool, gains):
    for ppm, n in ((0, 32), (100, 8)):
        phs = [k / n for k in range(n)]
        rs = list(pool.map(lambda ph: run("edge", ppm, ph, 12000, gains), phs))
        nlk, worst, blind, late = 0, 0.0, 0, 0
        for ph, r in zip(phs, rs):
            mean, rms, tot, errs, nsym = stats(r, 1000)
            zero = sum(1 for x in r["res"] if x["w"] >= 160 and x["v"] == 0)
            track = sum(1 for x in r["res"] if x["w"] >= 160)
            rw = rule_word(r, 1024)
            at = "-" if rw is None else "%+.3f" % r["res"][rw]["perr"]
            print("edge p%+d phase %.4f lock %s perr %+.4f rms %.4f errs %d v0 %d/%d rule %s perr_at_rule %s"
                  % (ppm, ph, "-" if r["lock"] is None else r["lock"], mean, rms, errs, zero, track,
                     "-" if rw is None else rw, at))
            nlk += r["lock"] is None
            if r["lock"] is not None:
                worst = max(worst, ui_of(r["lock"], ppm))
            blind += zero == track
            if rw is not None and abs(r["res"][rw]["perr"]) > 0.1:
                late += 1
        tag = "p%d" % ppm
        print("edge lock_none_%s = %d / %d" % (tag, nlk, n))
        print("edge lock_ui_%s = %.0f" % (tag, worst))
        print("edge blind_runs_%s = %d" % (tag, blind))
        print("edge rule_off_phase_%s = %d" % (tag, late))
        print("edge perr_mean_worst_%s = %.4f" % (tag, max(abs(stats(r, 1000)[0]) for r in rs)))


if __name__ == "__main__":
    main()
