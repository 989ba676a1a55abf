#!/usr/bin/env python3
"""Bench `th`: kea_th, the bottom-plate track-and-hold, loaded by its seven kea_cmp (kea_adc).

Design review findings R1 (comparators fired as the hold began) and R3 (the bottom-plate
switch could not conduct). Per corner:

  1. Track, small signal (.op and .ac with the clock pins held at the track levels), at
     input common modes 0.70, 0.80 and 0.90 V (the second CTLE stage's output range):
       track_bw_ghz      -3 dB bandwidth of the differential charge on Cs, (v(ap) - v(outn)) -
                         (v(an) - v(outp)), over the input difference; worst common mode
       r_switch_ohm      input switch, inp to the Cs plate ap: dV/dI of a 10 uA test current
       r_bottom_ohm      bottom-plate switches, differential: half of d(v(outp) - v(outn))/dI for
                         a test current between the two vcm-side plates (the resistance each side
                         sees to vcm for the signal)
       r_bottom_cm_ohm   bottom-plate switches, common mode: dV/dI for the same current into both
  2. Hold, transient: bench phases clk0, clk180, clk0_e, clk180_e (1 GHz, 30 ps edges behind the
     bench's source resistance, the early copies 50 ps ahead) through the four clock buffers, loaded
     as in the lane by interleave A (the device under test: kea_adc on clk0, its comparators on
     clk180's delayed copy) and interleave B (kea_adc on clk180, comparators on clk0's delayed copy); one kea_ladder;
     trims at mid code 8; cal low; input common mode 0.70 V. Two runs of the same deck: "fire"
     and "quiet", where A's comparator clock is held low. One sample a nanosecond, input held
     through A's sampling edge and moved 440 ps after it (a pre-run of the clock path gives the
     buffered edge times), at the levels LEVELS_MV after one warm-up sample:
       held_error_mv     A's held difference in "quiet" at the strobe (the 50 % rise of A's
                         comparator clock, from "fire") minus its value 230 ps later, worst over
                         the levels
       gain              held difference at the strobe ("quiet") fitted as
                         gain*x[k] + m*x[k-1] + offset over the sampled input differences x
       memory_pct        100*m/gain: the part of the previous sample left by the track phase
       held_offset_mv    the fit's offset
       gain_decided      the same fit's gain for "fire" 230 ps after the strobe (decisions done)
       kickback_mv       worst |fire - quiet| of the held difference from the strobe to 230 ps
                         after it, after the part proportional to the held value (the gain
                         change gain_decided/gain - 1, common to all samples) is taken out: the
                         decision-dependent part
       kickback_raw_mv   the same without that part taken out
       strobe_after_sample_ps  strobe minus the fall of buffered clk0_e (A's sampling edge)
       hold_after_sample_ps    fall of buffered clk0 (A's hold switch) minus that edge

With --track only part 1 runs, for kea_th's own configuration, where kea_th is the only cell
signoff hands over: the seven comparators and the ladder then come from their schematics.
"""
import os
import sys
import numpy as np
import spicelib
from adcclock import PER, T0, clocks, crossings

LEVELS_MV = [150.0, -100.0, 40.0, -200.0, 200.0, -40.0, 100.0, -150.0]
CMS = [0.70, 0.80, 0.90]

cor = spicelib.corner()
d = spicelib.workdir()
TRACK_ONLY = "--track" in sys.argv[1:]
if TRACK_ONLY:
    inc = spicelib.includes(["kea_cmp", "kea_ladder", "kea_adc"])
else:
    inc = spicelib.includes(["kea_adc"])
vdd = cor["vdd"]

TRIMS = " ".join(["t0", "t0", "t0", "t1"] * 7)   # code 8 = 1000, LSB first
REFS = ("refp0 refp1 refp2 refp3 refp4 refp5 refp6 "
        "refn0 refn1 refn2 refn3 refn4 refn5 refn6")


def adc_inst(name, inp, inn, clk, clkb, clke, clkeb, cmpclk, sfx):
    refs = " ".join(r + sfx for r in REFS.split())
    qs = " ".join("q%d%s" % (i, sfx) for i in range(7))
    return ("x%s %s %s %s %s %s %s %s cal vcm%s %s\n+ %s\n+ %s vdd vss kea_adc\n"
            % (name, inp, inn, clk, clkb, clke, clkeb, cmpclk, sfx, refs, TRIMS, qs))


