#!/usr/bin/env python3
"""Comparator bench (`cmp`): kea_cmp alone, at the corner signoff sets.

Clock: 1 GHz, 50 % duty, high = evaluate, a bench phase for each instance (spicelib.clock_sources: 50 ps edges
behind 100 ohm and a 20 fF route). Outputs q and qb each load 5 fF (the
capture flop's input) plus 4 fF of wire (20 um at 0.2 fF/um). Signal inputs and references sit at
kea_ladder's reference centre, 21.0625/27.3125 of the corner's vdd (0.925 V at 1.20 V), the held
node's common mode at the decision.

1. Thresholds (offset and trim). Seventeen comparator instances in one deck: the sixteen trim
   codes with zero reference difference, and code 8 with cal = 1 and the reference pair apart
   by +127.5 mV (the largest ladder tap, 150 mV x 0.85), which cal must hide. One more at code 8
   with refp - refn = +127.5 mV and cal = 0 shows the reference pair's weight (ref_gain).
   Each instance has its own DC differential input; a run starts from the precharged operating
   point, strobes once and reads q - qb where kea_rx would capture it: 500 ps after the strobe plus
   kea_clkdly's delay, measured at the corner by a pre-run of kea_clkdly on a bench phase (capture_ps).
   q and qb closer than half the supply there are unresolved, and that decision is retried a quarter of
   its bracket away (spicelib.Bisection), a run more. Bisection from +-120 mV about
   each instance's expected threshold: BISECT runs for all instances together (one ngspice run
   a step), so each threshold is known to 240 mV / 2^BISECT. The first decision from the
   precharged operating point gave the same threshold as the second and third decisions of a
   run at a constant input (tt, code 8, a check made while designing, not in this bench).
   Hysteresis (extra figure): two more instances, code 8, whose first cycle decides 50 mV above or
   below the code-8 threshold and whose second cycle is bisected within +-20 mV of the code-8 threshold (8 runs,
   0.16 mV), read at the second cycle's capture time; hysteresis_mv = threshold after a 0 minus
   threshold after a 1.
2. Timing and energy at code 8, with ideal input sources: cycles alternate threshold +2 mV /
   -2 mV (q toggles every cycle), then +-200 mV. decision_ps = slowest clock-50 % to q-50 % of
   the 2 mV cycles (both polarities: q rises as oa falls and q falls as ob falls, through
   paths of different depth in the output stage);
   clk_to_q_min_ps = fastest of the 200 mV cycles. energy_fj = charge from the cell's vdd over
   the 2 mV cycles x vdd / cycles. clk_cap_ff = the charge the clock source gives on a rising
   edge / vdd.
3. Kickback, in the same deck, on a second instance: the held-node model. The T/H's held node
   is a floating 250 fF shared by 7 comparators; seen by one comparator with the others
   kicking the same way (the worst case, all deciding alike), each of inp and inn is a 36 fF
   capacitor to a bottom plate at that common mode, driven by an ideal switch (100 ohm) from
   the source while the comparator precharges and left floating from 50 ps before the
   strobe until 50 ps after the clock falls. kickback_mv = largest change of v(inp) - v(inn)
   between the strobe and the clock's fall, over 2 mV and 200 mV cycles of both signs;
   kickback_cm_mv (extra) is the largest common-mode change in that window.
   kickback_small_mv (extra) is kickback_mv over the 2 mV cycles only: at 200 mV most of the
   change is the input pair's channel charge taking a share of the held difference (a gain,
   which the ADC bench measures through the T/H), at 2 mV it is the decision's own kick.
   hysteresis_abs_mv is its size. trim_cover_mv is the offset the trim can cancel either way,
   min(-threshold at code 0, threshold at code 15) from a zero input, and 0 when the codes are
   not monotonic; an offset at code 8 narrows one side.
4. devices: the transistors of kea_cmp, counted in the netlist this bench was given (each
   device line once, whatever its m): the lane's run time goes with this count.
"""
import os
import numpy as np
import spicelib
import cmpnoise

BISECT = 11          # runs of the threshold bisection (240 mV / 2^11 = 0.12 mV)
SPAN = 0.120         # bisection starts from +-120 mV
WIDE = 0.480         # second search of a threshold beyond the first span
WIDE_BISECT = 12     # 960 mV / 2^12 = 0.23 mV
VREF = 0.1275        # largest reference difference, 150 mV x 0.85
T = 1e-9             # clock period
CLOAD = "9f"         # capture flop 5 fF + 20 um wire at 0.2 fF/um

