import json
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"   # one thread a run
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases"))
import spicelib  # noqa: E402
import eye  # noqa: E402
import gen_tx  # noqa: E402
import modelblocks  # noqa: E402

UI = 1e-9                 # far-end bit period
PPM = 100.0               # ADC clock offset, positive when the ADC clock is faster
TCLK = 1e-9 / (1 + PPM * 1e-6)
T_CLK0 = 0.5e-9           # first rise of bench clk0
EARLY = 50e-12            # early copies lead by 50 ps
CLK_EDGE = spicelib.CLOCK_EDGE   # 0-100 % edge of the bench phases (30 ps 20-80 %)
LANE_BITS = 190           # preamble 24, SOF 8, PRBS7 127, idle to flush the channel (11.5 ns) and the logic
FLUSH_LINES = 16          # code lines the logic needs after the last PRBS7 bit
T_START = 3.8e-9          # line 0 of the code files: first clk_adc fall after this
PRE, SOF, PRBS = 24, 8, 127
T_TX0 = 1e-9              # 50 % point of the far end's first edge

# The ADC clock runs free of the data, so the T/H's track starts pass over every phase of the eye in use. The lane
# runs once at its own phase and again with the far end launched later; these four put the track starts near the
# eye's centre, where they close it most at ff.
LAUNCH_LATE = (0.0, 0.28e-9, 0.30e-9, 0.32e-9, 0.34e-9)
TRIM_MID = 8
CLK_ADC_NOMINAL = 735e-12   # bench clk180 to clk_adc at tt (575 ps at ff, 963 ps at ss)

# Transient step and tolerance of the transistor deck (doc/lane_step.md compares them with a reference run)
TRAN_STEP = "10p"
TRAN_MAX = "10p"
LANE_OPTIONS = "method=gear reltol=1e-3 klu"

# The loop runs on the registers' reset values: kea_rx normalises the detector's gain to the link itself.
GAINS = []
ROOT = spicelib.ROOT
RX = os.path.join(ROOT, "benches", "rx", "run_rx.sh")
MODEL = os.path.join(ROOT, "model", "run_model.sh")


class Stopwatch:
    """CPU seconds of this process and its finished children, a stage at a time."""

    def __init__(self):
        self.stages = {}

    def _now(self):
        a = resource.getrusage(resource.RUSAGE_SELF)
        b = resource.getrusage(resource.RUSAGE_CHILDREN)
        return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime

    def run(self, stage, fn, *args, **kw):
        t0 = self._now()
        out = fn(*args, **kw)
        self.stages[stage] = self.stages.get(stage, 0.0) + self._now() - t0
        return out


def clock_sources(t_stop):
    """Four bench phases, rail to rail, 50 % duty, at +PPM, each behind the bench's source resistance with 1 ps rms
    of seeded jitter on every edge; clk180 and clk180_e start high."""
    first = T_CLK0 + CLK_EDGE / 2
    text, _ = spicelib.clock_sources([("clk0", first, False), ("clk180", first, True),
                                      ("clk0_e", first - EARLY, False), ("clk180_e", first - EARLY, True)],
                                     TCLK, t_stop, jitter=spicelib.CLOCK_JITTER)
    return text


def clk0_e_fall(k):
    """50 % point of bench clk0_e's k-th falling edge."""
    return T_CLK0 - EARLY + TCLK / 2 + CLK_EDGE / 2 + k * TCLK


def clk180_fall(k):
    """50 % point of bench clk180's k-th falling edge (clk_adc's source)."""
    return T_CLK0 + CLK_EDGE / 2 + k * TCLK


def line0_sample():
    """Index of bench clk180's fall that becomes line 0, and the bench clk0_e fall whose sample line 0 holds.

    Line 0 is captured at the first clk_adc fall after T_START. clk_adc is clk180 through its buffer, its delayed
    copy and the capture delay (CLK_ADC_NOMINAL at tt); T_START lies about midway between two clk_adc falls at every
    corner. A's sample is the clk0_e fall 550 ps before that clk180 fall, and the clk180 rise between them strobes
    it. The transistor run checks both delays against the buffered edges."""
    k = 0
    while clk180_fall(k) + CLK_ADC_NOMINAL <= T_START:
        k += 1
    return k, clk0_e_fall(k - 1)