def ladder_inst(sfx):
    refs = " ".join(r + sfx for r in REFS.split())
    return "xlad%s %s vcm%s vdd vss kea_ladder\n" % (sfx, refs, sfx)


# ---------------- 1. track: .op test currents and .ac ----------------
def track_deck(vic):
    return ("* th bench: track-mode resistance and bandwidth, input common mode %.2f V\n" % vic
            + inc +
            "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
            "Vip inp 0 dc %.4f ac 0.5\nVin inn 0 dc %.4f ac -0.5\n" % (vic, vic) +
            "Vck clk 0 {vdd}\nVckb clkb 0 0\nVce clk_e 0 {vdd}\nVceb clk_eb 0 0\n"
            "Vcc cmpclk 0 0\nVcal cal 0 0\nVt0 t0 0 0\nVt1 t1 0 {vdd}\n"
            + ladder_inst("") +
            adc_inst("adc", "inp", "inn", "clk", "clkb", "clk_e", "clk_eb", "cmpclk", "") +
            "* test currents into the Cs plate and across / into the vcm-side plates\n"
            "Isw 0 xadc.xth.ap dc 0\n"
            "Ibd xadc.thn xadc.thp dc 0\n"
            "Ibc1 0 xadc.thp dc 0\nIbc2 0 xadc.thn dc 0\n"
            ".control\n"
            "dc Isw 0 10u 10u\n"
            "let rsw = (v(xadc.xth.ap)[1] - v(xadc.xth.ap)[0])/10e-6\n"
            "print rsw\n"
            "dc Ibd 0 10u 10u\n"
            "let rbd = ((v(xadc.thp)[1] - v(xadc.thn)[1]) - (v(xadc.thp)[0] - v(xadc.thn)[0]))/20e-6\n"
            "print rbd\n"
            "dc Ibc1 0 10u 10u Ibc2 0 10u 10u\n"
            "let cm = (v(xadc.thp) + v(xadc.thn))/2 - v(vcm)\n"
            "let rbc = (cm[3] - cm[0])/10e-6\n"
            "print rbc\n"
            "ac dec 40 1e8 3e10\n"
            "let h = (v(xadc.xth.ap) - v(xadc.thn)) - (v(xadc.xth.an) - v(xadc.thp))\n"
            "let hdb = db(h)\n"
            "meas ac h0 find hdb at=1e8\n"
            "let hn = hdb - h0\n"
            "meas ac bw when hn=-3.0103 fall=1\n"
            ".endc\n.end\n")


bws, rsws, rbds, rbcs = [], [], [], []
for vic in CMS:
    tag = "track_%03d" % round(vic * 100)
    log = spicelib.run(track_deck(vic), d, tag)
    m = spicelib.measures(log)
    for k in ("rsw", "rbd", "rbc", "bw", "h0"):
        if k not in m:
            spicelib.fail("%s: no %s in the log" % (tag, k))
    bws.append(m["bw"])
    rsws.append(m["rsw"])
    rbds.append(m["rbd"])
    rbcs.append(m["rbc"])
    print("# input common mode %.2f V: bw %.3f GHz, r_switch %.1f ohm, r_bottom %.1f ohm (cm %.1f ohm), "
          "dc %.3f dB" % (vic, m["bw"] / 1e9, m["rsw"], m["rbd"], m["rbc"], m["h0"]))

if TRACK_ONLY:
    spicelib.figure("track_bw_ghz", min(bws) / 1e9)
    spicelib.figure("r_switch_ohm", max(rsws))
    spicelib.figure("r_bottom_ohm", max(rbds))
    spicelib.figure("r_bottom_cm_ohm", max(rbcs))
    sys.exit(0)

# ---------------- 2. hold: transient with the real clock path ----------------
VIC_T = 0.70       # the low end of the common-mode range: the weakest switches
TMOVE = 440e-12    # input moves this long after A's buffered sampling edge (hold ends at +500)
WIN = 230e-12      # decisions are due within 250 ps of the strobe

