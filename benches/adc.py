#!/usr/bin/env python3
"""Bench `adc`: one ADC interleave (kea_adc: kea_th and seven kea_cmp) with kea_ladder and the four
clock buffers, thresholds referred to kea_th's INPUT (design review R8, R9).

The clock path is loaded as in the lane: interleave A (kea_adc on clk0, comparators strobed by
clk180's delayed copy) is measured, interleave B (kea_adc on clk180, comparators on clk0's delayed
copy) shares the input, the ladder and the clocks. Trims at mid code 8 (1000), cal low, input
common mode 0.80 V (the middle of the second CTLE stage's 0.7-0.9 V).

One sample a nanosecond: A's input difference is held through A's sampling edge and moved 440 ps
after it (a pre-run of the clock path gives the buffered edge times). A's bits are read where kea_rx
captures them, at the fall of clk_adc (c180d through kea_clkdly, as in kea_lane) after each strobe;
q and qb closer than half the supply there are unresolved. Searches:
  1. a staircase of input differences, -250 to +250 mV in 25 mV steps, brackets each threshold
     (each comparator's resolved bits must be monotonic in it; an unresolved one widens its bracket);
  2. bisection of all seven brackets together, one sample a comparator a round (middle ones first), BISECT
     rounds, and a round more for each unresolved decision, which is retried a quarter of its bracket away.
Printed:
  thr0_mv .. thr6_mv  input-referred threshold of comparator i (the mid-point of its last bracket)
  full_scale_mvppd    FS = 8 x the mean step (thr6 - thr0)/6
  thr_err_max_mv      worst |thr_i - (i-3) x FS/8|: each threshold against its share of the full scale it
                      makes (the ladder tracks VDD, so the full scale moves with the supply)
  gain                effective gain of kea_th into its comparators: slope of the ladder's
                      differential references (refp_i - refn_i, at DC) over the thresholds
  thr_offset_mv       mean of the thresholds (a common shift)
  kickback_mv         worst change of A's held difference from the strobe to 230 ps after it, over
                      every sample of the staircase, after the part proportional to the held value
                      (a fit over all samples: the gain change while the comparators fire) is taken
                      out: the decision-dependent part
  kickback_raw_mv     the same without that part taken out
  ladder_err_mv       worst |(refp_i - refn_i) at one of A's strobes - its DC value| over the
                      staircase, every tap (both interleaves' comparators kick the ladder)
  model_thr0_mv .. model_thr6_mv, model_full_scale_mvppd
                      the same thresholds found the model bench's way (benches/modelblocks.py: the servo through
                      the T/H for comparators 0, 3 and 6, kea_cmp alone on the seven positions, the map)
  model_thr_gap_mv    worst |thr_i - model_thr_i|
"""
import os
import numpy as np
import modelblocks
import spicelib
from adcclock import PER, T0, clocks, crossings

VIC = 0.80
TMOVE = 440e-12
WIN = 230e-12
# Interleave B's vcm-side plates float at the start, and at ss -40 C their switches leak too little for
# an operating point (NaN). 1 Tohm from every node to ground gives them one; on 300 fF that is 0.3 s.
RSHUNT = ".option rshunt=1e12\n"
STAIR_MV = [-250.0 + 25.0 * i for i in range(21)]
# The comparators' kick lifts the floating held nodes' common mode over the first decisions of a run, and a
# reference weighs more against a lower one, so thresholds are read from the fourth sample on, the outer ones
# last: a bisection round probes the comparators in ORDER, where the common mode has settled for the outer two.
WARMUP = 3
ORDER = [3, 2, 4, 1, 5, 0, 6]
BISECT = 7                       # 25 mV / 2^7 = 0.2 mV final bracket (the staircase makes 1 step more)
CAPTURE_TAIL = 300e-12           # run on past the last sampling edge's strobe to its clk_adc fall
TRAN = ("1p", "5p", "")          # step, maximum step and deck options of the sample runs

cor = spicelib.corner()
d = spicelib.workdir()
inc = spicelib.includes(["kea_adc"]) + spicelib.capture_clock()
vdd = cor["vdd"]

TRIMS = " ".join(["t0", "t0", "t0", "t1"] * 7)   # code 8 = 1000, LSB first
REFS = ("refp0 refp1 refp2 refp3 refp4 refp5 refp6 "
        "refn0 refn1 refn2 refn3 refn4 refn5 refn6")


# ---- pre-run: where the buffered sampling edge falls, and the ladder's DC references ----
pre = ("* adc bench: clock-path pre-run and ladder DC\n" + inc +
       "Vdd vdd 0 {vdd}\nVss vss 0 0\nVcal cal 0 0\n" + RSHUNT +
       "Vip inp 0 %.4f\nVin inn 0 %.4f\n" % (VIC, VIC) + clocks(T0 + 1.5 * PER) +
       "xlad %s vcm vdd vss kea_ladder\n" % REFS +
       "xtha inp inn tap tan vcm c0 c180 c0e c180e cal vdd vss kea_th\n"
       "xthb inp inn tbp tbn vcm c180 c0 c180e c0e cal vdd vss kea_th\n"
       "Cla tap vss 100f\nClb tan vss 100f\nClc tbp vss 100f\nCld tbn vss 100f\n"
       ".control\nop\n" +
       "".join("let dref%d = v(refp%d) - v(refn%d)\nprint dref%d\n" % (i, i, i, i) for i in range(7)) +
       "tran 1p %.6g 0 2p\nwrdata adc_pre.txt v(c0e)\n.endc\n.end\n" % (T0 + 1.5 * PER))