def phase_ui(late):
    """Time from bench clk0's first rise to the next far-end data edge, in UI, for a launch LATE behind T_TX0."""
    return round(((T_TX0 + late - T_CLK0 - CLK_EDGE / 2) / UI) % 1.0, 6)


def late_tag(late):
    return "late%03d" % int(round(late * 1e12))


def link(d, nbits, late=0.0):
    """TX sources, channel and pads; returns (deck text, tx description)."""
    tx = gen_tx.write_tx(d, kind="lane", nbits=nbits, prefix="tx_lane", t0=T_TX0 + late)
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


def trim_nets(trims):
    """The 56 trim port nets for 14 codes (A's comparators 0..6, then B's), LSB first."""
    if len(trims) != 14 or any(not 0 <= int(x) <= 15 for x in trims):
        spicelib.fail("14 trim codes in 0..15 are needed, got %r" % (trims,))
    return " ".join(("thi" if (int(code) >> b) & 1 else "0") for code in trims for b in range(4))


def lane_deck(d, trims, step=TRAN_STEP, tmax=TRAN_MAX, options=LANE_OPTIONS, nbits=LANE_BITS, late=0.0):
    deck = "kea_lane: PRBS7 through the channel into the transistor lane\n"
    deck += ".include %s\n.include %s\n" % (spicelib.env("SIGNOFF_HEADER"), behavioural_netlist(d))
    for p in ("kea_frontend", "kea_adc", "kea_lane"):
        deck += ".include %s\n" % os.path.join(spicelib.CIRCUITS, p + ".sp")
    body, tx = link(d, nbits, late)
    deck += body
    deck += "VDDL vddl 0 {vdd}\nVDDCK vddck 0 {vdd}\nVthi thi 0 {vdd}\n"
    deck += clock_sources(tx["t_end"])
    qa = " ".join("qa%d" % i for i in range(7))
    qb = " ".join("qb%d" % i for i in range(7))
    deck += ("xlane padp padn clk0 clk180 clk0_e clk180_e 0 %s %s %s clk_adc vddck vddl 0 kea_lane\n"
             % (trim_nets(trims), qa, qb))

    # the logic's capture flops: a small load on every code line and on clk_adc
    for n in qa.split() + qb.split():
        deck += "Cff_%s %s 0 5f\n" % (n, n)
    deck += "Cff_clk clk_adc 0 10f\n"

    vecs = (["v(xlane.thp)", "v(xlane.thn)", "v(clk_adc)", "v(xlane.c0e)", "v(xlane.c180e)"]
            + ["v(%s)" % n for n in qa.split() + qb.split()] + ["i(VDDL)", "i(VDDCK)"])
    # The lane's own simulator options come after the header's, so they override its reltol.
    deck += ".options %s\n" % options
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += "save %s\n" % " ".join(vecs)
    deck += "tran %s %.6g 0 %s\n" % (step, tx["t_end"], tmax)
    deck += "wrdata lane.dat %s\n" % " ".join(vecs)
    deck += ".endc\n.end\n"
    return deck, tx


def load(path):
    if not os.path.exists(path):
        spicelib.fail("no waveform file %s" % path)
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

            # margins: the last code change before this edge and the first after it, within a clock period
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
    """A's and B's sampling instants (fall of buffered clk0_e / clk180_e) for each line.

    A sample is the last such fall before its strobe, which leads the capture edge by half a cycle and the capture
    delay. The next sample's fall comes within a few ps of the capture edge at ss, so the search stops half a cycle
    before that edge."""
    t = w["time"]
    fa = crossings(t, w["v(xlane.c0e)"], vdd / 2, False)
    fb = crossings(t, w["v(xlane.c180e)"], vdd / 2, False)
    ta, tb = [], []
    for tf, tr, _, _ in lines:
        ta.append(fa[fa < tf - TCLK / 2][-1])
        tb.append(fb[fb < tr - TCLK / 2][-1])
    return np.array(ta), np.array(tb)