# Interleave B's vcm-side plates float at the start, and at ss -40 C their switches leak too little for
# an operating point (NaN). A shunt from every node to ground gives them one. 1 Tohm was enough with Magic's
# netlist of one device a finger, not with the fingers merged (hold_quiet at ss -40 C: "timestep too small" at
# the first time point); 10 Gohm on 300 fF is 3 ms, so the 10 ns decks see under 10 uV of droop.
RSHUNT = ".option rshunt=1e10\n"


# 2a. pre-run: where the buffered sampling edge falls (clock path loaded by both T/H, no comparators)
pre = ("* th bench: clock-path pre-run for the stimulus timing\n" + inc +
       "Vdd vdd 0 {vdd}\nVss vss 0 0\nVcal cal 0 0\nVcm vcm 0 0.7\n" + RSHUNT +
       "Vip inp 0 %.4f\nVin inn 0 %.4f\n" % (VIC_T, VIC_T) + clocks(T0 + 1.5 * PER) +
       "xtha inp inn tap tan vcm c0 c180 c0e c180e cal vdd vss kea_th\n"
       "xthb inp inn tbp tbn vcm c180 c0 c180e c0e cal vdd vss kea_th\n"
       "Cla tap vss 100f\nClb tan vss 100f\nClc tbp vss 100f\nCld tbn vss 100f\n"
       ".control\ntran 1p %.6g 0 2p\nwrdata th_pre.txt v(c0e)\n.endc\n.end\n" % (T0 + 1.5 * PER))
spicelib.run(pre, d, "hold_pre")
tp, (vpre,) = spicelib.read_wrdata(os.path.join(d, "th_pre.txt"))
fe = crossings(tp, vpre, vdd / 2, False)
fe = fe[(fe > T0 - 0.2 * PER) & (fe < T0 + 0.8 * PER)]
if len(fe) != 1:
    spicelib.fail("pre-run: no single buffered fall of clk0_e after the first bench edge")
delay = fe[0] - T0
print("# clock path: buffered clk0_e falls %.1f ps after the bench edge" % (delay * 1e12))

lev = [0.0] + LEVELS_MV
n = len(lev)
tstop = T0 + (n - 1) * PER + delay + 420e-12
pts = [(0.0, lev[0])]
for k in range(n - 1):
    tm = T0 + k * PER + delay + TMOVE
    pts += [(tm, lev[k]), (tm + 30e-12, lev[k + 1])]
pwl_p = " ".join("%.5gs %.6g" % (t, VIC_T + v / 2000.0) for t, v in pts)
pwl_n = " ".join("%.5gs %.6g" % (t, VIC_T - v / 2000.0) for t, v in pts)


def hold_deck(fire):
    return ("* th bench: hold transient, A's comparators %s\n" % ("strobed" if fire else "held off") + inc +
            "Vdd vdd 0 {vdd}\nVss vss 0 0\nVcal cal 0 0\nVt0 t0 0 0\nVt1 t1 0 {vdd}\nVoff off 0 0\n" + RSHUNT +
            "Vip inp 0 PWL(%s)\nVin inn 0 PWL(%s)\n" % (pwl_p, pwl_n) + clocks(tstop) + ladder_inst("") +
            adc_inst("a", "inp", "inn", "c0", "c180", "c0e", "c180e", "c180d" if fire else "off", "") .replace(
                " q0 q1 q2 q3 q4 q5 q6 ", " qa0 qa1 qa2 qa3 qa4 qa5 qa6 ") +
            adc_inst("b", "inp", "inn", "c180", "c0", "c180e", "c0e", "c0d", "").replace(
                " q0 q1 q2 q3 q4 q5 q6 ", " qb0 qb1 qb2 qb3 qb4 qb5 qb6 ") +
            ".control\n"
            "save v(xa.thp) v(xa.thn) v(c180d) v(c0e) v(c0) v(inp) v(inn) "
            + " ".join("v(qa%d)" % i for i in range(7)) + "\n"
            "tran 1p %.6g 0 2p\n" % tstop +
            "wrdata th_%s.txt v(xa.thp)-v(xa.thn) v(c180d) v(c0e) v(c0) v(inp)-v(inn) " % ("fire" if fire else "quiet")
            + " ".join("v(qa%d)" % i for i in range(7)) + "\n"
            ".endc\n.end\n")