log = spicelib.run(pre, d, "adc_pre")
mm = spicelib.measures(log)
dref = []
for i in range(7):
    if "dref%d" % i not in mm:
        spicelib.fail("pre-run: no dref%d in the log" % i)
    dref.append(mm["dref%d" % i])
tp, (vpre,) = spicelib.read_wrdata(os.path.join(d, "adc_pre.txt"))
fe = crossings(tp, vpre, vdd / 2, False)
fe = fe[(fe > T0 - 0.2 * PER) & (fe < T0 + 0.8 * PER)]
if len(fe) != 1:
    spicelib.fail("pre-run: no single buffered fall of clk0_e after the first bench edge")
delay = fe[0] - T0
print("# clock path: buffered clk0_e falls %.1f ps after the bench edge" % (delay * 1e12))
print("# ladder at DC: refp_i - refn_i = %s mV" % ", ".join("%.2f" % (1e3 * x) for x in dref))


def adc_inst(name, clk, clkb, clke, clkeb, cmpclk, qpre):
    qs = " ".join("%s%d" % (qpre, i) for i in range(7))
    return ("x%s inp inn %s %s %s %s %s cal vcm %s\n+ %s\n+ %s vdd vss kea_adc\n"
            % (name, clk, clkb, clke, clkeb, cmpclk, REFS, TRIMS, qs))


run_no = [0]


def run_samples(levels_mv, tag):
    """One transient: WARMUP samples at 0 mV, then one sample a level. Returns, per level,
    (A's decisions at the capture edge (True, False or None), held difference at the strobe and 230 ps later,
    reference differences at the strobe)."""
    lev = [0.0] * WARMUP + list(levels_mv)
    n = len(lev)
    tstop = T0 + n * PER + delay + 50e-12 + CAPTURE_TAIL
    pts = [(0.0, lev[0])]
    for k in range(n - 1):
        tm = T0 + k * PER + delay + TMOVE
        pts += [(tm, lev[k]), (tm + 30e-12, lev[k + 1])]
    pwl_p = " ".join("%.5gs %.6g" % (t, VIC + v / 2000.0) for t, v in pts)
    pwl_n = " ".join("%.5gs %.6g" % (t, VIC - v / 2000.0) for t, v in pts)
    vecs = ("v(xa.thp)-v(xa.thn) v(c180d) v(c0e) " + " ".join("v(qa%d)" % i for i in range(7)) + " " +
            " ".join("v(refp%d)-v(refn%d)" % (i, i) for i in range(7)) + " v(clk_adc) " +
            " ".join("v(xa.qb%d)" % i for i in range(7)))
    deck = ("* adc bench: %s\n" % tag + inc +
            "Vdd vdd 0 {vdd}\nVss vss 0 0\nVcal cal 0 0\nVt0 t0 0 0\nVt1 t1 0 {vdd}\n" + RSHUNT +
            "Vip inp 0 PWL(%s)\nVin inn 0 PWL(%s)\n" % (pwl_p, pwl_n) + clocks(tstop) +
            "xlad %s vcm vdd vss kea_ladder\n" % REFS +
            adc_inst("a", "c0", "c180", "c0e", "c180e", "c180d", "qa") +
            adc_inst("b", "c180", "c0", "c180e", "c0e", "c0d", "qb") +
            "xcap c180d clk_adc vdd vss kea_clkdly\nCclk clk_adc vss 10f\n" +
            "".join("Cqa%d qa%d vss 5f\nCqb%d qb%d vss 5f\n" % (i, i, i, i) for i in range(7)) +
            (".options %s\n" % TRAN[2] if TRAN[2] else "") +
            ".control\nsave v(xa.thp) v(xa.thn) v(c180d) v(c0e) v(clk_adc) " +
            " ".join("v(qa%d) v(xa.qb%d)" % (i, i) for i in range(7)) + " " +
            " ".join("v(refp%d) v(refn%d)" % (i, i) for i in range(7)) + "\n"
            "tran %s %.6g 0 %s\nwrdata %s.txt %s\n.endc\n.end\n" % (TRAN[0], tstop, TRAN[1], tag, vecs))
    spicelib.run(deck, d, tag)
    t, cols = spicelib.read_wrdata(os.path.join(d, tag + ".txt"))
    vd, cclk, c0e = cols[0], cols[1], cols[2]
    qs, refs, cap, qbs = cols[3:10], cols[10:17], cols[17], cols[18:25]
    strobes = crossings(t, cclk, vdd / 2, True)
    captures = crossings(t, cap, vdd / 2, False)
    samples = crossings(t, c0e, vdd / 2, False)
    out = []
    for k in range(WARMUP, n):
        tk = T0 + k * PER + delay
        ss_ = samples[(samples > tk - 100e-12) & (samples < tk + 100e-12)]
        nx = samples[(samples > tk + 0.9 * PER) & (samples < tk + 1.1 * PER)]
        if len(ss_) != 1 or len(nx) != 1:
            spicelib.fail("%s sample %d: no single buffered sampling edge (or next one)" % (tag, k))
        st = strobes[(strobes > ss_[0]) & (strobes < ss_[0] + 450e-12)]
        if len(st) != 1:
            spicelib.fail("%s sample %d: no single strobe after the sampling edge" % (tag, k))
        tst = st[0]
        # clk_adc falls 500 ps plus kea_clkdly's delay after its strobe; at ss the previous strobe's fall comes
        # just after this strobe, so the first fall after c180d's own fall is taken
        tc = captures[(captures > tst + 0.5 * PER) & (captures < tst + 1.5 * PER)]
        if len(tc) == 0:
            spicelib.fail("%s sample %d: no clk_adc fall after the strobe" % (tag, k))
        bits = [spicelib.decision(float(np.interp(tc[0], t, q)), float(np.interp(tc[0], t, qb)), vdd)
                for q, qb in zip(qs, qbs)]
        out.append((bits, float(np.interp(tst, t, vd)), float(np.interp(tst + WIN, t, vd)),
                    [float(np.interp(tst, t, r)) for r in refs]))
    return out