c = spicelib.corner()
vdd = c["vdd"]
VCM = spicelib.LADDER_CENTRE * vdd
d = spicelib.workdir()
inc = spicelib.includes()


def trim_cover(lo_mv, hi_mv, monotonic):
    """Trim reach both ways from a zero input; none when the codes do not step monotonically."""
    if not monotonic:
        return 0.0
    return min(-lo_mv, hi_mv)


def trims(code):
    return " ".join(("vdd" if (code >> k) & 1 else "0") for k in range(4))


# ---------------------------------------------------------------- CAPTURE DELAY
T_STROBE = 0.2e-9 + spicelib.CLOCK_EDGE / 2     # 50 % of the first strobe's source edge
clkdly = ("* kea_clkdly on a bench phase\n" + inc + spicelib.capture_clock() + "vdd vdd 0 {vdd}\n" +
          spicelib.strobe_clocks(["clk"], 0.2e-9, T, 1.5e-9) +
          "xcap clk clk_adc vdd 0 kea_clkdly\ncclk clk_adc 0 10f\n"
          ".control\ntran 2p 1.5n 0 5p\n"
          "meas tran t_fall when v(clk)=%g fall=1\nmeas tran t_cap when v(clk_adc)=%g fall=1\n.endc\n.end\n"
          % (vdd / 2, vdd / 2))
mc = spicelib.measures(spicelib.run(clkdly, d, "clkdly"))
if "t_fall" not in mc or "t_cap" not in mc:
    spicelib.fail("kea_clkdly pre-run: no clock or clk_adc fall")
CAPTURE = T / 2 + (mc["t_cap"] - mc["t_fall"])    # capture after the strobe


# ---------------------------------------------------------------- 1. thresholds
# instance list: (name, code, cal, refp - refn)
INST = [("c%d" % k, k, 0, 0.0) for k in range(16)]
INST.append(("cal", 8, 1, VREF))
INST.append(("ref", 8, 0, VREF))


def threshold_deck(vds):
    s = ["* kea_cmp thresholds: one bisection step for every instance", inc,
         "vdd vdd 0 {vdd}", spicelib.strobe_clocks(["clk_" + n for n, *_ in INST], 0.2e-9, T, 0.695e-9),
         "vcal1 calhi 0 {vdd}"]
    t_read = T_STROBE + CAPTURE
    for (n, code, cal, vr), vd in zip(INST, vds):
        s.append("vp_%s inp_%s 0 %.6f" % (n, n, VCM + vd / 2))
        s.append("vn_%s inn_%s 0 %.6f" % (n, n, VCM - vd / 2))
        s.append("vrp_%s rp_%s 0 %.6f" % (n, n, VCM + vr / 2))
        s.append("vrn_%s rn_%s 0 %.6f" % (n, n, VCM - vr / 2))
        s.append("x%s inp_%s inn_%s rp_%s rn_%s clk_%s %s %s q_%s qb_%s vdd 0 kea_cmp"
                 % (n, n, n, n, n, n, trims(code), "calhi" if cal else "0", n, n))
        s.append("cq_%s q_%s 0 %s" % (n, n, CLOAD))
        s.append("cqb_%s qb_%s 0 %s" % (n, n, CLOAD))
    s.append(".control")
    s.append("tran 2p %g" % (t_read + 5e-12))
    # q and qb at the capture time of the one strobe (the operating point is the precharged state)
    for n, *_ in INST:
        s.append("meas tran q_%s find v(q_%s) at=%g" % (n, n, t_read))
        s.append("meas tran qb_%s find v(qb_%s) at=%g" % (n, n, t_read))
    s.append(".endc")
    s.append(".end")
    return "\n".join(s) + "\n"


centre = np.array([vr for (_, _, cal, vr) in INST]) * np.array([0 if cal else 1 for (_, _, cal, _) in INST])
searches = [spicelib.Bisection(c - SPAN, c + SPAN, BISECT) for c in centre]
step = 0
while not all(b.done() for b in searches):
    m = spicelib.measures(spicelib.run(threshold_deck([b.x for b in searches]), d, "thr%02d" % step))
    for (n, *_), b in zip(INST, searches):
        q, qb = m.get("q_" + n), m.get("qb_" + n)
        if q is None or qb is None:
            spicelib.fail("threshold step %d: no q for %s" % (step, n))
        if not b.done() and not b.take(spicelib.decision(q, qb, vdd)):
            spicelib.fail("threshold step %d: %s unresolved at the capture time after %d retries" % (step, n, b.limit))
    step += 1
th = np.array([b.threshold() for b in searches])