def end_code_share(lines, ta, tb, tx, e):
    """Share of end codes (thermometer all ones or all zeros) among the data samples of the PRBS window.

    A sample is a data sample when its instant lies within a quarter UI of the eye's best phase (the other sample
    of the UI is a crossing sample); the window is the PRBS bits as they arrive at kea_th's input."""
    t_first = tx["t0"] + e["delay_s"] + PRE * UI + SOF * UI
    t_last = t_first + PRBS * UI
    n_data = n_end = 0
    for (_, _, qa, qb), sa, sb in zip(lines, ta, tb):
        for code, ts in ((qa, sa), (qb, sb)):
            if not t_first <= ts < t_last:
                continue
            phase = ((ts - tx["t0"] - e["delay_s"]) / UI) % 1.0
            off = abs(phase - e["best_phase_ui"])
            if min(off, 1.0 - off) >= 0.25:
                continue
            n_data += 1
            n_end += code in ("1111111", "0000000")
    if n_data < PRBS - 2:
        spicelib.fail("only %d data samples in the PRBS window" % n_data)
    return n_end / n_data, n_data


def write_codes(path, lines, note):
    with open(path, "w") as fh:
        fh.write("# %s\n" % note)
        for _, _, a, b in lines:
            fh.write("%s %s\n" % (a, b))


def transistor_run(d, c, trims, clock, step=TRAN_STEP, tmax=TRAN_MAX, options=LANE_OPTIONS, nbits=LANE_BITS,
                   late=0.0):
    """The transistor lane: codes at the capture edges, margins, eye, energy, end-code share."""
    vdd = c["vdd"]
    os.makedirs(d, exist_ok=True)
    spicelib.write_spiceinit(d)
    deck, tx = lane_deck(d, trims, step, tmax, options, nbits, late)
    clock.run("ngspice", spicelib.run, deck, d, "lane")
    w = load(os.path.join(d, "lane.dat"))
    lines, margins = capture(w, vdd)
    write_codes(os.path.join(d, "codes_lane.txt"), lines,
                "kea_lane codes at %s, generated by benches/lane.py" % c["name"])
    t = w["time"]
    vdiff = w["v(xlane.thp)"] - w["v(xlane.thn)"]
    e = eye.eye_opening(t, vdiff, tx["bits"], tx["t0"], UI, first=PRE + SOF, count=PRBS)

    # energy over the PRBS window as it passes kea_lane
    t_a = tx["t0"] + e["delay_s"] + (PRE + SOF) * UI
    t_b = t_a + PRBS * UI
    sel = (t >= t_a) & (t <= t_b)
    p_clock = -vdd * w["i(VDDCK)"]
    p = -vdd * w["i(VDDL)"] + p_clock
    energy = np.trapezoid(p[sel], t[sel]) / (t_b - t_a) / 1e9 * 1e12
    energy_clock = np.trapezoid(p_clock[sel], t[sel]) / (t_b - t_a) / 1e9 * 1e12

    # the line-0 sample against the bench edge the model is told
    ta, tb = sampling_instants(w, lines, vdd)
    _, t_a0 = line0_sample()
    dclk = ta[0] - t_a0
    k0, _ = line0_sample()
    if not abs(lines[0][0] - clk180_fall(k0) - CLK_ADC_NOMINAL) < TCLK / 2 or not 0 < dclk < TCLK / 2:
        spicelib.fail("line 0 is not the sample of bench clk0_e's fall at %.4g ns (buffered fall %.4g ns)"
                      % (t_a0 * 1e9, ta[0] * 1e9))
    t_last = tx["t0"] + e["delay_s"] + (PRE + SOF + PRBS) * UI
    if np.sum(ta > t_last) < FLUSH_LINES:
        spicelib.fail("only %d code lines after the last PRBS7 bit, %d needed" % (np.sum(ta > t_last), FLUSH_LINES))
    share, n_data = end_code_share(lines, ta, tb, tx, e)
    return {"lines": lines, "margins": margins, "eye": e, "energy_pj_bit": energy, "tx": tx,
            "energy_clock_pj_bit": energy_clock,
            "dclk_s": dclk, "clk_adc_delay_s": lines[0][0] - clk180_fall(k0),
            "end_code_share": share, "data_samples": n_data, "steps": len(t), "late": late,
            "phase_ui": phase_ui(late)}


