#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

VCM = "{%.7f*vdd}" % spicelib.LADDER_CENTRE   # inputs and references at the ladder's reference centre
CLOAD = "9f"          # capture flop 5 fF + 20 um wire
T = 1e-9              # clock period
T_STROBE = 1.5e-9     # second strobe: the cell starts from its own reset
MOVING = 0.010        # a node that moves more than this in the window is pinned
SNAPSHOT_TOL = 0.050  # a free node's DC value against the transient
F_LOW = 1e6           # below this the noise is offset drift, not noise a decision
F_HIGH = 1e12


def trims(code):
    return " ".join(("vdd" if (code >> k) & 1 else "0") for k in range(4))


def cell_lines(inp="inp", inn="inn", clk="clk", q="q", qb="qb", name="x1"):
    return ["%s %s %s rp rn %s %s 0 %s %s vdd 0 kea_cmp" % (name, inp, inn, clk, trims(8), q, qb),
            "cq_%s %s 0 %s" % (name, q, CLOAD), "cqb_%s %s 0 %s" % (name, qb, CLOAD)]


def cross(t, v, level, t0, rising=True):
    """First crossing of LEVEL after t0, linearly interpolated."""
    s = np.sign(v - level)
    for j in np.nonzero(t >= t0)[0][:-1]:
        if (s[j] < 0 <= s[j + 1]) if rising else (s[j] > 0 >= s[j + 1]):
            return t[j] + (t[j + 1] - t[j]) * (level - v[j]) / (v[j + 1] - v[j])
    spicelib.fail("no crossing of %.3f V after %.0f ps" % (level, t0 * 1e12))


def read_named(path):
    if not os.path.exists(path):
        spicelib.fail("no result %s" % path)
    with open(path) as fh:
        names = fh.readline().split()
    a = np.loadtxt(path, skiprows=1)
    return {n: a[:, i] for i, n in enumerate(names)}


# ---------------------------------------------------------------- INTEGRATION TIME
def integration(inc, d, name="cmpnoise_tran"):
    """Strobe, end of integration and the cell's internal nodes from one transient of two decisions.

    The integration is taken to end where the fall of the xa/xb common mode has slowed to half its fastest
    rate: the input pairs have left saturation and the latch carries the decision from there."""
    deck = ["* kea_cmp integration time", inc, "vdd vdd 0 {vdd}",
            spicelib.strobe_clocks(["clk"], 0.5e-9 - spicelib.CLOCK_EDGE / 2, T, 2.2e-9),
            "vp inp 0 %s" % VCM, "vn inn 0 %s" % VCM, "vrp rp 0 %s" % VCM, "vrn rn 0 %s" % VCM]
    deck += cell_lines()
    deck += [".control", "tran 1p 2.2n", "set wr_vecnames", "set wr_singlescale",
             "wrdata %s.dat all" % name, ".endc", ".end"]
    spicelib.run("\n".join(deck) + "\n", d, name)
    w = read_named(os.path.join(d, name + ".dat"))
    for node in ("x1.xa", "x1.xb", "clk"):
        if node not in w:
            spicelib.fail("the transient has no %s: kea_cmp must have integrating nodes xa and xb" % node)
    t = w["time"]
    vdd = float(np.max(w["vdd"]))
    t0 = cross(t, w["clk"], vdd / 2, T_STROBE - 0.2e-9)
    cm = (w["x1.xa"] + w["x1.xb"]) / 2
    sel = (t >= t0) & (t <= t0 + 0.4e-9)
    ts, cs = t[sel], cm[sel]
    rate = -np.gradient(cs, ts)
    k = int(np.argmax(rate))
    after = np.nonzero(rate[k:] < rate[k] / 2)[0]
    if rate[k] <= 0 or len(after) == 0:
        spicelib.fail("the integrating nodes do not discharge after the strobe")
    t1 = ts[k + after[0]]
    nodes = {n: v for n, v in w.items() if n.startswith("x1.")}
    return {"t_strobe": t0, "t_end": t1, "tint": t1 - t0, "t": t, "nodes": nodes, "q": w["q"], "qb": w["qb"],
            "v_start": float(np.interp(t0, t, cm)), "v_end": float(np.interp(t1, t, cm))}


# ---------------------------------------------------------------- .NOISE AT MID-INTEGRATION
def snapshot(tr):
    """Node voltages at mid-integration, and which of them to pin: xa, xb, every node that moves in the
    window, and q/qb so the output latch keeps its state."""
    t = tr["t"]
    t_op = tr["t_strobe"] + tr["tint"] / 2
    win = (t >= tr["t_strobe"]) & (t <= tr["t_end"])
    values, pinned = {}, []
    for n, v in tr["nodes"].items():
        values[n] = float(np.interp(t_op, t, v))
        if n in ("x1.xa", "x1.xb") or np.ptp(v[win]) > MOVING:
            pinned.append(n)
    for n in ("q", "qb"):
        values[n] = float(np.interp(t_op, t, tr[n]))
        pinned.append(n)
    return values, pinned


