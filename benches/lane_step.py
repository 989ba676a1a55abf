"""Step, tolerance and window studies of the lane, block and adc decks (doc/lane_step.md, doc/bench_step.md).

    python3 benches/lane_step.py run NAME --corner tt --step 10p --max 5p --options "method=gear reltol=1e-4"
    python3 benches/lane_step.py table REF NAME [NAME ...]
    python3 benches/lane_step.py blocks NAME --corner tt --netlist CELLS --servo 1p 5p "" --cmp-tran 2p 5p ""
    python3 benches/lane_step.py adc NAME --corner tt --netlist CELLS --tran 1p 2p ""
    python3 benches/lane_step.py compare REF NAME [NAME ...]

`run` simulates the transistor lane alone (trim codes at 8) in build/lane_step/NAME on the corner's models and keeps
its codes and figures. The leaf cells are those of circuits/ (--cmp replaces kea_cmp by another file) or the netlist
that --netlist names (a signoff run's cells.spice holds the drawn cells as the benches see them). `table` compares
lane runs with the reference run REF. `blocks` runs benches/modelblocks.py and `adc` runs benches/adc.py with the
given transient settings; `compare` puts their parameter files and figures beside those of REF.
"""
import argparse
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402
import spicelib  # noqa: E402

OUT = os.path.join(spicelib.ROOT, "build", "lane_step")
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["kea_term", "kea_bias", "kea_ctle", "kea_ctle2", "kea_th", "kea_cmp", "kea_ladder", "kea_clkbuf",
         "kea_clkbuf_early", "kea_clkdly"]

# the corners of the locked limits, as signoff's model header states them
CORNERS = {
    "tt": ("tt", "typ", "tt", 25, 1.20),
    "ss": ("ss", "wcs", "ss", 125, 1.14),
    "ff": ("ff", "bcs", "ff", -40, 1.26),
}


def header(corner, path):
    mos, rc, dio, temp, vdd = CORNERS[corner]
    with open(path, "w") as fh:
        fh.write("* %s\n" % corner)
        for lib, sec in (("cornerMOSlv", "mos_" + mos), ("cornerMOShv", "mos_" + mos), ("cornerRES", "res_" + rc),
                         ("cornerCAP", "cap_" + rc), ("cornerHBT", "hbt_" + rc), ("cornerDIO", "dio_" + dio)):
            fh.write(".lib %s/%s.lib %s\n" % (KIT, lib, sec))
        fh.write(".include %s/sg13g2_bondpad.lib\n" % KIT)
        fh.write(".option seed=1 reltol=1e-4\n.temp %g\n.param vdd=%g\n" % (temp, vdd))
    return vdd, temp


