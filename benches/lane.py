"""The lane bench: PRBS7 from the bench TX through the 14 dB channel into kea_lane in
transistors, the ADC codes through the shipped RTL (kea_rx in Verilator).

Steps, each a real simulation at the corner that signoff names:
  1. The transistor lane (about 260 bits): TX, channel, pads, kea_lane with every leaf in
     transistors, four bench clock phases at +100 ppm (ADC clock faster than the far end).
     qa is read at the falling and qb at the rising edge of clk_adc, as the logic captures
     them; the capture setup and hold margins of both interleaves are measured there
     (design review R2). The eye at kea_th's input and the lane's energy come from the same
     run.
  2. The training run: the same TX timing with a long pattern (preamble, start-of-frame,
     PRBS7 repeated), the same channel and kea_frontend in transistors, and an ideal ADC
     (behavioural: the differential T/H input sampled at the transistor lane's own sampling
     instants, extended at the clock period, and compared with ideal thresholds at 0,
     +-50, +-100, +-150 mV). The RTL trains on those codes (acquisition then tracking gains)
     and exports phase, integral and strobe parity at the lane's word 0 (design review R5).
     Trim codes are the mid code (8) until calibration exists.
  3. The RTL in preset start (design review R4) on the transistor lane's codes, checking
     the 127 PRBS7 bits after the start-of-frame word.
  4. As a check of the behavioural lane itself, the same preset start on the first
     codes of the ideal-ADC run (figure behav_prbs_errors).

Figures: prbs_errors, prbs_bits, eye_height_mv, eye_width_ui, energy_pj_bit,
setup_a_ps, hold_a_ps, setup_b_ps, hold_b_ps, and the training figures.
Exits non-zero when any simulation or the RTL run fails.
"""
import json
import os
import subprocess
import sys

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"   # one thread a run
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases"))
import spicelib  # noqa: E402
import eye  # noqa: E402
import gen_tx  # noqa: E402

UI = 1e-9                 # far-end bit period
PPM = 100.0               # ADC clock offset, positive when the ADC clock is faster
TCLK = 1e-9 / (1 + PPM * 1e-6)
T_CLK0 = 0.5e-9           # first rise of bench clk0
EARLY = 50e-12            # early copies lead by 50 ps
CLK_EDGE = 50e-12         # 0-100 % edge of the bench phases (30 ps 20-80 %)
LANE_BITS = 230           # preamble 24, SOF 8, PRBS7 127, idle to flush the pipeline
TRAIN_BITS = 5000         # training run: long enough for acquisition and settled tracking
T_START = 3e-9            # line 0 of the code files: first clk_adc fall after this
PRE, SOF, PRBS = 24, 8, 127
TRIM_MID = [0, 0, 0, 1]   # code 8, LSB first
# Loop gains written to kea_rx's gain registers (shifts): acquisition kp 4, ki 3; tracking kp 7, ki 10. The
# reset values (3/1, 6/7) suit a 120 mV link; the lane's ADC input swings about +-300 mV, which raises the
# detector gain, and on it the reset values pulled the training run's integral to -1 % (doc/failures.md).
GAINS = ["+kp_acq=4", "+ki_acq=3", "+kp_trk=7", "+ki_trk=10"]
ROOT = spicelib.ROOT
RX = os.path.join(ROOT, "benches", "rx", "run_rx.sh")


def clock_sources():
    """Four bench phases, rail to rail, 50 % duty, at +PPM; clk180 and clk180_e start high."""
    pw = TCLK / 2 - CLK_EDGE
    rows = []
    for name, td, inv in (("clk0", T_CLK0, False), ("clk180", T_CLK0, True),
                          ("clk0_e", T_CLK0 - EARLY, False), ("clk180_e", T_CLK0 - EARLY, True)):
        v1, v2 = ("{vdd}", "0") if inv else ("0", "{vdd}")
        rows.append("V%s %s 0 PULSE(%s %s %.6g %.6g %.6g %.9g %.12g)"
                    % (name, name, v1, v2, td, CLK_EDGE, CLK_EDGE, pw, TCLK))
    return "\n".join(rows) + "\n"