# ---- 1. staircase ----
stair = run_samples(STAIR_MV, "adc_stair")
searches = []
for i in range(7):
    b = [s[0][i] for s in stair]
    print("# comparator %d over the staircase: %s" % (i, "".join("x" if x is None else str(int(x)) for x in b)))
    known = [x for x in b if x is not None]
    if b[0] is not False or b[-1] is not True or any(known[j] > known[j + 1] for j in range(len(known) - 1)):
        spicelib.fail("comparator %d: bit not monotonic from 0 to 1 over -250..+250 mV" % i)
    lo = max(j for j, x in enumerate(b) if x is False)
    hi = min(j for j, x in enumerate(b) if x is True)
    searches.append(spicelib.Bisection(STAIR_MV[lo], STAIR_MV[hi], BISECT + int(round(np.log2(hi - lo)))))

# ---- 2. bisection, all comparators together ----
rnd = 0
while not all(b.done() for b in searches):
    res = run_samples([searches[i].x for i in ORDER], "adc_bisect%d" % rnd)
    for slot, i in enumerate(ORDER):
        b = searches[i]
        if not b.done() and not b.take(res[slot][0][i]):
            spicelib.fail("comparator %d: unresolved at the capture edge after %d retries" % (i, b.limit))
    rnd += 1
thr = np.array([b.threshold() for b in searches])
full_scale = 8.0 * (thr[6] - thr[0]) / 6.0
target = np.array([(i - 3) * full_scale / 8.0 for i in range(7)])

# ---- figures ----
gain = float(np.polyfit(thr / 1e3, np.array(dref), 1)[0])
vst = np.array([s[1] for s in stair])
vend = np.array([s[2] for s in stair])
kg, kc = np.polyfit(vst, vend, 1)
kick = float(np.max(np.abs(vend - (kg * vst + kc))))
kick_raw = float(np.max(np.abs(vend - vst)))
lerr = max(abs(s[3][i] - dref[i]) for s in stair for i in range(7))
for i in range(7):
    spicelib.figure("thr%d_mv" % i, thr[i])
spicelib.figure("thr_err_max_mv", float(np.max(np.abs(thr - target))))
spicelib.figure("full_scale_mvppd", full_scale)
spicelib.figure("gain", gain)
spicelib.figure("thr_offset_mv", float(np.mean(thr)))
spicelib.figure("kickback_mv", 1e3 * kick)
spicelib.figure("kickback_raw_mv", 1e3 * kick_raw)
spicelib.figure("ladder_err_mv", 1e3 * lerr)
spicelib.figure("retries", sum(b.retries for b in searches), "%d")

spicelib.figure("cpu_search_s", modelblocks.Clock.now(), "%.1f")

# ---- the model bench's thresholds beside the bench's own ----
clock = modelblocks.Clock()
model_thr, model_figs = modelblocks.model_thresholds(spicelib.workdir("model"), vdd)
model_thr = 1e3 * model_thr
print("# comparator: threshold by this bench / by the model bench's search (mV)")
for i in range(7):
    print("# %d: %+.2f / %+.2f" % (i, thr[i], model_thr[i]))
    spicelib.figure("model_thr%d_mv" % i, model_thr[i])
spicelib.figure("model_full_scale_mvppd", 8.0 * (model_thr[6] - model_thr[0]) / 6.0)
spicelib.figure("model_thr_gap_mv", modelblocks.threshold_gap(thr, model_thr))
spicelib.figure("model_held_cm_v", model_figs["held_cm_v"])
spicelib.figure("model_retries", model_figs["retries"], "%d")
spicelib.figure("cpu_model_thr_s", clock.lap(), "%.1f")