def noise_deck(inc, values, pinned, name):
    # Pinning the moving nodes freezes the cell at the instant; the noise current each device injects into
    # xa and xb is then read in the pins, where the integrating capacitances would have collected it.
    deck = ["* kea_cmp input-referred noise at mid-integration", inc, "vdd vdd 0 {vdd}", "vclk clk 0 {vdd}",
            "vd d 0 dc 0 ac 1", "vcm cm 0 %s" % VCM, "ep inp cm d 0 0.5", "en inn cm d 0 -0.5",
            "vrp rp 0 %s" % VCM, "vrn rn 0 %s" % VCM]
    deck += cell_lines()
    for i, n in enumerate(pinned):
        deck.append("vpin%d %s 0 %.6f" % (i, n, values[n]))
    ia, ib = pinned.index("x1.xa"), pinned.index("x1.xb")
    deck += ["hsa out mid vpin%d 1" % ia, "hsb mid 0 vpin%d -1" % ib]
    free = [n for n in values if n not in pinned]
    # KLU breaks .noise, so Sparse 1.3 is asked for whatever the defaults
    deck += [".option sparse", ".control", "op"]
    for i, n in enumerate(free):
        deck += ["let free%d = v(%s)" % (i, n), "print free%d" % i]
    deck += ["noise v(out) vd dec 40 %g %g" % (F_LOW, F_HIGH), "setplot noise1", "set wr_singlescale",
             "wrdata %s.txt inoise_spectrum" % name, ".endc", ".end"]
    return "\n".join(deck) + "\n", free


def sigma_from_psd(f, density, tint):
    """rms of the input averaged over tint: one-sided density (V/sqrt(Hz)) weighted by sinc^2(pi f tint), which
    for a white density S_v gives S_v / (2 tint)."""
    fg = np.geomspace(f[0], f[-1], 40000)
    s = np.exp(np.interp(np.log(fg), np.log(f), np.log(np.asarray(density) ** 2)))
    return float(np.sqrt(np.trapezoid(s * np.sinc(fg * tint) ** 2, fg)))


def measure(inc, d, name="cmpnoise"):
    """Input-referred rms noise of kea_cmp over its integration time at the corner of INC (the lines that
    include the corner's models and the netlist). Returns a dict: noise_mv_rms, tint_ps and the record.

    The input pairs are taken to integrate their noise onto xa and xb as a boxcar of the integration time, at
    the small-signal point of mid-integration. Left out: the latch's noise once it regenerates, noise on a
    node pinned for the analysis (a reference gate kicked by the strobe), and drift below F_LOW."""
    os.makedirs(d, exist_ok=True)
    spicelib.write_spiceinit(d)
    tr = integration(inc, d, name + "_tran")
    values, pinned = snapshot(tr)
    deck, free = noise_deck(inc, values, pinned, name)
    m = spicelib.measures(spicelib.run(deck, d, name))
    off = 0.0
    for i, n in enumerate(free):
        key = "free%d" % i
        if key not in m:
            spicelib.fail("%s printed no %s" % (name, key))
        off = max(off, abs(m[key] - values[n]))
    if off > SNAPSHOT_TOL:
        spicelib.fail("%s: a free node settles %.0f mV from its transient value" % (name, off * 1e3))
    path = os.path.join(d, name + ".txt")
    if not os.path.exists(path):
        spicelib.fail("no result %s" % path)
    a = np.loadtxt(path)
    f, sv = a[:, 0], a[:, 1]
    if len(f) < 200 or not np.all(np.isfinite(sv)) or np.any(sv <= 0):
        spicelib.fail("%s: unreadable input-referred spectrum" % name)
    sigma = sigma_from_psd(f, sv, tr["tint"])
    return {"noise_mv_rms": 1e3 * sigma, "tint_ps": 1e12 * float(tr["tint"]),
            "white_nv": 1e9 * float(np.interp(1e9, f, sv)),
            "v_start": tr["v_start"], "v_op": values["x1.xa"] / 2 + values["x1.xb"] / 2, "v_end": tr["v_end"],
            "pinned": len(pinned), "free_off_mv": 1e3 * off}


# ---------------------------------------------------------------- STANDALONE RUNS
KIT = os.path.join(spicelib.PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNERS = {
    "tt": ("tt", "typ", "tt", 25, 1.20),
    "ss": ("ss", "wcs", "ss", 125, 1.14),
    "ff": ("ff", "bcs", "ff", -40, 1.26),
}


def header(corner, temp, path, seed_option=True):
    """The corner's model header in the form signoff writes it. The first seed option of a deck is the one
    ngspice keeps, so a deck with its own seed leaves it out."""
    mos, rc, dio, t_corner, vdd = CORNERS[corner]
    temp = t_corner if temp is None else temp
    with open(path, "w") as fh:
        fh.write("* %s temp=%g\n" % (corner, temp))
        for lib, sec in (("cornerMOSlv", "mos_" + mos), ("cornerMOShv", "mos_" + mos), ("cornerRES", "res_" + rc),
                         ("cornerCAP", "cap_" + rc), ("cornerHBT", "hbt_" + rc), ("cornerDIO", "dio_" + dio)):
            fh.write(".lib %s/%s.lib %s\n" % (KIT, lib, sec))
        fh.write(".include %s/sg13g2_bondpad.lib\n" % KIT)
        fh.write(".option %sreltol=1e-4\n.temp %g\n.param vdd=%g\n" % ("seed=1 " if seed_option else "", temp, vdd))
    return vdd, temp


def main():
    ap = argparse.ArgumentParser(description="kea_cmp input-referred noise at one corner, on a given netlist.")
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    ap.add_argument("--temp", type=float, help="temperature instead of the corner's")
    ap.add_argument("--netlist", default=os.path.join(spicelib.CIRCUITS, "kea_cmp.sp"))
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    d = os.path.abspath(a.out)
    os.makedirs(d, exist_ok=True)
    header(a.corner, a.temp, os.path.join(d, "header.spice"))
    inc = ".include %s\n.include %s\n" % (os.path.join(d, "header.spice"), os.path.abspath(a.netlist))
    r = measure(inc, d)
    for k, v in r.items():
        spicelib.figure(k, v)


if __name__ == "__main__":
    main()