spicelib.run(hold_deck(True), d, "hold_fire")
spicelib.run(hold_deck(False), d, "hold_quiet")
tf, cf = spicelib.read_wrdata(os.path.join(d, "th_fire.txt"))
tq, cq = spicelib.read_wrdata(os.path.join(d, "th_quiet.txt"))
vdf, cclk, c0e, c0, vid = cf[0], cf[1], cf[2], cf[3], cf[4]
qs = cf[5:12]
vdq = np.interp(tf, tq, cq[0])
t = tf

strobes = crossings(t, cclk, vdd / 2, True)
samples = crossings(t, c0e, vdd / 2, False)
holds = crossings(t, c0, vdd / 2, False)
rows, lag, hlag, kwin, errs = [], [], [], [], 0
for k in range(n):
    tk = T0 + k * PER + delay
    ss_ = samples[(samples > tk - 100e-12) & (samples < tk + 100e-12)]
    if len(ss_) != 1:
        spicelib.fail("sample %d: no single buffered sampling edge near %.0f ps" % (k, tk * 1e12))
    ts = ss_[0]
    st = strobes[(strobes > ts) & (strobes < ts + 450e-12)]
    hd = holds[(holds > ts) & (holds < ts + 200e-12)]
    if len(st) != 1 or len(hd) != 1:
        spicelib.fail("sample %d: no single strobe / hold edge after the sampling edge" % k)
    tst = st[0]
    x = np.interp(ts, t, vid)
    vq_st = np.interp(tst, t, vdq)
    vq_end = np.interp(tst + WIN, t, vdq)
    vf_end = np.interp(tst + WIN, t, vdf)
    code = [int(np.interp(tst + WIN, t, q) > vdd / 2) for q in qs]
    want = [int(x > (i - 3) * 0.050) for i in range(7)]
    if k == 0:
        continue           # warm-up sample
    lag.append(tst - ts)
    hlag.append(hd[0] - ts)
    rows.append((x, lev[k - 1] / 1e3, vq_st, vq_end, vf_end))
    w = (t >= tst) & (t <= tst + WIN)
    kwin.append((vdf[w] - vdq[w], vdq[w]))
    errs += sum(a_ != b_ for a_, b_ in zip(code, want))
    print("# sample %d: input %+7.2f mV, held at strobe %+8.3f mV, 230 ps later %+8.3f mV (fired %+8.3f mV), "
          "q6..q0 = %s (ideal thresholds: %s)" % (k, 1e3 * x, 1e3 * vq_st, 1e3 * vq_end, 1e3 * vf_end,
                                                  "".join(str(c_) for c_ in code[::-1]),
                                                  "".join(str(c_) for c_ in want[::-1])))
r = np.array(rows)
xprev = np.r_[0.0, r[:-1, 0]]
A = np.c_[r[:, 0], xprev, np.ones(len(r))]
g, m, off = np.linalg.lstsq(A, r[:, 2], rcond=None)[0]
gd, md, offd = np.linalg.lstsq(A, r[:, 4], rcond=None)[0]
ratio = gd / g - 1.0
kick = max(float(np.max(np.abs(dv - ratio * vq))) for dv, vq in kwin)
kick_raw = max(float(np.max(np.abs(dv))) for dv, vq in kwin)
held_err = float(np.max(np.abs(r[:, 2] - r[:, 3])))

spicelib.figure("track_bw_ghz", min(bws) / 1e9)
spicelib.figure("r_switch_ohm", max(rsws))
spicelib.figure("r_bottom_ohm", max(rbds))
spicelib.figure("r_bottom_cm_ohm", max(rbcs))
spicelib.figure("held_error_mv", 1e3 * held_err)
spicelib.figure("gain", g)
spicelib.figure("memory_pct", 100.0 * m / g)
spicelib.figure("held_offset_mv", 1e3 * off)
spicelib.figure("gain_decided", gd)
spicelib.figure("kickback_mv", 1e3 * kick)
spicelib.figure("kickback_raw_mv", 1e3 * kick_raw)
spicelib.figure("strobe_after_sample_ps", 1e12 * float(np.mean(lag)))
spicelib.figure("hold_after_sample_ps", 1e12 * float(np.mean(hlag)))
print("# comparator bits off the ideal thermometer (comparator offsets and ladder included): %d of %d"
      % (errs, 7 * len(rows)))