def print_transistor_figures(r, suffix=""):
    e = r["eye"]
    spicelib.figure("eye_height_mv" + suffix, e["height_mv"])
    spicelib.figure("eye_width_ui" + suffix, e["width_ui"])
    spicelib.figure("channel_frontend_delay_ns" + suffix, e["delay_s"] * 1e9)
    spicelib.figure("energy_pj_bit" + suffix, r["energy_pj_bit"])
    spicelib.figure("energy_clock_pj_bit" + suffix, r["energy_clock_pj_bit"])
    for side in "ab":
        spicelib.figure("setup_%s_ps%s" % (side, suffix), r["margins"][side][0] * 1e12)
        spicelib.figure("hold_%s_ps%s" % (side, suffix), r["margins"][side][1] * 1e12)
    spicelib.figure("end_code_share" + suffix, r["end_code_share"])
    spicelib.figure("data_samples" + suffix, r["data_samples"])
    spicelib.figure("dclk_ps" + suffix, r["dclk_s"] * 1e12)
    spicelib.figure("clk_adc_delay_ps" + suffix, r["clk_adc_delay_s"] * 1e12)
    spicelib.figure("tran_points" + suffix, r["steps"])


def tool(cmd, cwd, name, env=None, log_dir=None):
    """Run one of the project's own tools; its log goes to NAME.log, its figures are returned."""
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=env)
    log = p.stdout + p.stderr
    with open(os.path.join(log_dir or cwd, name + ".log"), "a") as fh:
        fh.write(" ".join(cmd) + "\n" + log + "\n")
    if p.returncode != 0:
        spicelib.fail("%s exited %d:\n%s" % (" ".join(cmd), p.returncode, log[-2000:]))
    return spicelib.measures(log)


def need(m, key, what):
    if key not in m:
        spicelib.fail("%s did not print %s" % (what, key))
    return m[key]


def model_export(d, blocks_dir, clock, late):
    """The model trains the RTL with the lane's own timing, the far end launched LATE behind T_TX0."""
    _, t_a0 = line0_sample()
    return clock.run("model", tool, ["bash", MODEL, "+params=" + os.path.join(blocks_dir, "model_params.txt"),
                                     "+case=export", "+ppm=%g" % PPM, "+t_tx0_ps=%.3f" % ((T_TX0 + late) * 1e12),
                                     "+t_a0_ps=%.3f" % (t_a0 * 1e12)] + GAINS, d, "model_export")


def presets_of(m):
    return ["+phase=%d" % need(m, "preset_phase", "the model's export"),
            "+integral=%d" % need(m, "preset_integral", "the model's export"),
            "+parity=%d" % need(m, "preset_parity", "the model's export")]


def model_stage(d, c, clock):
    """Block measurements at the corner, then the model trains the RTL with the lane's own timing."""
    _, figs = clock.run("blocks", modelblocks.measure, os.path.join(d, "blocks"), c, report=None)
    m = model_export(d, os.path.join(d, "blocks"), clock, 0.0)
    trims = [int(need(m, "trim%d" % i, "the model's export")) for i in range(14)]
    return figs, presets_of(m), trims, m


def lane_runs(d, c, trims):
    """The transistor lane at every launch of LAUNCH_LATE, side by side, each in its own folder."""
    def one(late):
        return transistor_run(os.path.join(d, late_tag(late)), c, trims, Stopwatch(), late=late)
    with ThreadPoolExecutor(max_workers=len(LAUNCH_LATE)) as pool:
        return list(pool.map(one, LAUNCH_LATE))


def worst_of(summary):
    """The lane's rows over its launches: the smallest eye, the largest model gap with its phase, the smallest
    capture margins, and the errors and bits of every launch together."""
    if not summary:
        spicelib.fail("no launch of the lane to judge")
    worst = max(summary, key=lambda x: x["gap_pct"])
    out = {"eye_height_mv": min(x["eye_mv"] for x in summary),
           "eye_width_ui": min(x["eye_ui"] for x in summary),
           "model_gap_pct": worst["gap_pct"],
           "model_eye_height_mv": worst["model_eye_mv"],
           "model_gap_phase_ui": worst["phase_ui"]}
    for i, key in enumerate(("setup_a_ps", "hold_a_ps", "setup_b_ps", "hold_b_ps")):
        out[key] = min(x["margins_ps"][i] for x in summary)
    out["sof_found"] = min(x["sof_found"] for x in summary)
    out["prbs_errors"] = sum(x["prbs_errors"] for x in summary)
    out["prbs_bits"] = sum(x["prbs_bits"] for x in summary)
    return out