# a threshold at an end of its span is searched again over a wider one
wide = {i: spicelib.Bisection(centre[i] - WIDE, centre[i] + WIDE, WIDE_BISECT)
        for i, b in enumerate(searches) if b.at_end()}
step = 0
while not all(b.done() for b in wide.values()):
    xs = list(th)
    for i, b in wide.items():
        xs[i] = b.x
    m = spicelib.measures(spicelib.run(threshold_deck(xs), d, "wide%02d" % step))
    for i, b in wide.items():
        n = INST[i][0]
        q, qb = m.get("q_" + n), m.get("qb_" + n)
        if q is None or qb is None:
            spicelib.fail("wide step %d: no q for %s" % (step, n))
        if not b.done() and not b.take(spicelib.decision(q, qb, vdd)):
            spicelib.fail("wide step %d: %s unresolved at the capture time after %d retries" % (step, n, b.limit))
    step += 1
for i, b in wide.items():
    if b.at_end():
        spicelib.fail("threshold of %s beyond +-%g mV" % (INST[i][0], WIDE * 1e3))
    th[i] = b.threshold()
undecided = sum(b.retries for b in searches) + sum(b.retries for b in wide.values())
thr = {n: th[i] for i, (n, *_) in enumerate(INST)}


def hysteresis_deck(vds, force):
    s = ["* kea_cmp hysteresis: second decision after a forced first one", inc,
         "vdd vdd 0 {vdd}", spicelib.strobe_clocks(["clk_h1", "clk_h0"], 0.2e-9, T, 1.695e-9), "vr r 0 %.6f" % VCM]
    for n, prev, vd in (("h1", thr["c8"] + force, vds[0]), ("h0", thr["c8"] - force, vds[1])):
        for node, sg in (("p", 1), ("n", -1)):
            s.append("v%s_%s %s_%s 0 pwl(0 %.6f 0.8n %.6f 0.82n %.6f)"
                     % (node, n, node, n, VCM + sg * prev / 2, VCM + sg * prev / 2, VCM + sg * vd / 2))
        s.append("x%s p_%s n_%s r r clk_%s 0 0 0 vdd 0 q_%s qb_%s vdd 0 kea_cmp" % (n, n, n, n, n, n))
        s.append("cq_%s q_%s 0 %s" % (n, n, CLOAD))
        s.append("cqb_%s qb_%s 0 %s" % (n, n, CLOAD))
    s.append(".control")
    t_read = T_STROBE + T + CAPTURE
    s.append("tran 2p %g" % (t_read + 5e-12))
    for n in ("h1", "h0"):
        s.append("meas tran q_%s find v(q_%s) at=%g" % (n, n, t_read))
        s.append("meas tran qb_%s find v(qb_%s) at=%g" % (n, n, t_read))
    s.append(".endc")
    s.append(".end")
    return "\n".join(s) + "\n"


def hysteresis_search(half, steps, force, tag):
    hsearch = [spicelib.Bisection(thr["c8"] - half, thr["c8"] + half, steps) for _ in range(2)]
    step = 0
    while not all(b.done() for b in hsearch):
        m = spicelib.measures(spicelib.run(hysteresis_deck([b.x for b in hsearch], force), d, "%s%02d" % (tag, step)))
        for n, b in zip(("h1", "h0"), hsearch):
            if m.get("q_" + n) is None or m.get("qb_" + n) is None:
                spicelib.fail("%s step %d: no q for %s" % (tag, step, n))
            if not b.done() and not b.take(spicelib.decision(m["q_" + n], m["qb_" + n], vdd)):
                spicelib.fail("%s step %d: %s unresolved at the capture time after %d retries" % (tag, step, n, b.limit))
        step += 1
    return hsearch


# a memory beyond +-20 mV is searched again over +-160 mV, after a first decision 200 mV off
hsearch = hysteresis_search(0.02, 8, 0.05, "hys")                                 # 0.16 mV
if any(b.at_end() for b in hsearch):
    undecided += sum(b.retries for b in hsearch)
    hsearch = hysteresis_search(0.16, 11, 0.2, "hyswide")
    if any(b.at_end() for b in hsearch):
        spicelib.fail("hysteresis search ran into its +-160 mV window")
undecided += sum(b.retries for b in hsearch)
hth = np.array([b.threshold() for b in hsearch])
codes = np.array([thr["c%d" % k] for k in range(16)])
mid8 = codes[8]

