"""Bench `clkbuf`: the lane's four clock buffers on the lane's own loads.

kea_clkbuf on clk0 and clk180, kea_clkbuf_early on clk0_e and clk180_e, wired as in kea_lane to both interleaves
(two kea_adc, each a kea_th and 7 kea_cmp) and the ladder, and kea_clkdly from c180d to clk_adc with 10 fF of the
logic's capture input. The bench phases come from spicelib.clock_sources with 1 ps rms jitter; the buffers have
their own supply, and kea_clkdly has one apart so that its energy is read alone.
Times are taken at VDD/2 over cycles 4 to 7, and every delay is measured from the source's own (jittered) edge, so
the figures below are the buffers' and not the jitter's:

  delay_out_ps, delay_early_ps   clk0 to c0 and clk0_e to c0e, mean of both edges
  d_ps                           c180 to c180d, mean of both edges; d_min_ps, d_max_ps over both main phases and
                                 both edges
  capture_ps                     c180d (A's strobe) to clk_adc, mean of both edges, each clk_adc edge from the c180d
                                 edge before it; capture_rise_ps, capture_fall_ps
  skew_ps                        worst difference in delay, same edge, within c0/c180, c0e/c180e and c0d/c180d
  cross_out_ps, cross_outd_ps    the same between one phase's rise and the other's fall (the T/H's CMOS switches)
  early_lead_ps                  50 ps plus the fall delay of c0 minus that of c0e (early_lead_c180_ps likewise)
  duty_out_pct, duty_outd_pct    50 % plus the fall delay minus the rise delay, the phase farthest from 50 %
  energy_pj_bit                  the four buffers' supply over four cycles (1 ns a bit), the loads' gates included
  energy_capture_pj_bit          kea_clkdly's supply likewise, clk_adc's load included
  edge_ps, edge_outd_ps          worst 20-80 % rise or fall at out and outd; edge_capture_ps at clk_adc
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

PERIOD = 1e-9
LEAD = 50e-12
T0 = 1.0e-9                # first fall of clk0_e
T_STOP = 8.9e-9            # the window's last c180d edge reaches clk_adc about 0.55 ns later at ss
WINDOW = (3.9e-9, 7.9e-9)  # four whole cycles in steady state
CLK_ADC_FF = 10.0          # the logic's capture input on clk_adc, as in the lane bench
VIC = 0.80                 # the T/H input common mode; +25 mV between two thresholds, so every decision is quick
VID = 0.025

PHASES = [("clk0_e", T0, True), ("clk0", T0 + LEAD, True), ("clk180_e", T0, False), ("clk180", T0 + LEAD, False)]
BUFFERED = {"c0": "clk0", "c180": "clk180", "c0e": "clk0_e", "c180e": "clk180_e", "c0d": "clk0", "c180d": "clk180"}
SAVED = list(BUFFERED) + ["clk_adc"]
REFS = "refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6"
TRIMS = " ".join(["0", "0", "0", "vdd"] * 7)   # mid code 8, LSB first


def deck():
    sources, edges = spicelib.clock_sources(PHASES, PERIOD, T_STOP, jitter=spicelib.CLOCK_JITTER)
    lines = ["* clkbuf bench: four clock buffers on the lane's loads", spicelib.includes(["kea_adc"]).rstrip(),
             "Vdd vdd 0 {vdd}", "Vck vddck 0 {vdd}", "Vcap vddcap 0 {vdd}",
             "Vip inp 0 %.4f" % (VIC + VID / 2), "Vin inn 0 %.4f" % (VIC - VID / 2), sources.rstrip(),
             "xck0 clk0 c0 c0d vddck 0 kea_clkbuf",
             "xck180 clk180 c180 c180d vddck 0 kea_clkbuf",
             "xck0e clk0_e c0e vddck 0 kea_clkbuf_early",
             "xck180e clk180_e c180e vddck 0 kea_clkbuf_early",
             "xcap c180d clk_adc vddcap 0 kea_clkdly",
             "xlad %s vcm vdd 0 kea_ladder" % REFS,
             "xa inp inn c0 c180 c0e c180e c180d 0 vcm %s\n+ %s\n+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 vdd 0 kea_adc" % (REFS, TRIMS),
             "xb inp inn c180 c0 c180e c0e c0d 0 vcm %s\n+ %s\n+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 vdd 0 kea_adc" % (REFS, TRIMS)]
    lines += ["Cff_%s%d %s%d 0 5f" % (s, i, s, i) for s in ("qa", "qb") for i in range(7)]
    lines.append("Cff_clk clk_adc 0 %gf" % CLK_ADC_FF)
    # B's vcm-side plates float before the first track phase; 1 Tohm to ground gives them an operating point
    lines.append(".option rshunt=1e12")
    lines += [".control",
              "tran 1p %g 0 2p" % T_STOP,
              "wrdata clkbuf_wave.txt %s i(Vck) i(Vcap)" % " ".join("v(%s)" % n for n in SAVED),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def delays(source_edges, buffered_edges):
    """Delay from each source edge in WINDOW to the next buffered edge of the same direction."""
    out = []
    for x in source_edges[(source_edges >= WINDOW[0]) & (source_edges <= WINDOW[1])]:
        later = buffered_edges[buffered_edges > x]
        if len(later) == 0:
            spicelib.fail("no buffered edge follows the source edge at %.4g s" % x)
        out.append(later[0] - x)
    if len(out) < 3:
        spicelib.fail("fewer than three source edges in the window")
    return np.array(out)


def edge_time(t, v, vdd):
    """Worst 20-80 % rise or fall time in WINDOW."""
    worst = 0.0
    for rising in (True, False):
        lo = crossings(t, v, 0.2 * vdd, rising)
        hi = crossings(t, v, 0.8 * vdd, rising)
        first, second = (lo, hi) if rising else (hi, lo)
        for x in first[(first >= WINDOW[0]) & (first <= WINDOW[1])]:
            later = second[second > x]
            if len(later):
                worst = max(worst, later[0] - x)
    if worst == 0.0:
        spicelib.fail("no whole edge in the window")
    return worst


def main():
    vdd = spicelib.corner()["vdd"]
    d = spicelib.workdir()
    text, src = deck()
    spicelib.run(text, d, "clkbuf")
    t, cols = spicelib.read_wrdata(os.path.join(d, "clkbuf_wave.txt"))
    wave = dict(zip(SAVED, cols))
    ivdd = cols[len(SAVED)]
    icap = cols[len(SAVED) + 1]

    # rise and fall delays of every buffered net from its own source edges
    dl = {}
    for net, phase in BUFFERED.items():
        rise, fall = src[phase]
        dl[net] = (delays(rise, crossings(t, wave[net], vdd / 2, True)),
                   delays(fall, crossings(t, wave[net], vdd / 2, False)))
    mean = {net: (r.mean(), f.mean()) for net, (r, f) in dl.items()}

    ps = 1e12
    spicelib.figure("delay_out_ps", ps * np.mean(mean["c0"]), "%.2f")
    spicelib.figure("delay_early_ps", ps * np.mean(mean["c0e"]), "%.2f")

    dd = {n: (mean[n + "d"][0] - mean[n][0], mean[n + "d"][1] - mean[n][1]) for n in ("c0", "c180")}
    spicelib.figure("d_ps", ps * np.mean(dd["c180"]), "%.2f")
    spicelib.figure("d_min_ps", ps * min(min(x) for x in dd.values()), "%.2f")
    spicelib.figure("d_max_ps", ps * max(max(x) for x in dd.values()), "%.2f")
    spicelib.figure("d_rise_ps", ps * dd["c180"][0], "%.2f")
    spicelib.figure("d_fall_ps", ps * dd["c180"][1], "%.2f")

    # clk180 to clk_adc nears a whole period at ss, so each clk_adc edge is timed from the c180d edge before it
    capture = [delays(crossings(t, wave["c180d"], vdd / 2, rising), crossings(t, wave["clk_adc"], vdd / 2, rising))
               .mean() for rising in (True, False)]
    spicelib.figure("capture_ps", ps * np.mean(capture), "%.2f")
    spicelib.figure("capture_rise_ps", ps * capture[0], "%.2f")
    spicelib.figure("capture_fall_ps", ps * capture[1], "%.2f")

    pairs = (("c0", "c180"), ("c0e", "c180e"), ("c0d", "c180d"))
    skew = max(abs(mean[a][k] - mean[b][k]) for a, b in pairs for k in (0, 1))
    spicelib.figure("skew_ps", ps * skew, "%.2f")

    def cross(a, b):
        return max(abs(mean[a][0] - mean[b][1]), abs(mean[a][1] - mean[b][0]))

    spicelib.figure("cross_out_ps", ps * max(cross("c0", "c180"), cross("c0e", "c180e")), "%.2f")
    spicelib.figure("cross_outd_ps", ps * cross("c0d", "c180d"), "%.2f")

    spicelib.figure("early_lead_ps", ps * (LEAD + mean["c0"][1] - mean["c0e"][1]), "%.2f")
    spicelib.figure("early_lead_c180_ps", ps * (LEAD + mean["c180"][1] - mean["c180e"][1]), "%.2f")

    def worst_duty(nets):
        vals = [50.0 + 100.0 * (mean[n][1] - mean[n][0]) / PERIOD for n in nets]
        return vals[int(np.argmax([abs(v - 50.0) for v in vals]))]

    spicelib.figure("duty_out_pct", worst_duty(["c0", "c180", "c0e", "c180e"]), "%.3f")
    spicelib.figure("duty_outd_pct", worst_duty(["c0d", "c180d"]), "%.3f")

    sel = (t >= WINDOW[0]) & (t <= WINDOW[0] + 4 * PERIOD)
    energy = -vdd * np.trapezoid(ivdd[sel], t[sel]) / 4.0
    spicelib.figure("energy_pj_bit", energy * 1e12, "%.4f")
    energy_capture = -vdd * np.trapezoid(icap[sel], t[sel]) / 4.0
    spicelib.figure("energy_capture_pj_bit", energy_capture * 1e12, "%.4f")

    spicelib.figure("edge_ps", ps * max(edge_time(t, wave[n], vdd) for n in ("c0", "c180", "c0e", "c180e")), "%.2f")
    spicelib.figure("edge_outd_ps", ps * max(edge_time(t, wave[n], vdd) for n in ("c0d", "c180d")), "%.2f")
    spicelib.figure("edge_capture_ps", ps * edge_time(t, wave["clk_adc"], vdd), "%.2f")


if __name__ == "__main__":
    main()