def link(d, kind, nbits):
    """TX sources, channel and pads; returns (deck text, tx description)."""
    tx = gen_tx.write_tx(d, kind=kind, nbits=nbits, prefix="tx_" + kind)
    deck = tx["deck"]
    deck += ".include %s\n" % os.path.join(ROOT, "benches", "channel.inc")
    deck += "xch padp_tx padn_tx padp padn kea_channel\n"
    deck += "Cpad_tp padp_tx 0 200f\nCpad_tn padn_tx 0 200f\n"
    deck += "Cpad_rp padp 0 200f\nCpad_rn padn 0 200f\n"
    return deck, tx


def behavioural_netlist(d):
    """LANE_BEHAV=kea_cmp (development only, never in sign-off): the leaf cells with the named ones replaced by
    their behavioural stand-ins from benches/behav/. Prints behavioural_cells, the number replaced."""
    names = [n for n in os.environ.get("LANE_BEHAV", "").split(",") if n]
    net = open(spicelib.env("SIGNOFF_NETLIST")).read()
    for n in names:
        a = net.find(".subckt %s " % n)
        b = net.find(".ends", a)
        if a < 0 or b < 0:
            spicelib.fail("LANE_BEHAV names %s, which the netlist lacks" % n)
        b = net.find("\n", b) + 1
        net = net[:a] + open(os.path.join(ROOT, "benches", "behav", n + ".sp")).read() + net[b:]
    path = os.path.join(d, "cells_lane.spice")
    with open(path, "w") as fh:
        fh.write(net)
    spicelib.figure("behavioural_cells", len(names))
    return path


def lane_deck(d):
    deck = "kea_lane: PRBS7 through the channel into the transistor lane\n"
    deck += ".include %s\n.include %s\n" % (spicelib.env("SIGNOFF_HEADER"), behavioural_netlist(d))
    for p in ("kea_frontend", "kea_adc", "kea_lane"):
        deck += ".include %s\n" % os.path.join(spicelib.CIRCUITS, p + ".sp")
    body, tx = link(d, "lane", LANE_BITS)
    deck += body
    deck += "VDDL vddl 0 {vdd}\nVthi thi 0 {vdd}\n"
    deck += clock_sources()
    trims = " ".join(("thi" if b else "0") for _ in range(14) for b in TRIM_MID)
    qa = " ".join("qa%d" % i for i in range(7))
    qb = " ".join("qb%d" % i for i in range(7))
    deck += ("xlane padp padn clk0 clk180 clk0_e clk180_e 0 %s %s %s clk_adc vddl 0 kea_lane\n"
             % (trims, qa, qb))
    # the logic's capture flops: a small load on every code line and on clk_adc
    for n in qa.split() + qb.split():
        deck += "Cff_%s %s 0 5f\n" % (n, n)
    deck += "Cff_clk clk_adc 0 10f\n"
    tstop = tx["t_end"]
    vecs = (["v(xlane.thp)", "v(xlane.thn)", "v(clk_adc)", "v(xlane.c0e)", "v(xlane.c180e)"]
            + ["v(%s)" % n for n in qa.split() + qb.split()] + ["i(VDDL)"])
    deck += ".options method=gear\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += "tran 10p %.6g 0 5p\n" % tstop
    deck += "wrdata lane.dat %s\n" % " ".join(vecs)
    deck += ".endc\n.end\n"
    return deck, tx


def train_deck(d):
    deck = "kea_lane training run: long pattern, transistor front end, ideal ADC\n"
    deck += spicelib.includes(["kea_frontend"])
    body, tx = link(d, "long", TRAIN_BITS)
    deck += body
    deck += "VDDL vddl 0 {vdd}\n"
    deck += "xfe padp padn thp thn vddl 0 kea_frontend\n"
    # the two T/H interleaves as the second stage sees them: one sampling cap a side tracking
    deck += "Cth_p thp 0 300f\nCth_n thn 0 300f\n"
    deck += ".options method=gear\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += "tran 10p %.6g 0 10p\n" % tx["t_end"]
    deck += "wrdata train.dat v(thp) v(thn)\n"
    deck += ".endc\n.end\n"
    return deck, tx