# ---------------------------------------------------------------- 2./3. timing, energy, kickback
# cycle k evaluates from 0.5 + k ns; cycle 0 is a warm-up at +2 mV
SEQ = [+2e-3, -2e-3, +2e-3, -2e-3, +2e-3, -0.2, +0.2, -0.2, +0.2]
SMALL = range(1, 5)
LARGE = range(5, 9)
NCYC = len(SEQ)


def pwl(values, offset, sign):
    """Differential input held through each evaluate phase, changed 100 ps after the clock falls."""
    pts = [(0.0, offset + sign * values[0] / 2)]
    for k in range(1, len(values)):
        t = 1.0e-9 + (k - 1) * T + 0.1e-9       # 100 ps after the fall ending cycle k-1
        pts.append((t, offset + sign * values[k - 1] / 2))
        pts.append((t + 20e-12, offset + sign * values[k] / 2))
    return "pwl(" + " ".join("%.5g %.6f" % p for p in pts) + ")"


vals = [mid8 + v for v in SEQ]
tstop = 0.5e-9 + NCYC * T
deck = ["* kea_cmp timing, energy, clock load and kickback at code 8", inc,
        "vdda vdda 0 {vdd}", "vddk vddk 0 {vdd}",
        spicelib.strobe_clocks(["clka", "clkk"], 0.5e-9, T, tstop),
        "vrp rp 0 %.6f" % VCM, "vrn rn 0 %.6f" % VCM, "vcm vcm 0 %.6f" % VCM,
        "vt3 t3 0 {vdd}",
        # instance a: ideal inputs (timing, energy, clock load)
        "vpa inpa 0 " + pwl(vals, VCM, +1), "vna inna 0 " + pwl(vals, VCM, -1),
        "xa inpa inna rp rn clka 0 0 0 t3 0 qa qba vdda 0 kea_cmp",
        "cqa qa 0 %s" % CLOAD, "cqba qba 0 %s" % CLOAD,
        # instance k: held-node model (kickback)
        "vpk srcp 0 " + pwl(vals, VCM, +1), "vnk srcn 0 " + pwl(vals, VCM, -1),
        "vtrk trk 0 pulse({vdd} 0 %g 10p 10p %g %g)" % (0.5e-9 - 50e-12, T / 2 + 100e-12 - 10e-12, T),
        "strkp srcp inpk trk 0 swtrk", "strkn srcn innk trk 0 swtrk",
        ".model swtrk sw vt=0.6 vh=0 ron=100 roff=1e15",
        "chp inpk vcm 36f", "chn innk vcm 36f",
        "xk inpk innk rp rn clkk 0 0 0 t3 0 qk qbk vddk 0 kea_cmp",
        "cqk qk 0 %s" % CLOAD, "cqbk qbk 0 %s" % CLOAD,
        ".control",
        "tran 0.5p %g" % tstop,
        "wrdata tim.dat v(clka) v(qa) i(vdda) i(vclka) v(inpk) v(innk) v(clkk)",
        ".endc", ".end"]
spicelib.run("\n".join(deck) + "\n", d, "timing")
t, (vclk, vq, idd, iclk, vkp, vkn, vclkk) = spicelib.read_wrdata(os.path.join(d, "tim.dat"))


def cross(tt, v, level, t0, t1):
    """First crossing of LEVEL in [t0, t1], linearly interpolated; None if none."""
    sel = np.where((tt >= t0) & (tt <= t1))[0]
    for j in sel[:-1]:
        a, b = v[j] - level, v[j + 1] - level
        if a == 0:
            return tt[j]
        if a * b < 0:
            return tt[j] + (tt[j + 1] - tt[j]) * a / (a - b)
    return None


def integ(tt, y, t0, t1):
    sel = (tt >= t0) & (tt <= t1)
    return np.trapezoid(y[sel], tt[sel])


# A cycle that does not toggle leaves the timing figures out, so their rows fail as not measured, while the
# thresholds, trim and memory above are still printed.
half = vdd / 2
tcq = {}
timing_miss = None
for k in range(1, NCYC):
    t0 = 0.5e-9 + k * T
    tc = cross(t, vclk, half, t0 - 5e-12, t0 + 50e-12)
    tq = cross(t, vq, half, t0, t0 + T)
    want_up = SEQ[k] > 0
    if tc is None or tq is None:
        timing_miss = "cycle %d: q did not move (clock %s, q %s)" % (k, tc, tq)
        break
    if (vq[np.searchsorted(t, t0 + 0.9 * T)] > half) != want_up:
        timing_miss = "cycle %d: q decided the wrong way" % k
        break
    tcq[k] = tq - tc
