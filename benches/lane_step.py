"""Step and tolerance study of the lane's transistor deck (doc/lane_step.md).

    python3 benches/lane_step.py run NAME --corner tt --step 10p --max 5p --options "method=gear reltol=1e-4"
    python3 benches/lane_step.py table REF NAME [NAME ...]

`run` simulates the transistor lane alone (trim codes at 8) in build/lane_step/NAME on the corner's models, with the
leaf cells of circuits/, and keeps its codes and figures. `table` compares runs with the reference run REF.
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402
import spicelib  # noqa: E402

OUT = os.path.join(spicelib.ROOT, "build", "lane_step")
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
STUDY_BITS = 230   # the lane's length when the study was run; codes are compared line by line
CELLS = ["kea_term", "kea_bias", "kea_ctle", "kea_th", "kea_cmp", "kea_ladder", "kea_clkbuf", "kea_clkbuf_early",
         "kea_clkdly"]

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


def run(args):
    d = os.path.join(OUT, args.name)
    os.makedirs(d, exist_ok=True)
    vdd, temp = header(args.corner, os.path.join(d, "header.spice"))
    net = os.path.join(d, "cells.spice")
    with open(net, "w") as fh:
        for cell in CELLS:
            fh.write(open(os.path.join(spicelib.CIRCUITS, cell + ".sp")).read() + "\n")
    os.environ.update({"SIGNOFF_DIR": d, "SIGNOFF_HEADER": os.path.join(d, "header.spice"),
                       "SIGNOFF_NETLIST": net, "SIGNOFF_CORNER": args.corner,
                       "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)})
    c = spicelib.corner()
    spicelib.workdir()
    clock = lane.Stopwatch()
    r = lane.transistor_run(d, c, [lane.TRIM_MID] * 14, clock, args.step, args.max, args.options,
                           STUDY_BITS)
    lane.print_transistor_figures(r)
    spicelib.figure("cpu_ngspice_s", clock.stages["ngspice"])
    res = {"name": args.name, "corner": args.corner, "step": args.step, "max": args.max, "options": args.options,
           "cpu_s": clock.stages["ngspice"], "points": r["steps"],
           "codes": ["%s %s" % (a, b) for _, _, a, b in r["lines"]],
           "setup_a_ps": r["margins"]["a"][0] * 1e12, "hold_a_ps": r["margins"]["a"][1] * 1e12,
           "setup_b_ps": r["margins"]["b"][0] * 1e12, "hold_b_ps": r["margins"]["b"][1] * 1e12,
           "eye_height_mv": r["eye"]["height_mv"], "eye_width_ui": r["eye"]["width_ui"],
           "energy_pj_bit": r["energy_pj_bit"], "end_code_share": r["end_code_share"]}
    with open(os.path.join(d, "result.json"), "w") as fh:
        json.dump(res, fh, indent=1)


def table(args):
    runs = []
    for name in [args.ref] + args.names:
        with open(os.path.join(OUT, name, "result.json")) as fh:
            runs.append(json.load(fh))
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
    b = sub.add_parser("table")
    b.add_argument("ref")
    b.add_argument("names", nargs="*")
    args = ap.parse_args()
    run(args) if args.cmd == "run" else table(args)


if __name__ == "__main__":
    main()