def load(path):
    with open(path) as fh:
        names = fh.readline().split()
    a = np.loadtxt(path, skiprows=1)
    return {n: a[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising):
    """Times where v crosses level, linearly interpolated."""
    s = v > level
    idx = np.nonzero(s[1:] != s[:-1])[0]
    out = []
    for i in idx:
        if bool(s[i + 1]) != rising:
            continue
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def capture(w, vdd):
    """Codes at the logic's capture edges, and the capture margins of both interleaves."""
    t = w["time"]
    half = vdd / 2
    fall = crossings(t, w["v(clk_adc)"], half, False)
    rise = crossings(t, w["v(clk_adc)"], half, True)
    fall = fall[fall >= T_START]
    lines, margins = [], {"a": [np.inf, np.inf], "b": [np.inf, np.inf]}
    trans = {}
    for side in "ab":
        tt = []
        for i in range(7):
            v = w["v(q%s%d)" % (side, i)]
            tt.extend(crossings(t, v, half, True))
            tt.extend(crossings(t, v, half, False))
        trans[side] = np.sort(np.array(tt))
    for k, tf in enumerate(fall):
        nxt = rise[rise > tf]
        if len(nxt) == 0:
            break
        tr = nxt[0]
        if k + 1 < len(fall) and fall[k + 1] < tr:
            spicelib.fail("clk_adc edges out of order near %.3g s" % tf)
        bits = {}
        for side, te in (("a", tf), ("b", tr)):
            j = int(np.searchsorted(t, te))
            f = (te - t[j - 1]) / (t[j] - t[j - 1])
            b = ""
            for i in range(6, -1, -1):
                v = w["v(q%s%d)" % (side, i)]
                b += "1" if v[j - 1] + f * (v[j] - v[j - 1]) > half else "0"
            bits[side] = b
            # margins: the last code change before this edge and the first after it,
            # within one clock period on either side
            tr_ = trans[side]
            before = tr_[(tr_ < te) & (tr_ > te - TCLK)]
            after = tr_[(tr_ > te) & (tr_ < te + TCLK)]
            if len(before):
                margins[side][0] = min(margins[side][0], te - before[-1])
            if len(after):
                margins[side][1] = min(margins[side][1], after[0] - te)
        lines.append((tf, tr, bits["a"], bits["b"]))
    return lines, margins


def sampling_instants(w, lines, vdd):
    """A's and B's sampling instants (fall of buffered clk0_e / clk180_e) for each line."""
    t = w["time"]
    fa = crossings(t, w["v(xlane.c0e)"], vdd / 2, False)
    fb = crossings(t, w["v(xlane.c180e)"], vdd / 2, False)
    ta, tb = [], []
    for tf, tr, _, _ in lines:
        ta.append(fa[fa < tf][-1])
        tb.append(fb[fb < tr][-1])
    return np.array(ta), np.array(tb)


def ideal_codes(t, v, instants):
    thr = (np.arange(7) - 3) * 0.050
    s = np.interp(instants, t, v)
    out = []
    for x in s:
        out.append("".join("1" if x > thr[i] else "0" for i in range(6, -1, -1)))
    return out


def write_codes(path, a, b, note):
    with open(path, "w") as fh:
        fh.write("# %s\n" % note)
        for x, y in zip(a, b):
            fh.write("%s %s\n" % (x, y))


def rx(args, d):
    p = subprocess.run(["sh", RX] + args, cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "rx_%s.log" % args[1].split("=")[1]), "a") as fh:
        fh.write(" ".join(args) + "\n" + log + "\n")
    if p.returncode != 0:
        spicelib.fail("RTL run %s exited %d:\n%s" % (" ".join(args), p.returncode, log[-2000:]))
    return spicelib.measures(log)


def need(m, key, what):
    if key not in m:
        spicelib.fail("%s did not print %s" % (what, key))
    return m[key]


