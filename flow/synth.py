#!/usr/bin/env python3
import json
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "synth")
PLATFORM = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2")
LIBRARY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLASSES = ("adc", "capture", "word")


def lib(corner):
    path = os.path.join(PLATFORM, "lib", LIBRARY[corner])
    if not os.path.isfile(path):
        sys.exit("synth: no library %s" % path)
    return path


def run(name, command, env):
    log = os.path.join(OUT, name + ".log")
    with open(log, "w") as f:
        result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **env), stdout=f,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stdout.write(open(log).read()[-4000:])
        sys.exit("synth: %s failed (exit %d), log %s" % (name, result.returncode, log))
    return open(log).read()


def registers(netlist):
    """Output net of every flip-flop of a netlist, by instance."""
    out, instance = {}, None
    for line in open(netlist):
        words = line.split()
        if len(words) >= 2 and words[0].startswith("sg13g2_"):
            instance = words[1].lstrip("\\")
        elif instance and line.strip().startswith(".Q("):
            out[instance] = line.strip()[3:].rstrip(",").rstrip(")").replace("\\", "").replace(" ", "")
    return out


def worst(path, names):
    """Worst check of a JSON timing report: (slack in ns, start, end, group)."""
    try:
        checks = json.load(open(path))["checks"]
    except (OSError, ValueError, KeyError) as error:
        sys.exit("synth: cannot read %s: %s" % (path, error))
    if not checks:
        sys.exit("synth: %s holds no timed path" % path)
    check = min(checks, key=lambda c: c["slack"])
    return (check["slack"] * 1e9, point(check["startpoint"], names),
            point(check["endpoint"], names), check["path_group"])


def point(pin, names):
    """A flip-flop by the register it holds, a clock gate or a port by its name."""
    instance, _, port = pin.rpartition("/")
    if instance in names:
        return "%s (%s of %s)" % (names[instance], port, instance)
    return pin


def main():
    os.makedirs(OUT, exist_ok=True)

    # SYNTHESIS
    run("yosys", ["yosys", "-q", "-l", os.path.join(OUT, "yosys_full.log"), "-c", "flow/synth.tcl"],
        {"SYNTH_LIB": lib("typ"), "SYNTH_OUT": OUT, "TMPDIR": "/tmp"})
    try:
        stat = json.load(open(os.path.join(OUT, "stat.json")))
        by_type = stat["design"]["num_cells_by_type"]
        area = stat["design"]["area"]
    except (OSError, ValueError, KeyError) as error:
        sys.exit("synth: cannot read the cell statistics: %s" % error)
    cells = sum(n for t, n in by_type.items() if t.startswith("sg13g2_"))
    flops = sum(n for t, n in by_type.items() if t.startswith(("sg13g2_df", "sg13g2_sdf")))
    latches = sum(n for t, n in by_type.items() if t.startswith("sg13g2_dl"))
    gates = by_type.get("sg13g2_lgcp_1", 0)
    if cells == 0:
        sys.exit("synth: no cell of the kit's library in the netlist")

    # BUFFER TREES
    text = run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", "flow/buffer.tcl"],
               {"FLOW_PLATFORM": PLATFORM, "SYNTH_OUT": OUT, "STA_LIB": lib("slow")})
    if "[ERROR" in text:
        sys.exit("synth: openroad reported an error, log %s" % os.path.join(OUT, "openroad.log"))
    buffered = [line.split("=")[1].strip() for line in text.splitlines()
                if line.startswith("cells_buffered =")]
    if len(buffered) != 1 or not buffered[0].isdigit():
        sys.exit("synth: openroad printed no cell count")

    # TIMING
    names = registers(os.path.join(OUT, "kea_rx_buffered.v"))
    result = {}
    for corner in ("slow", "fast"):
        reports = os.path.join(OUT, "sta_" + corner)
        os.makedirs(reports, exist_ok=True)
        for name in os.listdir(reports):
            os.remove(os.path.join(reports, name))
        text = run("sta_" + corner, ["sta", "-no_init", "-no_splash", "-exit", "flow/sta.tcl"],
                   {"STA_LIB": lib(corner), "STA_NETLIST": os.path.join(OUT, "kea_rx_buffered.v"),
                    "STA_REPORTS": reports})
        # check_setup and the constraints must print no warning
        for line in text.splitlines():
            if line.startswith(("Warning", "Error")):
                sys.exit("synth: sta at the %s library: %s" % (corner, line))
        for check in ("max", "min"):
            every = worst(os.path.join(reports, "all_%s.json" % check), names)
            for c in CLASSES:
                result[corner, check, c] = worst(os.path.join(reports, "%s_%s.json" % (c, check)), names)
            if min(result[corner, check, c][0] for c in CLASSES) > every[0] + 1e-6:
                sys.exit("synth: a %s path at %s is in no class: %s to %s"
                         % (check, corner, every[1], every[2]))

    # FIGURES
    print("cells = %d" % cells)
    print("cells_buffered = %s" % buffered[0])
    print("area_um2 = %.0f" % area)
    print("flops = %d" % flops)
    print("latches = %d" % latches)
    print("clock_gates = %d" % gates)
    for module, data in sorted(stat["modules"].items()):
        name = module.lstrip("\\").split("$")[0]
        print("cells_%s = %d" % (name, sum(n for t, n in data["num_cells_by_type"].items()
                                         if t.startswith("sg13g2_"))))
    for check, label in (("max", "setup"), ("min", "hold")):
        for corner in ("slow", "fast"):
            for c in CLASSES:
                print("%s_%s_slack_%s_ns = %.3f" % (c, label, corner, result[corner, check, c][0]))
        for c in CLASSES:
            print("%s_%s_slack_ns = %.3f"
                  % (c, label, min(result[k, check, c][0] for k in ("slow", "fast"))))
        internal = [(result[k, check, c], k) for k in ("slow", "fast") for c in ("capture", "word")]
        for corner in ("slow", "fast"):
            print("%s_slack_%s_ns = %.3f" % (label, corner, min(r[0] for r, k in internal if k == corner)))
        (slack, start, end, group), corner = min(internal, key=lambda x: x[0][0])
        print("%s_slack_ns = %.3f" % (label, slack))
        print("  worst %s path: %s library, %s, from %s to %s" % (label, corner, group, start, end))
        for c in ("capture", "adc"):
            (slack, start, end, group), corner = min(((result[k, check, c], k) for k in ("slow", "fast")),
                                                     key=lambda x: x[0][0])
            print("  worst %s %s path: %s library, %s, from %s to %s" % (c, label, corner, group, start, end))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime))


if __name__ == "__main__":
    main()
