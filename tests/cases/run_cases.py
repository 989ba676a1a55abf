#!/usr/bin/env python3
"""run_cases.py: the kea_rx harness cases on ideal code files from gen_codes.py.

For each (ppm, starting phase):
  (a) train mode on a long stream (preamble, SOF, PRBS7 repeated): lock word (the
      phase error against the ideal link stays within 0.1 UI and no symbol is wrong
      from there on), symbol errors after word 1000, recovered phase mean and rms;
  (b) preset start on the first 256 lines of the same stream with the presets that
      training exported, check_len 127: prbs_errors, prbs_bits, sof_found, and the
      phase error at word 0 against the phase training had at the export word
      (both measured against the ideal link);
  (c) the same preset start with the strobe parity flipped (the preset phase 0.5 UI
      wrong): it must not pass.
Files go to build/rx/cases/ (not committed).  Prints one line a case and a summary;
exits non-zero if a run could not be made (a failed case is listed, not an exit).
"""
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import rxtrace  # noqa: E402

OUT = os.path.join(ROOT, "build", "rx", "cases")
RUN = os.path.join(ROOT, "benches", "rx", "run_rx.sh")
UI = 24000
TAU = 0.5
AMP = 120.0
NOISE = 10.0          # mV rms at the ADC input, seeded
GAINS = ["+train_words=128", "+kp_acq=1", "+ki_acq=2", "+kp_trk=6", "+ki_trk=12"]


def sh(cmd):
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit("run failed: %s\n%s%s" % (" ".join(cmd), r.stdout, r.stderr))
    return r.stdout


def figures(text):
    f = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("-"):
            k, v = line.split(" = ", 1)
            f[k.strip()] = v.strip()
    return f


def perr_of(row, meta, slot):
    """Phase error (UI) of slot `slot` of a trace row against the ideal link."""
    ts = 0.5 / (1 + meta["ppm"] * 1e-6)
    s = 16 * row["w"] + (row["s0"] + slot * (2 ** 28 + row["e"])) / 2 ** 28
    t = s * ts + meta["phase_ui"] - meta["crossing_ui"] - 0.5
    return t - math.floor(t + 0.5)


def one(ppm, phase):
    import json
    tag = "p%+d_ph%.3f" % (ppm, phase)
    codes = os.path.join(OUT, tag + ".txt")
    sh([sys.executable, os.path.join(HERE, "gen_codes.py"), "--out", codes, "--ui", str(UI),
        "--prbs-bits", str(UI - 100), "--ppm", str(ppm), "--phase", str(phase),
        "--tau-ui", str(TAU), "--amp-mv", str(AMP), "--noise-mv", str(NOISE), "--seed", "7"])
    meta = json.load(open(codes + ".json"))
    tr = os.path.join(OUT, tag + ".train.trace")
    f = figures(sh([RUN, "+codes=" + codes, "+mode=train", "+trace=" + tr] + GAINS))
    nw = meta["lines"] // 8 - 1
    res = rxtrace.analyse(tr, codes + ".json", words=nw)
    lock = rxtrace.lock_word(res)
    after = [r for r in res if r["w"] >= 1000]
    errs = sum(r["errs"] for r in after)
    nsym = sum(r["nsym"] for r in after)
    pe = [r["perr"] for r in after]
    mean = sum(pe) / len(pe)
    rms = math.sqrt(sum((p - mean) ** 2 for p in pe) / len(pe))
    n_exp = int(f["export_word"])
    rows = rxtrace.load_trace(tr)
    rn = rows[n_exp]
    ph_train = perr_of(rn, meta, rn["par"])

    # (b) preset start on the first 256 lines of the same stream
    short = os.path.join(OUT, tag + ".short.txt")
    with open(codes) as fi, open(short, "w") as fo:
        n = 0
        for line in fi:
            if line.startswith("#"):
                fo.write(line if n else "# first 256 lines of " + os.path.basename(codes) + "\n")
                continue
            if n >= 256:
                break
            fo.write(line)
            n += 1
    trp = os.path.join(OUT, tag + ".preset.trace")
    args = [RUN, "+codes=" + short, "+mode=preset", "+check_len=127"] + GAINS[3:] + [
            "+phase=" + f["preset_phase"], "+integral=" + f["preset_integral"],
            "+parity=" + f["preset_parity"], "+trace=" + trp]
    g = figures(sh(args))
    r0 = rxtrace.load_trace(trp)[0]
    d0 = perr_of(r0, meta, r0["par"]) - ph_train
    d0 -= math.floor(d0 + 0.5)
    # (c) parity flipped: the preset phase 0.5 UI wrong
    flip = str(1 - int(f["preset_parity"]))
    h = figures(sh(args[:-2] + ["+parity=" + flip]))
    return {
        "tag": tag, "ppm": ppm, "phase": phase, "lock_word": lock,
        "lock_ui": None if lock is None else lock * 16 / (2 * (1 + ppm * 1e-6)),
        "errs_after": errs, "sym_after": nsym, "perr_mean": mean, "perr_rms": rms,
        "integral_ppm": int(f["preset_integral"]) / 2 ** 28 * 1e6,
        "preset": (int(g["prbs_errors"]), int(g["prbs_bits"]), int(g["sof_found"])),
        "land_ui": d0,
        "flipped": (int(h["prbs_errors"]), int(h["prbs_bits"]), int(h["sof_found"])),
    }


def main():
    os.makedirs(OUT, exist_ok=True)
    cases = [(p, ph) for p in (0, 100, -100, 300, -300) for ph in (0.0, 0.25, 0.5, 0.75)]
    miss = []
    print("ppm phase | lock_word lock_ui | errs/sym after w1000 | perr mean rms (UI) | "
          "integral ppm | preset err bits sof | land_ui | flipped err bits sof")
    for ppm, ph in cases:
        r = one(ppm, ph)
        pe, pb, ps = r["preset"]
        fe, fb, fs = r["flipped"]
        ok_a = r["lock_word"] is not None and r["errs_after"] == 0
        ok_b = pe == 0 and pb == 127 and ps == 1 and abs(r["land_ui"]) <= 0.05
        ok_c = not (fe == 0 and fb == 127 and fs == 1)
        for name, ok in (("a", ok_a), ("b", ok_b), ("c", ok_c)):
            if not ok:
                miss.append("%s(%s)" % (name, r["tag"]))
        print("%+5d %.3f | %s %s | %d/%d | %+.3f %.3f | %+.1f | %d %d %d | %+.3f | %d %d %d"
              % (ppm, ph, r["lock_word"], "-" if r["lock_ui"] is None else "%.0f" % r["lock_ui"],
                 r["errs_after"], r["sym_after"], r["perr_mean"], r["perr_rms"],
                 r["integral_ppm"], pe, pb, ps, r["land_ui"], fe, fb, fs))
    print("cases = %d" % (3 * len(cases)))
    print("misses = %d %s" % (len(miss), " ".join(miss)))


if __name__ == "__main__":
    main()
