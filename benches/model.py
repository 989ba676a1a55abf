#!/usr/bin/env python3
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spicelib  # noqa: E402
import modelblocks  # noqa: E402

RUNNER = os.path.join(spicelib.ROOT, "model", "run_model.sh")
# The loop runs on the registers' reset values: kea_rx normalises the detector's gain to the link itself.
GAINS = []
CASES = ["cal", "lock", "ber", "jitter", "export", "preset_landing", "mu_hold", "mu_sweep", "silent",
         "prbs31_seed"]
# the lock case again with the front end's gain 2 dB under and over the measured one
SCALED = [("low", 0.79), ("high", 1.26)]
ROWS = ["cal_fail", "lock_ui_p100", "lock_ui_m100", "errors_p300", "bits_p300", "errors_m300", "bits_m300",
        "jitter_ui_rms", "ber_log10", "run_ratio"]
ROWS += ["lock_ui_%s_%s" % (ppm, name) for name, _ in SCALED for ppm in ("p100", "m100")]
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def run_case(name, params, d, printed, extra=(), suffix=""):
    """One model case; its figures are printed once each, SUFFIX on their names, and a failed case is reported,
    not fatal here."""
    clock = modelblocks.Clock()
    p = subprocess.run(["bash", RUNNER, "+params=" + params, "+case=" + name] + GAINS + list(extra),
                       cwd=d, capture_output=True, text=True)
    name += suffix
    with open(os.path.join(d, "model_%s.log" % name), "w") as fh:
        fh.write(p.stdout + p.stderr)
    figs = {}
    for line in p.stdout.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        key, value = m.group(1) + suffix, m.group(2)
        try:
            figs[key] = float(value)
        except ValueError:
            continue
        if key.startswith("cpu_s_") or key in printed:
            continue
        print("%s = %s" % (key, value))
        printed.add(key)
    spicelib.figure("cpu_model_%s_s" % name, clock.lap(), "%.1f")
    if p.returncode != 0:
        print("# model case %s failed (exit %d): %s" % (name, p.returncode, (p.stderr.strip().splitlines()
                                                                            or ["no message"])[-1]))
        return None
    return figs


def main():
    corner = spicelib.corner()
    d = spicelib.workdir()
    clock = modelblocks.Clock()

    params, figs = modelblocks.measure(os.path.join(d, "blocks"), corner)
    spicelib.figure("cpu_stage_blocks_s", clock.lap(), "%.1f")
    printed = set(figs)

    # the long run against the ADC's outer thresholds
    what = "the block measurements"
    outer = 0.5 * (modelblocks.need(figs, "thr6_mv", what) - modelblocks.need(figs, "thr0_mv", what))
    spicelib.figure("outer_thr_mv", outer)
    spicelib.figure("run_ratio", modelblocks.need(figs, "run_level_mv", what) / outer)
    printed.update(("outer_thr_mv", "run_ratio"))

    failed = []
    for name in CASES:
        if run_case(name, params, d, printed) is None:
            failed.append(name)
    for suffix, scale in SCALED:
        if run_case("lock", params, d, printed, ["+held_scale=%g" % scale], "_" + suffix) is None:
            failed.append("lock_" + suffix)
    spicelib.figure("cpu_stage_model_s", clock.lap(), "%.1f")
    spicelib.figure("model_cases_failed", len(failed), "%d")

    missing = [k for k in ROWS if k not in printed]
    if failed or missing:
        spicelib.fail("model cases failed: %s; figures missing: %s"
                      % (", ".join(failed) or "none", ", ".join(missing) or "none"))


if __name__ == "__main__":
    main()
