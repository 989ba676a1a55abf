"""Bench `clkbuf`: the four clock buffers of the lane (kea_clkbuf) with their planned loads.

Four instances, one a bench phase: clk0, clk180 and the early copies clk0_e, clk180_e leading by
50 ps. Each phase is ideal: 1 GHz, rail to rail, 50 % duty, linear edges of 30 ps 20-80 % (50 ps
0-100 %). Every instance carries the same load (architecture, "Blocks"; the lane adds the dummies):

  out : 60 fF of switch gates. c0 and c180 drive the T/H input and hold switches of both
        interleaves; c0e and c180e drive the bottom-plate switches (30 fF) plus a 30 fF dummy.
  outd: 7 comparator clocks of CMP_CLK_FF each plus 10 fF: c180d = clk_adc (the logic's capture
        input, 10 fF); c0d carries a 10 fF dummy in its place; c0ed and c180ed carry a dummy of the
        whole load.
The route of out and outd is inside the cell (its wire loads).

Figures (all from the transient below, measured over cycles 4 to 7, crossings at VDD/2):
  delay_out_ps    in -> out of clk0, mean of the rising and falling edge
  d_ps            out -> outd of clk180 (clk_adc), mean of both edges; d_min_ps, d_max_ps the
                  extremes over the four phases and both edges
  skew_ps         worst over out and outd of the spacing of the complementary pair minus 500 ps
                  (c0/c180 and c0e/c180e; rising edge against rising edge, falling against falling)
  cross_out_ps    worst misalignment at out of one phase's rising edge with the other's falling edge
                  (the T/H's CMOS switches take clk and clkb from the pair); cross_outd_ps at outd
  early_lead_ps   fall of c0 minus fall of c0e at out (early_lead_c180_ps likewise)
  duty_out_pct, duty_outd_pct   high time over the period, the phase farthest from 50 %
  energy_pj_bit   all four buffers (with the loads they drive), from the supply, per 1 ns (1 bit)
  edge_ps         worst 20-80 % rise or fall time at out; edge_outd_ps at outd
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

# Comparator clock pin capacitance. Until the comparator bench prints clk_cap_ff this is the
# brief's planning value; replace it with that figure once kea_cmp is settled.
CMP_CLK_FF = 8.0
CLK_ADC_FF = 10.0          # the logic's capture input on clk_adc (and its dummy on c0d)
TH_GATE_FF = 60.0          # T/H input and hold switch gates of both interleaves, per phase
BP_GATE_FF = 30.0          # bottom-plate switch gates, per early phase
OUTD_FF = 7 * CMP_CLK_FF + CLK_ADC_FF

PERIOD = 1e-9
T_RAMP = 50e-12            # 0-100 % of a linear edge whose 20-80 % is 30 ps
LEAD = 50e-12
T_STOP = 8.8e-9
WINDOW = (3.9e-9, 7.9e-9)  # four whole cycles in steady state

PHASES = [  # name, delay of the source's rising-edge start, out load, dummy on out, outd load
    ("c0", 200e-12, TH_GATE_FF, 0.0, OUTD_FF),
    ("c180", 700e-12, TH_GATE_FF, 0.0, OUTD_FF),
    ("c0e", 200e-12 - LEAD, BP_GATE_FF, TH_GATE_FF - BP_GATE_FF, OUTD_FF),
    ("c180e", 700e-12 - LEAD, BP_GATE_FF, TH_GATE_FF - BP_GATE_FF, OUTD_FF),
]


def deck():
    lines = ["* clkbuf bench: four kea_clkbuf with their planned loads", spicelib.includes()]
    lines.append("Vck vddck 0 {vdd}")
    for name, td, cout, cdummy, coutd in PHASES:
        lines.append("V%s %s_in 0 PULSE(0 {vdd} %.4gp %.4gp %.4gp %.4gp %.4gp)" % (
            name, name, td * 1e12, T_RAMP * 1e12, T_RAMP * 1e12,
            (PERIOD / 2 - T_RAMP) * 1e12, PERIOD * 1e12))
        lines.append("X%s %s_in %s %sd vddck 0 kea_clkbuf" % (name, name, name, name))
        lines.append("Cg_%s %s 0 %gf" % (name, name, cout))
        if cdummy > 0:
            lines.append("Cdum_%s %s 0 %gf" % (name, name, cdummy))
        lines.append("Cg_%sd %sd 0 %gf" % (name, name, coutd))
    nodes = []
    for name, *_ in PHASES:
        nodes += ["v(%s_in)" % name, "v(%s)" % name, "v(%sd)" % name]
    lines += [
        ".tran 1p %g 0 1p" % T_STOP,
        ".control",
        "run",
        "wrdata clkbuf_wave.txt %s i(Vck)" % " ".join(nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, linearly interpolated, in WINDOW."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])
    return tc[(tc >= WINDOW[0]) & (tc <= WINDOW[1])]


def main():
    c = spicelib.corner()
    vdd = c["vdd"]
    d = spicelib.workdir()
    spicelib.run(deck(), d, "clkbuf")
    t, cols = spicelib.read_wrdata(os.path.join(d, "clkbuf_wave.txt"))
    wave = {}
    k = 0
    for name, *_ in PHASES:
        for suffix in ("_in", "", "d"):
            wave[name + suffix] = cols[k]
            k += 1
    ivdd = cols[k]

    def crossings_all(v, rising):
        """Every crossing of VDD/2 after the first cycle (so edges after the window count)."""
        a, b = v[:-1] - vdd / 2, v[1:] - vdd / 2
        idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
        tc = t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])
        return tc[tc > PERIOD]

    edges = {}
    for key, v in wave.items():
        r = crossings(t, v, vdd / 2, True)
        f = crossings(t, v, vdd / 2, False)
        if len(r) < 4 or len(f) < 4:
            spicelib.fail("%s does not toggle at VDD/2 four times in the window" % key)
        edges[key] = (r[:4], f[:4])

    def delay(src, dst, rising):
        """Delay from each edge of src to the next same-direction edge of dst."""
        a = edges[src][0 if rising else 1]
        b_all = crossings_all(wave[dst], rising)
        out = []
        for x in a:
            later = b_all[b_all > x]
            if len(later) == 0:
                continue
            out.append(later[0] - x)
        if not out:
            spicelib.fail("no %s edge of %s follows %s" % ("rising" if rising else "falling", dst, src))
        return np.array(out)

    ps = 1e12
    d_out = np.concatenate([delay("c0_in", "c0", True), delay("c0_in", "c0", False)])
    spicelib.figure("delay_out_ps", ps * d_out.mean(), "%.2f")
    dd = {n: (delay(n, n + "d", True), delay(n, n + "d", False)) for n, *_ in PHASES}
    spicelib.figure("d_ps", ps * np.concatenate(dd["c180"]).mean(), "%.2f")
    alld = np.concatenate([np.concatenate(x) for x in dd.values()])
    spicelib.figure("d_min_ps", ps * alld.min(), "%.2f")
    spicelib.figure("d_max_ps", ps * alld.max(), "%.2f")
    spicelib.figure("d_rise_ps", ps * dd["c180"][0].mean(), "%.2f")
    spicelib.figure("d_fall_ps", ps * dd["c180"][1].mean(), "%.2f")

    def pair_skew(a, b):
        """Worst timing error between the complementary phases a and b (b ideally 500 ps later)."""
        ra, fa = edges[a]
        rb, fb = crossings_all(wave[b], True), crossings_all(wave[b], False)
        worst = 0.0
        for x in ra:   # same edge: b rises 500 ps after a; complementary: b falls as a rises
            worst = max(worst, abs(rb[rb > x][0] - x - PERIOD / 2), np.min(np.abs(fb - x)))
        for x in fa:
            worst = max(worst, abs(fb[fb > x][0] - x - PERIOD / 2), np.min(np.abs(rb - x)))
        return worst

    def same_edge_skew(a, b):
        """b's edges against a's edges 500 ps earlier, rising with rising and falling with falling."""
        ra, fa = edges[a]
        rb, fb = crossings_all(wave[b], True), crossings_all(wave[b], False)
        return max(max(abs(rb[rb > x][0] - x - PERIOD / 2) for x in ra),
                   max(abs(fb[fb > x][0] - x - PERIOD / 2) for x in fa))

    pairs_out = (("c0", "c180"), ("c0e", "c180e"))
    pairs_outd = (("c0d", "c180d"), ("c0ed", "c180ed"))
    spicelib.figure("skew_ps", ps * max(same_edge_skew(a, b) for a, b in pairs_out + pairs_outd), "%.2f")
    spicelib.figure("cross_out_ps", ps * max(pair_skew(a, b) for a, b in pairs_out), "%.2f")
    spicelib.figure("cross_outd_ps", ps * max(pair_skew(a, b) for a, b in pairs_outd), "%.2f")

    def lead(late, early):
        fe = crossings_all(wave[early], False)
        return np.array([x - fe[fe < x][-1] for x in edges[late][1]])

    lead0 = lead("c0", "c0e")
    lead180 = lead("c180", "c180e")
    spicelib.figure("early_lead_ps", ps * lead0.mean(), "%.2f")
    spicelib.figure("early_lead_c180_ps", ps * lead180.mean(), "%.2f")

    def duty(key):
        r, f = edges[key]
        high = [f[f > x][0] - x for x in r if np.any(f > x)]
        return 100.0 * np.mean(high) / PERIOD

    def worst_duty(keys):
        vals = [duty(k) for k in keys]
        return vals[int(np.argmax([abs(v - 50.0) for v in vals]))]

    spicelib.figure("duty_out_pct", worst_duty(["c0", "c180", "c0e", "c180e"]), "%.3f")
    spicelib.figure("duty_outd_pct", worst_duty(["c0d", "c180d", "c0ed", "c180ed"]), "%.3f")

    sel = (t >= WINDOW[0]) & (t <= WINDOW[0] + 4 * PERIOD)
    energy = -vdd * np.trapezoid(ivdd[sel], t[sel]) / 4.0       # J per 1 ns cycle, all four buffers
    spicelib.figure("energy_pj_bit", energy * 1e12, "%.4f")

    def edge_time(key):
        v = wave[key]
        worst = 0.0
        for rising in (True, False):
            lo = crossings(t, v, 0.2 * vdd, rising)
            hi = crossings(t, v, 0.8 * vdd, rising)
            first, second = (lo, hi) if rising else (hi, lo)
            for x in first:
                later = second[second > x]
                if len(later):
                    worst = max(worst, later[0] - x)
        return worst

    spicelib.figure("edge_ps", ps * max(edge_time(k) for k in ("c0", "c180", "c0e", "c180e")), "%.2f")
    spicelib.figure("edge_outd_ps", ps * max(edge_time(k) for k in ("c0d", "c180d", "c0ed", "c180ed")), "%.2f")


if __name__ == "__main__":
    main()