def setup(args):
    """Run folder, model header and leaf cells of a study run; the signoff variables point at them."""
    d = os.path.join(OUT, args.name)
    os.makedirs(d, exist_ok=True)
    vdd, temp = header(args.corner, os.path.join(d, "header.spice"))
    net = os.path.join(d, "cells.spice")
    with open(net, "w") as fh:
        if args.netlist:
            fh.write(open(args.netlist).read())
        else:
            for cell in CELLS:
                path = args.cmp if cell == "kea_cmp" and args.cmp else os.path.join(spicelib.CIRCUITS, cell + ".sp")
                fh.write(open(path).read() + "\n")
    os.environ.update({"SIGNOFF_DIR": d, "SIGNOFF_HEADER": os.path.join(d, "header.spice"),
                       "SIGNOFF_NETLIST": net, "SIGNOFF_CORNER": args.corner,
                       "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)})
    return d


def run(args):
    d = setup(args)
    c = spicelib.corner()
    spicelib.workdir()
    clock = lane.Stopwatch()
    r = lane.transistor_run(d, c, [lane.TRIM_MID] * 14, clock, args.step, args.max, args.options, args.bits,
                            args.late)
    lane.print_transistor_figures(r)
    spicelib.figure("cpu_ngspice_s", clock.stages["ngspice"])
    res = {"name": args.name, "corner": args.corner, "step": args.step, "max": args.max, "options": args.options,
           "bits": args.bits, "late_s": args.late, "phase_ui": r["phase_ui"],
           "cells": args.netlist or args.cmp or "circuits",
           "cpu_s": clock.stages["ngspice"], "points": r["steps"],
           "codes": ["%s %s" % (a, b) for _, _, a, b in r["lines"]],
           "setup_a_ps": r["margins"]["a"][0] * 1e12, "hold_a_ps": r["margins"]["a"][1] * 1e12,
           "setup_b_ps": r["margins"]["b"][0] * 1e12, "hold_b_ps": r["margins"]["b"][1] * 1e12,
           "eye_height_mv": r["eye"]["height_mv"], "eye_width_ui": r["eye"]["width_ui"],
           "energy_pj_bit": r["energy_pj_bit"], "end_code_share": r["end_code_share"]}
    with open(os.path.join(d, "result.json"), "w") as fh:
        json.dump(res, fh, indent=1)


def figures(text):
    return {k: float(v) for k, v in re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)$", text, re.M)}


def blocks(args):
    import modelblocks
    d = setup(args)
    modelblocks.SERVO_TRAN = tuple(args.servo)
    modelblocks.CMP_TRAN = tuple(args.cmp_tran)
    path, figs = modelblocks.measure(d, spicelib.corner(), report=None)
    params = {}
    for row in open(path):
        if row.startswith("#") or row.startswith("corner"):
            continue
        key, *values = row.split()
        params[key] = [float(v) for v in values]
    with open(os.path.join(d, "result.json"), "w") as fh:
        json.dump({"name": args.name, "corner": args.corner, "servo": args.servo, "cmp_tran": args.cmp_tran,
                   "figures": figs, "params": params}, fh, indent=1)


def adc(args):
    d = setup(args)
    text = open(os.path.join(spicelib.ROOT, "benches", "adc.py")).read()
    text, n = re.subn(r"^TRAN = .*$", "TRAN = %r" % (tuple(args.tran),), text, flags=re.M)
    if n != 1:
        spicelib.fail("benches/adc.py has no single TRAN line")
    script = os.path.join(d, "adc_study.py")
    with open(script, "w") as fh:
        fh.write(text)
    env = dict(os.environ, PYTHONPATH=os.path.join(spicelib.ROOT, "benches"))
    p = subprocess.run([sys.executable, script], cwd=d, env=env, capture_output=True, text=True)
    with open(os.path.join(d, "adc_study.log"), "w") as fh:
        fh.write(p.stdout + p.stderr)
    if p.returncode != 0:
        spicelib.fail("the adc bench exited %d (see %s/adc_study.log)" % (p.returncode, d))
    with open(os.path.join(d, "result.json"), "w") as fh:
        json.dump({"name": args.name, "corner": args.corner, "tran": args.tran, "figures": figures(p.stdout),
                   "params": {}}, fh, indent=1)


def load_runs(args):
    runs = []
    for name in [args.ref] + args.names:
        with open(os.path.join(OUT, name, "result.json")) as fh:
            runs.append(json.load(fh))
    return runs


def compare(args):
    runs = load_runs(args)
    ref = runs[0]
    print("| quantity | %s |" % " | ".join(r["name"] for r in runs))
    print("|---|%s" % ("---|" * len(runs)))
    for key in sorted(ref["figures"]):
        print("| %s | %s |" % (key, " | ".join("%.6g" % r["figures"].get(key, float("nan")) for r in runs)))
    for key in sorted(ref["params"]):
        a = ref["params"][key]
        cells = []
        for r in runs:
            b = r["params"].get(key, [])
            if r is ref:
                cells.append("%d values" % len(a))
            elif len(b) != len(a):
                cells.append("length differs")
            else:
                cells.append("max diff %.4g" % max(abs(x - y) for x, y in zip(a, b)))
        print("| %s | %s |" % (key, " | ".join(cells)))


def table(args):
    runs = load_runs(args)
    ref = runs[0]
    print("| run | corner | tran step / max | options | CPU s | points | lines differing | setup A / hold A ps "
          "| setup B / hold B ps | eye mV | eye UI | pJ/bit | end codes |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in runs:
        n = min(len(r["codes"]), len(ref["codes"]))
        diff = sum(1 for i in range(n) if r["codes"][i] != ref["codes"][i]) + abs(len(r["codes"]) - len(ref["codes"]))
        same_corner = r["corner"] == ref["corner"]
        print("| %s | %s | %s / %s | %s | %.0f | %d | %s | %.0f / %.0f | %.0f / %.0f | %.1f | %.2f | %.2f | %.3f |"
              % (r["name"], r["corner"], r["step"], r["max"], r["options"], r["cpu_s"], r["points"],
                 ("%d of %d" % (diff, len(ref["codes"]))) if same_corner else "n/a",
                 r["setup_a_ps"], r["hold_a_ps"], r["setup_b_ps"], r["hold_b_ps"],
                 r["eye_height_mv"], r["eye_width_ui"], r["energy_pj_bit"], r["end_code_share"]))


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("run")
    a.add_argument("name")
    a.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    a.add_argument("--step", default=lane.TRAN_STEP)
    a.add_argument("--max", default=lane.TRAN_MAX)
    a.add_argument("--options", default=lane.LANE_OPTIONS)
    a.add_argument("--bits", type=int, default=lane.LANE_BITS)
    a.add_argument("--late", type=float, default=0.0, help="far-end launch behind the lane's own, s")
    k = sub.add_parser("blocks")
    k.add_argument("name")
    k.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    k.add_argument("--servo", nargs=3, default=["1p", "5p", ""], metavar=("STEP", "MAX", "OPTIONS"))
    k.add_argument("--cmp-tran", nargs=3, default=["2p", "5p", ""], metavar=("STEP", "MAX", "OPTIONS"))
    c = sub.add_parser("adc")
    c.add_argument("name")
    c.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    c.add_argument("--tran", nargs=3, default=["1p", "2p", ""], metavar=("STEP", "MAX", "OPTIONS"))
    for p in (a, k, c):
        p.add_argument("--netlist", help="leaf cells in place of those of circuits/")
        p.add_argument("--cmp", help="kea_cmp file in place of circuits/kea_cmp.sp")
    b = sub.add_parser("table")
    b.add_argument("ref")
    b.add_argument("names", nargs="*")
    m = sub.add_parser("compare")
    m.add_argument("ref")
    m.add_argument("names", nargs="*")
    args = ap.parse_args()
    {"run": run, "table": table, "blocks": blocks, "adc": adc, "compare": compare}[args.cmd](args)


if __name__ == "__main__":
    main()