def main():
    c = spicelib.corner()
    d = spicelib.workdir()
    clock = Stopwatch()

    # presets and trim codes from the model
    blocks, presets, trims, m = model_stage(d, c, clock)
    for key in ("preset_phase", "preset_integral", "preset_parity"):
        spicelib.figure(key, m[key], "%d")
    for key in ("export_phase_err_ui", "phase_rms_ui"):
        spicelib.figure("model_" + key, need(m, key, "the model's export"))
    for key in ("dclk_ps", "noise_mv_rms", "th_gain", "th_bw_ghz"):
        spicelib.figure("model_" + key, need(blocks, key, "modelblocks"))
    for key in ("pulse_main_mv", "pulse_pre1_pct", "pulse_post1_pct", "kick_gamma", "kick_a_peak_pct",
                "kick_a_at_sample_pct", "model_eye_no_kick_mv", "model_eye_worst_mv"):
        spicelib.figure(key, need(blocks, key, "modelblocks"))
    for i, code in enumerate(trims):
        spicelib.figure("trim%d" % i, code, "%d")

    # the transistor lane at each launch
    runs = clock.run("ngspice", lane_runs, d, c, trims)
    params, kick = modelblocks.load_kick(os.path.join(d, "blocks", "model_kick.npz"))
    summary = []
    for r in runs:
        tag = "_" + late_tag(r["late"])
        rd = os.path.join(d, late_tag(r["late"]))
        print_transistor_figures(r, tag)
        spicelib.figure("phase_ui" + tag, r["phase_ui"])

        # model against transistors on eye height, the model's clocks at the lane's phase
        tx = r["tx"]
        me = modelblocks.clocked_eye(params, kick, tx["bits"], tx["t0"], PRE + SOF, PRBS, T_CLK0 + CLK_EDGE / 2,
                                     TCLK)
        gap = 100.0 * abs(me["height_mv"] - r["eye"]["height_mv"]) / r["eye"]["height_mv"]
        spicelib.figure("model_eye_height_mv" + tag, me["height_mv"])
        spicelib.figure("model_gap_pct" + tag, gap)

        # the RTL in preset start on the transistor codes, with the model's presets for this launch
        mp = m if r["late"] == 0 else model_export(rd, os.path.join(d, "blocks"), clock, r["late"])
        rl = clock.run("rtl", tool, ["sh", RX, "+codes=codes_lane.txt", "+mode=preset", "+check_len=%d" % PRBS]
                       + presets_of(mp) + GAINS, rd, "rx_preset")
        row = {"late_ps": r["late"] * 1e12, "phase_ui": r["phase_ui"], "eye_mv": r["eye"]["height_mv"],
               "eye_ui": r["eye"]["width_ui"], "model_eye_mv": me["height_mv"], "gap_pct": gap,
               "margins_ps": [1e12 * x for side in "ab" for x in r["margins"][side]],
               "presets": presets_of(mp)}
        for key in ("sof_found", "prbs_errors", "prbs_bits"):
            row[key] = need(rl, key, "transistor lane")
            spicelib.figure(key + tag, row[key])
        summary.append(row)

    # the rows: the worst of the launches, energy and end codes at the lane's own
    own = runs[0]
    for key, value in worst_of(summary).items():
        spicelib.figure(key, value)
    spicelib.figure("energy_pj_bit", own["energy_pj_bit"])
    spicelib.figure("energy_clock_pj_bit", own["energy_clock_pj_bit"])
    spicelib.figure("end_code_share", own["end_code_share"])

    for stage in ("blocks", "model", "ngspice", "rtl"):
        spicelib.figure("cpu_%s_s" % stage, clock.stages.get(stage, 0.0))
    spicelib.figure("cpu_total_s", sum(clock.stages.values()))
    with open(os.path.join(d, "lane_summary.json"), "w") as fh:
        json.dump({"corner": c, "launches": summary, "energy_pj_bit": own["energy_pj_bit"], "trims": trims,
                   "cpu_s": clock.stages}, fh, indent=1)


if __name__ == "__main__":
    main()