def main():
    c = spicelib.corner()
    vdd = c["vdd"]
    d = spicelib.workdir()

    # 1. transistor lane
    deck, tx = lane_deck(d)
    spicelib.run(deck, d, "lane")
    w = load(os.path.join(d, "lane.dat"))
    lines, margins = capture(w, vdd)
    if len(lines) < 200:
        spicelib.fail("only %d clk_adc cycles of codes" % len(lines))
    write_codes(os.path.join(d, "codes_lane.txt"), [x[2] for x in lines], [x[3] for x in lines],
                "kea_lane codes at %s, generated by benches/lane.py" % c["name"])
    t = w["time"]
    vdiff = w["v(xlane.thp)"] - w["v(xlane.thn)"]
    e = eye.eye_opening(t, vdiff, tx["bits"], tx["t0"], UI, first=PRE + SOF, count=PRBS)
    spicelib.figure("eye_height_mv", e["height_mv"])
    spicelib.figure("eye_width_ui", e["width_ui"])
    spicelib.figure("channel_frontend_delay_ns", e["delay_s"] * 1e9)
    # energy over the PRBS window as it passes kea_lane
    t_a = tx["t0"] + e["delay_s"] + (PRE + SOF) * UI
    t_b = t_a + PRBS * UI
    sel = (t >= t_a) & (t <= t_b)
    p = -vdd * w["i(VDDL)"]
    energy = np.trapezoid(p[sel], t[sel]) / (t_b - t_a) / 1e9 * 1e12
    spicelib.figure("energy_pj_bit", energy)
    for side in "ab":
        spicelib.figure("setup_%s_ps" % side, margins[side][0] * 1e12)
        spicelib.figure("hold_%s_ps" % side, margins[side][1] * 1e12)

    # 2. training run with the ideal ADC at the lane's own sampling instants
    ta, tb = sampling_instants(w, lines, vdd)
    deck, txl = train_deck(d)
    spicelib.run(deck, d, "train")
    wt = load(os.path.join(d, "train.dat"))
    tt, vt = wt["time"], wt["v(thp)"] - wt["v(thn)"]
    n = int((tt[-1] - ta[0]) / TCLK) - 2
    k = np.arange(n)
    ia = ta[0] + k * TCLK
    ib = tb[0] + k * TCLK
    ca, cb = ideal_codes(tt, vt, ia), ideal_codes(tt, vt, ib)
    write_codes(os.path.join(d, "codes_train.txt"), ca, cb,
                "ideal-ADC codes of the training run at %s, generated by benches/lane.py" % c["name"])
    write_codes(os.path.join(d, "codes_behav.txt"), ca[:len(lines)], cb[:len(lines)],
                "first lines of the ideal-ADC run, generated by benches/lane.py")
    spicelib.figure("sample_offset_ps", (ta[0] - T_CLK0) * 1e12)
    tr = rx(["+codes=codes_train.txt", "+mode=train", "+trace=train_trace.txt"] + GAINS, d)
    phase = int(need(tr, "preset_phase", "training"))
    integ = int(need(tr, "preset_integral", "training"))
    parity = int(need(tr, "preset_parity", "training"))
    for key in sorted(tr):
        if key.startswith(("train", "preset", "phase_err", "lock")):
            spicelib.figure("train_" + key if not key.startswith("train") else key, tr[key])

    presets = ["+phase=%d" % phase, "+integral=%d" % integ, "+parity=%d" % parity,
               "+check_len=%d" % PRBS] + GAINS
    # 4. the behavioural lane itself
    rb = rx(["+codes=codes_behav.txt", "+mode=preset"] + presets, d)
    spicelib.figure("behav_prbs_errors", need(rb, "prbs_errors", "behavioural lane"))
    spicelib.figure("behav_prbs_bits", need(rb, "prbs_bits", "behavioural lane"))
    # 3. the transistor lane
    rl = rx(["+codes=codes_lane.txt", "+mode=preset"] + presets, d)
    spicelib.figure("sof_found", need(rl, "sof_found", "transistor lane"))
    spicelib.figure("prbs_errors", need(rl, "prbs_errors", "transistor lane"))
    spicelib.figure("prbs_bits", need(rl, "prbs_bits", "transistor lane"))
    with open(os.path.join(d, "lane_summary.json"), "w") as fh:
        json.dump({"corner": c, "eye": {k: e[k] for k in ("height_mv", "width_ui", "delay_s")},
                   "energy_pj_bit": energy, "presets": [phase, integ, parity]}, fh, indent=1)


if __name__ == "__main__":
    main()