if timing_miss is None:
    decision = max(tcq[k] for k in SMALL)
    cq_min = min(tcq[k] for k in LARGE)

e_small = -vdd * integ(t, idd, 0.5e-9 + SMALL[0] * T, 0.5e-9 + (SMALL[-1] + 1) * T) / len(SMALL)
e_large = -vdd * integ(t, idd, 0.5e-9 + LARGE[0] * T, 0.5e-9 + (LARGE[-1] + 1) * T) / len(LARGE)

qclk = []
for k in range(1, NCYC):
    t0 = 0.5e-9 + k * T
    qclk.append(-integ(t, iclk, t0 - 10e-12, t0 + 200e-12))
clk_cap = max(qclk) / vdd - spicelib.CLOCK_ROUTE      # the source also charges its route

kick, kick_cm, kick_small = 0.0, 0.0, 0.0
vdk = vkp - vkn
vck = (vkp + vkn) / 2
for k in range(1, NCYC):
    t0 = 0.5e-9 + k * T
    j0 = np.searchsorted(t, t0 - 10e-12)
    sel = (t >= t0) & (t <= t0 + T / 2)
    kick = max(kick, np.max(np.abs(vdk[sel] - vdk[j0])))
    if k in SMALL:
        kick_small = max(kick_small, np.max(np.abs(vdk[sel] - vdk[j0])))
    kick_cm = max(kick_cm, np.max(np.abs(vck[sel] - vck[j0])))



def count_devices(path):
    """Transistor lines inside .subckt kea_cmp of the netlist signoff handed over."""
    n, inside = 0, False
    with open(path) as fh:
        for line in fh:
            w = line.split()
            if not w:
                continue
            if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == "kea_cmp":
                inside = True
            elif w[0].lower() == ".ends" and inside:
                return n
            elif inside and w[0][:1].lower() in "xm" and any(
                    t.lower().startswith(("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"))
                    for t in w[1:]):
                n += 1
    spicelib.fail("no kea_cmp subcircuit (or no .ends) in %s" % path)


devices = count_devices(spicelib.env("SIGNOFF_NETLIST"))
if devices == 0:
    spicelib.fail("kea_cmp in the netlist has no transistor")
mono = int(np.all(np.diff(codes) > 0))
steps = np.diff(codes)
trim_lo = (codes[0] - mid8) * 1e3
trim_hi = (codes[15] - mid8) * 1e3
hysteresis = (hth[1] - hth[0]) * 1e3
if timing_miss is None:
    spicelib.figure("decision_ps", decision * 1e12)
    spicelib.figure("clk_to_q_min_ps", cq_min * 1e12)
    spicelib.figure("clk_to_q_max_ps", decision * 1e12)
else:
    print("# timing not measured: " + timing_miss)
spicelib.figure("energy_fj", e_small * 1e15)
spicelib.figure("energy_large_fj", e_large * 1e15)
spicelib.figure("trim_step_mv", np.mean(steps) * 1e3)
spicelib.figure("trim_step_min_mv", np.min(steps) * 1e3)
spicelib.figure("trim_step_max_mv", np.max(steps) * 1e3)
spicelib.figure("trim_range_lo_mv", trim_lo)
spicelib.figure("trim_range_hi_mv", trim_hi)
spicelib.figure("trim_monotonic", mono, "%d")
spicelib.figure("trim_cover_mv", trim_cover(codes[0] * 1e3, codes[15] * 1e3, mono))
spicelib.figure("offset_mid_mv", mid8 * 1e3)
spicelib.figure("cal_offset_mv", thr["cal"] * 1e3)
spicelib.figure("ref_gain", (thr["ref"] - mid8) / VREF)
spicelib.figure("hysteresis_mv", hysteresis)
spicelib.figure("hysteresis_abs_mv", abs(hysteresis))
spicelib.figure("kickback_mv", kick * 1e3)
spicelib.figure("kickback_cm_mv", kick_cm * 1e3)
spicelib.figure("kickback_small_mv", kick_small * 1e3)
spicelib.figure("devices", devices, "%d")
spicelib.figure("clk_cap_ff", clk_cap * 1e15)
spicelib.figure("capture_ps", CAPTURE * 1e12)
spicelib.figure("retries", undecided, "%d")
for k in range(16):
    print("# code %2d threshold %+8.3f mV" % (k, codes[k] * 1e3))

# INPUT-REFERRED NOISE
noise = cmpnoise.measure(inc, d)
spicelib.figure("noise_mv_rms", noise["noise_mv_rms"])
spicelib.figure("noise_tint_ps", noise["tint_ps"])
