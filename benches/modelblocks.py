#!/usr/bin/env python3
"""Block measurements for the link model at one corner, and the parameter file they make.

measure(workdir, corner) runs the decks below at the corner signoff names and returns the path of the
parameter file (keys in model/README.md) and a dict of the figures it printed:

  chain    .ac of TX, pads, channel, kea_frontend and both interleaves (A tracking, B holding): the channel
           to the pads, each CTLE stage (fitted), and kea_th's track response
  kick     the transient of TX, channel and kea_lane over 46 bits with the clocks running and with them held,
           to fit the T/H's track start at kea_th's input (model_kick.npz beside the parameter file)
  noise    .noise of the same chain at kea_th's input
  servo    the lane's ADC (the four clock buffers, kea_ladder, both kea_adc, kea_clkdly), one run
           a comparator for comparators 0, 3 and 6: four decisions to let the held common mode build up, then six
           steps of successive approximation on the comparator's own decisions, each taken where it is resolved
           early or else at A's clk_adc fall, and checked there
  cmp      kea_cmp alone from ideal sources at that held common mode: all seven ladder positions with cal
           low and high, and the sixteen trim codes, q read as long after the strobe as clk_adc falls after A's;
           mapped onto kea_th's input by a line through the three thresholds of the servo runs
"""
import os
import resource
import sys
import time

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tests", "cases"))
import spicelib  # noqa: E402
import adcclock  # noqa: E402
import cmpnoise  # noqa: E402
import eye  # noqa: E402
import gen_tx  # noqa: E402

CHANNEL = os.path.join(HERE, "channel.inc")
UI = 1e-9
C_PAD = "200f"
VCM_TX = gen_tx.VCM
SWING_OC = 2 * gen_tx.SWING          # open-circuit differential step of one symbol
EDGE = gen_tx.EDGE
F_FIT = 1.5e9                        # CTLE fits hold to here
DF = 5e6                             # .ac grid: a 200 ns window for the pulse
NF = 2000                            # to 10 GHz
PULSE_DT = 5e-12
LANE_BITS = 230                      # the lane bench's pattern length
TRIM8 = [0, 0, 0, 1]                 # code 8, LSB first
REFS = ["refp%d" % i for i in range(7)] + ["refn%d" % i for i in range(7)]
K_BOLTZMANN = 1.380649e-23
C_SAMPLE = 300e-15                   # kea_th's Cs a side (kT/C term)
JITTER_PS = 1.0                      # stated bench jitter a phase


class Clock:
    """CPU seconds of this process and its finished children."""

    def __init__(self):
        self.t = self.now()

    @staticmethod
    def now():
        a = resource.getrusage(resource.RUSAGE_SELF)
        b = resource.getrusage(resource.RUSAGE_CHILDREN)
        return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime

    def lap(self):
        n = self.now()
        d, self.t = n - self.t, n
        return d


# ---------------------------------------------------------------- THE LANE'S ADC PIECES
def adc_line(name, inp, inn, clk, clkb, clke, clkeb, cmpclk, cal, vcm, refs, trims, qs):
    return ("x%s %s %s %s %s %s %s %s %s %s\n+ %s\n+ %s\n+ %s vdd 0 kea_adc\n"
            % (name, inp, inn, clk, clkb, clke, clkeb, cmpclk, cal, vcm, " ".join(refs), trims, " ".join(qs)))


def trim_nodes(code, hi="vdd", lo="0"):
    return " ".join(hi if (code >> k) & 1 else lo for k in range(4))




def need(m, key, what):
    if key not in m:
        spicelib.fail("%s printed no %s" % (what, key))
    return m[key]


def read_table(path):
    """wrdata with wr_singlescale and wr_vecnames: a header line, then the scale and the columns."""
    if not os.path.exists(path):
        spicelib.fail("no result %s" % path)
    a = np.loadtxt(path, skiprows=1)
    if a.ndim == 1:
        a = a[None, :]
    return a


# ---------------------------------------------------------------- CHAIN: .ac AND .noise
def chain_circuit():
    """TX (50 ohm a side, its sources at the TX common mode), pads, channel, pads, kea_frontend,
    the ladder and both interleaves: A tracking, B holding, every comparator in reset."""
    trims = " ".join(trim_nodes(8, "vdd", "0") for _ in range(7))
    return (spicelib.includes(["kea_frontend", "kea_adc"]) + ".include %s\n" % CHANNEL +
            "Vdd vdd 0 {vdd}\n"
            "Vtp sp 0 dc %g ac 0.5\nVtn sn 0 dc %g ac -0.5\n" % (VCM_TX, VCM_TX) +
            "Rtp sp padp_tx 50\nRtn sn padn_tx 50\n"
            "Cptp padp_tx 0 %s\nCptn padn_tx 0 %s\n" % (C_PAD, C_PAD) +
            "xch padp_tx padn_tx padp padn kea_channel\n"
            "Cprp padp 0 %s\nCprn padn 0 %s\n" % (C_PAD, C_PAD) +
            "xfe padp padn thp thn vdd 0 kea_frontend\n"
            "xlad %s vcm vdd 0 kea_ladder\n" % " ".join(REFS) +
            adc_line("a", "thp", "thn", "vdd", "0", "vdd", "0", "0", "0", "vcm", REFS, trims,
                     ["qa%d" % i for i in range(7)]) +
            adc_line("b", "thp", "thn", "0", "vdd", "0", "vdd", "0", "0", "vcm", REFS, trims,
                     ["qb%d" % i for i in range(7)]) +
            "".join("Cqa%d qa%d 0 5f\nCqb%d qb%d 0 5f\n" % (i, i, i, i) for i in range(7)))


def chain_deck():
    vecs = ("let hpad = v(padp) - v(padn)\n"
            "let hmid = v(xfe.midp) - v(xfe.midn)\n"
            "let hout = v(thp) - v(thn)\n"
            "let hcs = (v(xa.xth.ap) - v(xa.thn)) - (v(xa.xth.an) - v(xa.thp))\n")
    return ("* chain: TX, channel, pads, kea_frontend, both T/H\n" + chain_circuit() +
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            "op\nlet out_cm = (v(thp) + v(thn))/2\nprint out_cm\n"
            "ac lin 1 1 1\n" + vecs + "wrdata chain_dc.txt hpad hmid hout hcs\n"
            "ac lin %d %g %g\n" % (NF, DF, NF * DF) + vecs + "wrdata chain_ac.txt hpad hmid hout hcs\n"
            ".endc\n.end\n")


def noise_deck():
    return ("* chain noise at kea_th's input\n" + chain_circuit() +
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            "noise v(thp,thn) Vtp dec 40 1e6 20e9\n"
            "setplot noise1\nwrdata chain_noise.txt onoise_spectrum\n"
            "setplot noise2\nprint onoise_total\n"
            ".endc\n.end\n")


def complex_columns(a, n):
    if a.shape[1] != 1 + 2 * n:
        spicelib.fail("ac table has %d columns, expected %d" % (a.shape[1], 1 + 2 * n))
    return a[:, 0], [a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k] for k in range(n)]


# ---------------------------------------------------------------- CTLE STAGE FIT
def stage(p, f):
    a0, fz, fp1, fp2 = p
    s = 2j * np.pi * f
    return a0 * (1 + s / (2 * np.pi * fz)) / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))


def group_delay(f, h):
    return -np.gradient(np.unwrap(np.angle(h)), 2 * np.pi * f)


def fit_stage(f, h):
    """A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) fitted to h in dB (0.5 dB scale) and group delay
    (20 ps scale) over 10 MHz .. F_FIT; returns the parameters and the worst errors there."""
    from scipy.optimize import least_squares
    sel = (f >= 10e6) & (f <= F_FIT)
    fs, hs = f[sel], h[sel]
    gd = group_delay(f, h)[sel]
    db = 20 * np.log10(np.abs(hs))

    def res(q):
        p = np.exp(q)
        hf = stage(p, fs)
        return np.r_[(20 * np.log10(np.abs(hf)) - db) / 0.5,
                     (group_delay(fs, hf) - gd) / 20e-12]

    start = np.log([np.abs(h[0]), 120e6, 1.0e9, 3.0e9])
    best = None
    for guess in (start, start + np.log([1, 1, 0.5, 2]), start + np.log([1, 0.7, 1.5, 1.5])):
        r = least_squares(res, guess, method="lm", max_nfev=4000)
        if best is None or r.cost < best.cost:
            best = r
    p = np.exp(best.x)
    if p[2] > p[3]:
        p = p[[0, 1, 3, 2]]
    hf = stage(p, fs)
    err_db = float(np.max(np.abs(20 * np.log10(np.abs(hf)) - db)))
    err_gd = float(np.max(np.abs(group_delay(fs, hf) - gd)))
    return p, err_db, err_gd


# ---------------------------------------------------------------- PULSE RESPONSE
def symbol_spectrum(f):
    """One +1 symbol at the TX: 0.8 V open-circuit differential for 1 UI, 100 ps linear edges, the
    leading edge's 50 % point at t = 0."""
    return SWING_OC * UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-1j * np.pi * f * UI)


def pulse(f, h, h_dc):
    """Time response to one symbol from the transfer h on the .ac grid f (DF apart from DF), h_dc at 0 Hz."""
    ff = np.r_[0.0, f]
    hh = np.r_[h_dc, h]
    nt = int(round(1.0 / (PULSE_DT * DF)))
    y = np.fft.irfft(hh * symbol_spectrum(ff), nt) * nt * DF
    return np.arange(nt) * PULSE_DT, y


def cursors(y):
    """Main cursor (the peak) of a pulse on the PULSE_DT grid, and the samples one UI before and after it in %
    of the main cursor."""
    k = int(round(UI / PULSE_DT))
    y = np.asarray(y, float)
    if y.ndim != 1 or not np.all(np.isfinite(y)):
        spicelib.fail("the pulse is not a finite sequence")
    i = int(np.argmax(y))
    main = float(y[i])
    if main <= 0:
        spicelib.fail("the pulse has no positive peak")
    if i < k or i + k >= len(y):
        spicelib.fail("the pulse's peak has no cursor a UI either side")
    return main, 100 * float(y[i - k]) / main, 100 * float(y[i + k]) / main


def trim_pulse(t, y, rel=2e-4):
    """The span where |y| exceeds rel of the peak, with 1 UI either side."""
    big = np.nonzero(np.abs(y) > rel * np.max(np.abs(y)))[0]
    pad = int(round(UI / PULSE_DT))
    a = max(0, big[0] - pad)
    b = min(len(y), big[-1] + pad + 1)
    return a, b


def symbol_sum(y, a, b):
    """Worst |sum over n of the part of y outside [a, b) shifted by n UI|: what cutting costs."""
    k = int(round(UI / PULSE_DT))
    outside = y.copy()
    outside[a:b] = 0.0
    folded = np.zeros(k)
    for m in range(0, len(y) - k + 1, k):
        folded += outside[m:m + k]
    return float(np.max(np.abs(folded)))


def waveform(p, t0_p, bits, t0_bits):
    """sum over n of a_n p(t - t0_bits - n UI) on the pulse grid, the line idle at -1 before bit 0."""
    k = int(round(UI / PULSE_DT))
    npre = int(np.ceil(len(p) / k)) + 2
    a = np.r_[-np.ones(npre), 2.0 * np.asarray(bits, float) - 1.0]
    train = np.zeros(len(a) * k)
    train[::k] = a
    y = np.convolve(train, p)[:len(train) + len(p)]
    t = (np.arange(len(y)) - npre * k) * PULSE_DT + t0_bits + t0_p
    return t, y


# ---------------------------------------------------------------- THE T/H'S TRACK START AT KEA_TH'S INPUT
# At each track start a T/H's sampling capacitors meet kea_ctle2's output with the charge that the hold left them,
# and pull it for a fraction of a UI. The ADC clock runs free of the data, so these dips pass over every phase of
# the eye. The model carries them as the node's response to each track start, one curve for each interleave, times
# the capacitors' voltage less the input there, where the capacitors keep gamma of the value they held; one
# periodic curve takes what does not depend on the data. Each curve starts just before its track start, since a
# holding T/H is cut off from kea_th's input. They are fitted from kea_lane with its clocks running against
# kea_lane with its clocks held (A tracking, B holding, as in the chain's .ac). The fit's clock runs 2.5 % fast, so
# the track starts pass over the whole bit within the pattern.
KICK_BITS = 6                        # 1010 before the PRBS7 bits
KICK_PRBS = 40
KICK_SETTLE = 12                     # bits of the channel's and the front end's memory before the fit window
KICK_SPAN = 1.5 * UI                 # a kick's reach from just before its track start
KICK_LEAD = 25e-12                   # a curve's start before the track start: the clock edge's own width
KICK_DT = 5e-12
KICK_TCLK = 1e-9 / 1.025
LANE_TCLK = 1e-9 / (1 + 100e-6)      # the lane's ADC clock at +100 ppm, for the model's eye
KICK_CLK0 = 0.5e-9 + spicelib.CLOCK_EDGE / 2   # 50 % of bench clk0's first rise, as in the lane
KICK_SMOOTH = 1e-5                   # weight of the second difference of each fitted curve
KICK_TRAN = ("10p", "10p", "method=gear reltol=1e-3 klu")   # the lane's transient
KICK_TX0 = 1e-9
KICK_CURVES = ("a", "b")
KICK_GAMMA = np.arange(-0.5, 1.5001, 0.1)   # coarse search of gamma, refined to 0.01 about its best
EYE_PHASES = 20                      # clock phases against the data for the model's worst eye


def kick_bits():
    return [1 - (i % 2) for i in range(KICK_BITS)] + gen_tx.prbs7(KICK_PRBS)


def bench_sampling_edges(t_clk0, tclk, t_stop):
    """50 % points of the bench's clk0_e and clk180_e falls (A's and B's sampling edges) up to T_STOP."""
    t_b = t_clk0 - EARLY + tclk * np.arange(int(t_stop / tclk) + 2)
    return t_b + tclk / 2, t_b


def kick_deck(d, clocked):
    """TX, channel and pads into kea_lane, trim codes at 8, the clocks running or held with A tracking."""
    bits = kick_bits()
    t_stop = KICK_TX0 + (len(bits) + 4) * UI
    inc = []
    for side in ("p", "n"):
        path = os.path.join(d, "kick_tx_%s.inc" % side)
        gen_tx.write_pwl(path, gen_tx.pwl_points(bits, KICK_TX0, side), side, "benches/modelblocks.py kick_deck")
        inc.append(".include %s\n" % path)
    if clocked:
        clocks, _ = spicelib.clock_sources([("clk0", KICK_CLK0, False), ("clk180", KICK_CLK0, True),
                                            ("clk0_e", KICK_CLK0 - EARLY, False),
                                            ("clk180_e", KICK_CLK0 - EARLY, True)], KICK_TCLK, t_stop)
    else:
        clocks = "".join("V%s %s_src 0 %s\nR%s %s_src %s %g\nC%s_route %s 0 %g\n"
                         % (n, n, level, n, n, n, spicelib.CLOCK_R, n, n, spicelib.CLOCK_ROUTE)
                         for n, level in (("clk0", "{vdd}"), ("clk0_e", "{vdd}"), ("clk180", "0"), ("clk180_e", "0")))
    trims = " ".join(trim_nodes(8, "thi") for _ in range(14))
    codes = " ".join("qa%d" % i for i in range(7)) + " " + " ".join("qb%d" % i for i in range(7))
    vecs = "v(xlane.thp) v(xlane.thn)" + (" v(xlane.c0e) v(xlane.c180e)" if clocked else "")
    return ("* kick: TX, channel, kea_lane, clocks %s\n" % ("running" if clocked else "held") +
            spicelib.includes(["kea_frontend", "kea_adc", "kea_lane"]) + ".include %s\n" % CHANNEL + "".join(inc) +
            "xtxp padp_tx kea_tx_p\nxtxn padn_tx kea_tx_n\n"
            "xch padp_tx padn_tx padp padn kea_channel\n"
            "Cptp padp_tx 0 %s\nCptn padn_tx 0 %s\nCprp padp 0 %s\nCprn padn 0 %s\n" % ((C_PAD,) * 4) +
            "VDDL vddl 0 {vdd}\nVDDCK vddck 0 {vdd}\nVthi thi 0 {vdd}\n" + clocks +
            "xlane padp padn clk0 clk180 clk0_e clk180_e 0 %s %s clk_adc vddck vddl 0 kea_lane\n" % (trims, codes) +
            "".join("Cff_%s %s 0 5f\n" % (n, n) for n in codes.split()) + "Cff_clk clk_adc 0 10f\n" +
            tran(KICK_TRAN, t_stop) + "set wr_singlescale\nset wr_vecnames\nwrdata kick_%s.txt %s\n"
            % ("run" if clocked else "held", vecs) + ".endc\n.end\n")


def kick_lags(t, sigma, span):
    """For every time in T, the edges SIGMA within SPAN before it: a list over lags of (edge index, time since that
    edge, valid)."""
    k = np.searchsorted(sigma, t, side="right") - 1
    out = []
    for lag in range(int(np.ceil(span / np.min(np.diff(sigma)))) + 1):
        kk = k - lag
        ok = kk >= 0
        tau = t - sigma[np.clip(kk, 0, None)]
        out.append((np.clip(kk, 0, None), tau, ok & (tau < span)))
    return out


def track_start(tclk):
    """A T/H's track start after its sampling edge: half a period, then the early copy's lead."""
    return tclk / 2 + EARLY


def kick_sources(t, y, sigma_a, sigma_b, tclk, gamma):
    """For each interleave, where its curve starts (KICK_LEAD before each of its track starts) and the value it
    scales there: gamma times the held value, less the input at the track start."""
    track = track_start(tclk)
    out = {}
    for side, sigma in (("a", sigma_a), ("b", sigma_b)):
        out[side] = (sigma + track - KICK_LEAD, gamma * np.interp(sigma, t, y) - np.interp(sigma + track, t, y))
    return out


def spread(ts, sigma, value, nbins, dt, span):
    """Columns over NBINS bins of DT: each time's share of every edge within SPAN before it, times that edge's
    VALUE, split between the two nearest bins."""
    m = np.zeros((len(ts), nbins))
    for kk, tau, ok in kick_lags(ts, sigma, span):
        x = tau / dt
        j = np.clip(np.floor(x).astype(int), 0, nbins - 2)
        f = x - j
        rows = np.nonzero(ok)[0]
        np.add.at(m, (rows, j[rows]), (1 - f[rows]) * value[kk[rows]])
        np.add.at(m, (rows, j[rows] + 1), f[rows] * value[kk[rows]])
    return m


def fit_kick(t, run, held, sigma_a, sigma_b, tclk, window):
    """Least squares of RUN - HELD over WINDOW on both interleaves' curves and one curve periodic in A's track
    start, each smoothed a little by its second difference, at the gamma that leaves the least residual."""
    sel = (t >= window[0]) & (t <= window[1])
    ts, d = t[sel], (run - held)[sel]
    if len(ts) < 1000 or not np.all(np.isfinite(d)) or not np.all(np.isfinite(held)):
        spicelib.fail("kick: %d points in the fit window, or values that are not finite" % len(ts))
    nk = int(round(KICK_SPAN / KICK_DT))
    nq = int(round(tclk / KICK_DT)) + 1

    # the columns are gamma times the held values' less the track starts': their products once, then each gamma
    # solves the normal equations
    held_part = kick_sources(t, held, sigma_a, sigma_b, tclk, 1.0)
    track_part = kick_sources(t, held, sigma_a, sigma_b, tclk, 0.0)
    origin_a = track_part["a"][0]
    q = spread(ts, origin_a, np.ones(len(origin_a)), nq, KICK_DT, tclk)
    k_cols = np.hstack([spread(ts, held_part[c][0], held_part[c][1] - track_part[c][1], nk, KICK_DT, KICK_SPAN)
                        for c in KICK_CURVES] + [0 * q])
    l_cols = np.hstack([-spread(ts, track_part[c][0], track_part[c][1], nk, KICK_DT, KICK_SPAN)
                        for c in KICK_CURVES] + [-q])
    kk_, kl_, ll_ = k_cols.T @ k_cols, k_cols.T @ l_cols, l_cols.T @ l_cols
    kd_, ld_, dd_ = k_cols.T @ d, l_cols.T @ d, float(d @ d)
    sizes = [nk] * len(KICK_CURVES) + [nq]
    d2 = []
    for n in sizes:
        m = np.zeros((n - 2, n))
        for i in range(n - 2):
            m[i, i:i + 3] = (1.0, -2.0, 1.0)
        d2.append(m.T @ m)

    def solve(gamma):
        ata = gamma ** 2 * kk_ - gamma * (kl_ + kl_.T) + ll_
        atd = gamma * kd_ - ld_
        scale = np.sqrt(np.maximum(np.diag(ata), 0) / len(ts)) + 1e-12
        reg = np.zeros_like(ata)
        start = 0
        for n, m in zip(sizes, d2):
            reg[start:start + n, start:start + n] = m * KICK_SMOOTH * len(ts) * np.median(scale[start:start + n]) ** 2
            start += n
        sol = np.linalg.solve(ata + reg, atd)
        return float(np.sqrt(max(dd_ - 2 * sol @ atd + sol @ ata @ sol, 0.0) / len(ts))), sol

    best = min(KICK_GAMMA, key=lambda g: solve(g)[0])
    best = min(best + np.arange(-0.1, 0.1001, 0.01), key=lambda g: solve(g)[0])
    resid, sol = solve(best)
    out = {"dt": KICK_DT, "gamma": float(best), "q": sol[len(KICK_CURVES) * nk:],
           "rms_mv": 1e3 * float(np.sqrt(np.mean(d ** 2))), "resid_mv": 1e3 * resid}
    for i, c in enumerate(KICK_CURVES):
        out[c] = sol[i * nk:(i + 1) * nk]
    return out


def kick_measure(d):
    """The two kick decks side by side, the sampling edges of the run, and the fit."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spicelib.run, kick_deck(d, c), d, "kick_" + ("run" if c else "held")) for c in (1, 0)]
        for j in jobs:
            j.result()
    run = read_table(os.path.join(d, "kick_run.txt"))
    held = read_table(os.path.join(d, "kick_held.txt"))
    t = np.arange(run[0, 0], min(run[-1, 0], held[-1, 0]), KICK_DT)
    y_run = np.interp(t, run[:, 0], run[:, 1] - run[:, 2])
    y_held = np.interp(t, held[:, 0], held[:, 1] - held[:, 2])
    vdd = float(np.max(run[:, 3]))
    sa = adcclock.crossings(run[:, 0], run[:, 3], vdd / 2, False)
    sb = adcclock.crossings(run[:, 0], run[:, 4], vdd / 2, False)
    ba, bb = bench_sampling_edges(KICK_CLK0, KICK_TCLK, t[-1])
    if len(sa) < 20 or len(sb) < 20:
        spicelib.fail("kick: %d and %d sampling edges in the run" % (len(sa), len(sb)))
    # each buffered fall against the last bench fall before it
    da = sa - ba[np.searchsorted(ba, sa) - 1]
    db = sb - bb[np.searchsorted(bb, sb) - 1]
    if np.ptp(da) > 5e-12 or np.ptp(db) > 5e-12 or not 0 < np.mean(da) < KICK_TCLK / 2:
        spicelib.fail("kick: the buffered sampling edges lag the bench's by %.1f to %.1f and %.1f to %.1f ps"
                      % (1e12 * np.min(da), 1e12 * np.max(da), 1e12 * np.min(db), 1e12 * np.max(db)))
    window = (KICK_TX0 + KICK_SETTLE * UI, t[-1] - KICK_SPAN)
    k = fit_kick(t, y_run, y_held, sa, sb, KICK_TCLK, window)
    k["dclk_a"], k["dclk_b"] = float(np.mean(da)), float(np.mean(db))
    return k


def kick_waveform(t, y, kick, sigma_a, sigma_b, tclk):
    """Y with both interleaves' track starts and the data-independent part added."""
    out = np.array(y, float)
    bins = np.arange(len(kick[KICK_CURVES[0]])) * kick["dt"]
    sources = kick_sources(t, y, sigma_a, sigma_b, tclk, kick["gamma"])
    for c, (origin, value) in sources.items():
        for kk, tau, ok in kick_lags(t, origin, bins[-1]):
            out[ok] += value[kk[ok]] * np.interp(tau[ok], bins, kick[c])
    # the periodic part holds its last value where the clock's period is longer than the fit's
    kk, tau, ok = kick_lags(t, sources["a"][0], 1.01 * tclk)[0]
    out[ok] += np.interp(tau[ok], np.arange(len(kick["q"])) * kick["dt"], kick["q"])
    return out


def clocked_eye(params, kick, bits, t0_bits, first, count, t_clk0, tclk):
    """The model's eye at kea_th's input with the bench clocks' first clk0 rise at T_CLK0 and period TCLK."""
    tw, yw = waveform(params["pulse_v"], params["pulse_t0"], bits, t0_bits)
    sat = params["sat"]
    yw = sat * np.tanh(yw / sat)
    ba, bb = bench_sampling_edges(t_clk0, tclk, tw[-1])
    y = kick_waveform(tw, yw, kick, ba + kick["dclk_a"], bb + kick["dclk_b"], tclk)
    return eye.eye_opening(tw, y, bits, t0_bits, UI, first=first, count=count)


def save_kick(path, kick, pv, t0_p, sat):
    np.savez(path, pulse_v=pv, pulse_t0=t0_p, sat=sat,
             **{k: kick[k] for k in KICK_CURVES + ("q", "dt", "gamma", "dclk_a", "dclk_b")})


def load_kick(path):
    """(params, kick) for clocked_eye from the file measure() leaves in its folder."""
    if not os.path.exists(path):
        spicelib.fail("no kick file %s" % path)
    z = np.load(path)
    keys = KICK_CURVES + ("q", "dt", "gamma", "dclk_a", "dclk_b")
    kick = {k: (float(z[k]) if z[k].ndim == 0 else z[k]) for k in keys}
    return {"pulse_v": z["pulse_v"], "pulse_t0": float(z["pulse_t0"]), "sat": float(z["sat"])}, kick


# ---------------------------------------------------------------- THRESHOLDS THROUGH THE T/H
T0 = 0.1e-9                          # first fall of bench clk0_e: A samples first
EARLY = 50e-12
VIC = 0.80                           # kea_th's input common mode (the CTLE's output)
WARM = 4                             # decisions before the search: the held common mode builds up over them
SERVO_MV = [16.0, 8.0, 4.0, 2.0, 1.0, 0.5]   # search steps, one a decision
SERVO_WIDE_MV = [256.0, 128.0, 64.0, 32.0] + SERVO_MV   # second search, for a threshold beyond the first span
UPDATE = (0.74e-9, 0.79e-9)          # input moves this long after A's sampling edge
EARLY_READ = (0.69e-9, 0.72e-9)      # q - qb tracked here after A's sampling edge, before the update window
COPY = (0.81e-9, 0.84e-9)            # schedule state copied
STATE = (0.86e-9, 0.89e-9)           # schedule state set from its copy
CAPTURE_READ = 0.50e-9               # after the next sampling edge: the capture edge has passed
LATE = 2                             # samples a run keeps for decisions that wait for the capture edge
RETRIES = 2                          # further runs of a search that met an unresolved decision
HOLD_TAU = "20k"                     # with 1 fF: the held decision follows q - qb for about 15 ps after clk_adc falls


def run_samples(steps):
    """Samples of a servo run with an update window: WARM - 1 before the first decision, one for each decision
    read early, and LATE more for decisions that wait for the capture edge."""
    return WARM - 1 + len(steps) + LATE


def gate(t_sample, first, count, window):
    points = [(0.0, 0.0)]
    for n in range(first, first + count):
        t0 = t_sample + n * UI + window[0]
        t1 = t_sample + n * UI + window[1]
        points += [(t0, 0.0), (t0 + 1e-12, 1.0), (t1, 1.0), (t1 + 1e-12, 0.0)]
    return " ".join("%.6g %g" % p for p in points)


SERVO_TRAN = ("1p", "5p", "")        # step, maximum step and deck options of the clock and servo decks


def tran(setting, t_stop):
    step, tmax, options = setting
    return (".options %s\n" % options if options else "") + ".control\ntran %s %.6g 0 %s\n" % (step, t_stop, tmax)


def adc_around_a(inp, inn, t_stop):
    """The lane's ADC around interleave A: the four clock buffers and the capture clock as in kea_lane, the ladder,
    both kea_adc and the capture flops' 5 fF on every code line. B's comparators stay in: through what the two
    interleaves share, they hold A's held common mode about 15 mV lower and its references 3 % wider at tt.
    The bench phases carry no jitter, so d_clk is the buffers' mean delay; the model adds the stated jitter."""
    sources, _ = spicelib.clock_sources([("clk0_e", T0, True), ("clk0", T0 + EARLY, True),
                                         ("clk180_e", T0, False), ("clk180", T0 + EARLY, False)], UI, t_stop)
    trims = " ".join(trim_nodes(8) for _ in range(7))
    d = sources
    d += ("xck0 clk0 c0 c0d vdd 0 kea_clkbuf\nxck180 clk180 c180 c180d vdd 0 kea_clkbuf\n"
          "xck0e clk0_e c0e vdd 0 kea_clkbuf_early\nxck180e clk180_e c180e vdd 0 kea_clkbuf_early\n")
    d += "xlad %s vcm vdd 0 kea_ladder\n" % " ".join(REFS)
    d += adc_line("a", inp, inn, "c0", "c180", "c0e", "c180e", "c180d", "0", "vcm", REFS, trims,
                  ["q%d" % i for i in range(7)])
    d += adc_line("b", inp, inn, "c180", "c0", "c180e", "c0e", "c0d", "0", "vcm", REFS, trims,
                  ["bq%d" % i for i in range(7)])
    d += "".join("Cq%d q%d 0 5f\nCbq%d bq%d 0 5f\n" % (i, i, i, i) for i in range(7))
    d += "xcap c180d clk_adc vdd 0 kea_clkdly\nCclk clk_adc 0 10f\n"
    return d


def clock_deck(vdd):
    return ("* clock path: A's sampling edge\n" + spicelib.includes(["kea_adc"]) + "Vdd vdd 0 {vdd}\n"
            "Vip inp 0 %g\nVin inn 0 %g\n" % (VIC, VIC) + adc_around_a("inp", "inn", T0 + 0.6e-9) +
            tran(SERVO_TRAN, T0 + 0.6e-9) +
            "meas tran t_c0e when v(c0e)=%g fall=1\nmeas tran t_c180e when v(c180e)=%g rise=1\n" % (vdd / 2, vdd / 2) +
            ".endc\n.end\n")


def servo_deck(j, start, t_sample, vdd, steps=SERVO_MV):
    """Comparator j of A searched through the T/H in one run: WARM decisions at START, then a successive
    approximation that its own decisions drive. q - qb is held twice a sample, early (just before the update
    window) and just after A's clk_adc falls, where kea_rx captures it after the next sampling edge. A decision
    resolved early moves the input in its own sample's update window, and the next sample decides again. One
    unresolved early waits: the next sample is held, and the decision held at the capture edge moves the input in
    that sample's update window. Held q and qb closer than RESOLVED * vdd move nothing."""
    if any(abs(b - a / 2) > 1e-9 * a for a, b in zip(steps, steps[1:])):
        spicelib.fail("servo steps %s do not halve" % steps)
    first = WARM - 1
    last = run_samples(steps)
    tstop = t_sample + last * UI + CAPTURE_READ + 20e-12
    half = 0.5 * vdd
    settle = spicelib.RESOLVED * vdd
    rate = steps[0] * 1e-3 / (UPDATE[1] - UPDATE[0])     # the gate's area is the window
    early = "u(abs(v(de)) - %g)" % settle
    d = "* servo: comparator %d of A through the T/H\n" % j + spicelib.includes(["kea_adc"])
    d += "Vdd vdd 0 {vdd}\n"
    d += "* read and update windows\n"
    for name, window in (("ge", EARLY_READ), ("gu", UPDATE), ("gc", COPY), ("gs", STATE)):
        d += "V%s %s 0 PWL(%s)\n" % (name, name, gate(t_sample, first, last - first, window))
    d += "* decision held early\n"
    d += "Bearly 0 de I = v(ge) * 0.5 * (v(q%d) - v(xa.qb%d) - v(de))\n" % (j, j)
    d += "Cearly de 0 1p\nRearly de 0 1e12\n"
    d += "* decision held at the capture edge\n"
    d += "Bcka cka 0 V = v(clk_adc)\nRcka cka ckd %s\nCcka ckd 0 1f\n" % HOLD_TAU
    d += "Bhold 0 dh I = u(%g - v(clk_adc)) * u(v(ckd) - %g) * 0.5 * (v(q%d) - v(xa.qb%d) - v(dh))\n" % (half, half, j, j)
    d += "Chold dh 0 1p\nRhold dh 0 1e12\n"
    d += "* schedule: wt waits for the capture edge, nd counts decisions\n"
    d += "Bwc 0 wc I = v(gc) * (v(wt) - v(wc))\nCwc wc 0 1p\nRwc wc 0 1e12\n"
    d += "Bnc 0 nc I = v(gc) * (v(nd) - v(nc))\nCnc nc 0 1p\nRnc nc 0 1e12\n"
    d += ("Bwt 0 wt I = v(gs) * ((1 - v(wc)) * (1 - %s) * u(%g - v(nc)) - v(wt))\nCwt wt 0 1p\nRwt wt 0 1e12\n"
          % (early, len(steps) - 0.5))
    d += "Bnd 0 nd I = v(gs) * (v(nc) + (1 - v(wc)) * %s + v(wc) - v(nd))\nCnd nd 0 1p\nRnd nd 0 1e12\n" % early
    d += "* input search\n"
    d += "Cx xs 0 1\nRx xs 0 1e12\n"
    d += ("Bx 0 xs I = v(gu) * %g * exp(-0.69314718 * v(nd)) * u(%g - v(nd)) * ((1 - v(wt)) *\n"
          "+ (u(-v(de) - %g) - u(v(de) - %g)) + v(wt) * (u(-v(dh) - %g) - u(v(dh) - %g)))\n"
          % (rate, len(steps) - 0.5, settle, settle, settle, settle))
    d += "Bip inp 0 V = %.6f + (%.6f + v(xs)) / 2\nBin inn 0 V = %.6f - (%.6f + v(xs)) / 2\n" % (VIC, start, VIC, start)
    d += adc_around_a("inp", "inn", tstop)
    d += tran(SERVO_TRAN, tstop)
    d += "let hd = v(xa.thp) - v(xa.thn)\nlet hc = (v(xa.thp) + v(xa.thn))/2\nlet xin = v(inp) - v(inn)\n"
    for k in range(1, last + 2):
        d += "meas tran s_held%d find hd when v(c180d)=%g rise=%d\n" % (k, half, k)
        d += "meas tran s_cm%d find hc when v(c180d)=%g rise=%d\n" % (k, half, k)
        d += "meas tran s_x%d find xin when v(c180d)=%g rise=%d\n" % (k, half, k)
    for n in range(first, last):
        t_read = t_sample + n * UI + UPDATE[0] - 5e-12
        d += "meas tran s_de%d find v(de) at=%g\n" % (n, t_read)
        d += "meas tran s_wt%d find v(wt) at=%g\n" % (n, t_read)
        d += "meas tran s_dc%d find v(dh) at=%g\n" % (n, t_sample + (n + 1) * UI + CAPTURE_READ)
    d += "meas tran t_strobe when v(c180d)=%g rise=%d\n" % (half, first + 1)
    d += "meas tran t_capture when v(clk_adc)=%g fall=%d\n" % (half, first + 1)
    d += "meas tran xfinal find v(xs) at=%g\n" % (tstop - 5e-12)
    for r in REFS:
        d += "meas tran %s find v(%s) when v(c180d)=%g rise=%d\n" % (r, r, half, last + 1)
    d += ".endc\n.end\n"
    return d


def servo_read(m, steps, vdd, what):
    """Inputs and decisions from a servo run's measures, its schedule followed from the held decisions. The run
    must have waited and moved its input as they say, the input to a twentieth of the last step and a thousandth
    of the step (the integrator's error). A decision taken early stands only where the capture edge reads it the
    same: one unresolved or the other way there is open, as is one the run had no samples left for."""
    first = WARM - 1
    last = run_samples(steps)
    r = {k: need(m, k, what) for k in ("xfinal", "t_strobe", "t_capture") + tuple(REFS)}
    for key in ("held", "cm", "x"):
        r[key] = np.array([need(m, "s_%s%d" % (key, k), what) for k in range(1, last + 2)])
    de = {n: need(m, "s_de%d" % n, what) for n in range(first, last)}
    wt = {n: need(m, "s_wt%d" % n, what) for n in range(first, last)}
    dc = {n: need(m, "s_dc%d" % n, what) for n in range(first, last)}
    x = r["x"]
    ds, xs, early, flips = [], [], [], 0
    waiting = False
    for n in range(first, last):
        if abs(wt[n] - waiting) > 0.01:
            spicelib.fail("%s: the run waited %.3g at sample %d, its held decisions say %d" % (what, wt[n], n, waiting))
        want = 0.0
        i = len(ds)
        if i < len(steps) and waiting:
            dm = spicelib.decision(dc[n - 1], 0.0, vdd)
            want = 0.0 if dm is None else (-steps[i] if dm else steps[i]) * 1e-3
            ds.append(dm)
            xs.append(x[n - 1])
            early.append(False)
            waiting = False
        elif i < len(steps):
            dm = spicelib.decision(de[n], 0.0, vdd)
            if dm is None:
                waiting = True
            else:
                want = (-steps[i] if dm else steps[i]) * 1e-3
                if spicelib.decision(dc[n], 0.0, vdd) != dm:
                    flips += 1
                    dm = None
                ds.append(dm)
                xs.append(x[n])
                early.append(True)
        moved = x[n + 1] - x[n]
        if abs(moved - want) > 0.05e-3 * steps[-1] + 1e-3 * abs(want):
            spicelib.fail("%s: the input moved %.4g mV after sample %d, its held decisions say %.4g mV"
                          % (what, 1e3 * moved, n, 1e3 * want))
    end = x[0] + r["xfinal"]
    if abs(end - x[last]) > 0.05e-3 * steps[-1]:
        spicelib.fail("%s: the input moved %.4g mV after its last sample" % (what, 1e3 * (end - x[last])))
    while len(ds) < len(steps):
        ds.append(None)
        xs.append(end)
        early.append(False)
    r["dh"] = np.array([dc[n] for n in range(first, last)])
    r["decisions"] = ds
    r["inputs"] = np.append(xs, end)
    r["early"] = early
    r["late_flips"] = flips
    return r


def servo_search(run, start, steps, vdd, what, retries=RETRIES):
    """A search from START over STEPS through RUN(start, steps, tag) -> measures. A decision still unresolved at
    the capture edge, read the other way there than early, or left without a sample ends its run's use: the search
    runs again from twice that step beyond the input it met, with steps from twice that step down, the last step's
    half added so that no input of the new run lands on it."""
    first = start
    flips = 0
    for attempt in range(retries + 1):
        r = servo_read(run(start, steps, attempt), steps, vdd, "%s run %d" % (what, attempt))
        flips += r["late_flips"]
        open_ = [i for i, dm in enumerate(r["decisions"]) if dm is None]
        if not open_:
            r["thr"] = r["inputs"][-1]
            r["retries"] = attempt
            r["start"] = first
            r["late_flips"] = flips
            return r
        i = open_[0]
        start = r["inputs"][i] + (2 * steps[i] + 0.5 * steps[-1]) * 1e-3
        steps = [2 * steps[i]] + list(steps[i:])
    spicelib.fail("%s: a decision was still unresolved at the capture edge in %d runs" % (what, retries + 1))


def one_way(r):
    ds = r["decisions"]
    return all(ds) or not any(ds)


def thr_servo(d, vdd, comparators, workers=2):
    """A's sampling edge from the clock path, then each listed comparator's threshold through the T/H. Returns the
    sampling delay, the capture edge's delay after the strobe, and the searches."""
    m = spicelib.measures(spicelib.run(clock_deck(vdd), d, "clock"))
    t_sample = 0.5 * (need(m, "t_c0e", "clock") + need(m, "t_c180e", "clock"))
    targets = (np.asarray(comparators) - 3) * 0.050

    def runner(j, tag):
        def run(start, steps, attempt):
            name = "servo%d%s" % (j, tag) + ("_retry%d" % attempt if attempt else "")
            return spicelib.measures(spicelib.run(servo_deck(j, start, t_sample, vdd, steps), d, name))
        return run

    def search(job):
        j, x = job
        what = "comparator %d" % j
        r = servo_search(runner(j, ""), x, SERVO_MV, vdd, what)
        if one_way(r):
            # The outer thresholds move with the comparator's reference weight over the corners (at ss they sit
            # 20-40 % beyond tt's), and a comparator out of its trim range moves further: search again from the
            # same start with steps from 256 mV.
            r = servo_search(runner(j, "_wide"), x, SERVO_WIDE_MV, vdd, what + " (wide)")
            if one_way(r):
                spicelib.fail("comparator %d: every search decision went one way; its threshold is %g mV or more "
                              "from %g mV" % (j, sum(SERVO_WIDE_MV), 1e3 * x))
        return r

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(search, job) for job in zip(comparators, targets)]
        out = [f.result() for f in futures]
    first = t_sample + (WARM - 1) * UI
    for r in out:
        if r["t_strobe"] > first + EARLY_READ[0] or r["t_capture"] > first + UI + CAPTURE_READ - 20e-12:
            spicelib.fail("strobe %.0f ps and capture edge %.0f ps after the first decision's sampling edge, outside "
                          "the servo's read windows" % (1e12 * (r["t_strobe"] - first), 1e12 * (r["t_capture"] - first)))
    dcap = float(np.mean([r["t_capture"] - r["t_strobe"] for r in out]))
    return t_sample - T0, dcap, out


# ---------------------------------------------------------------- KEA_CMP ALONE: TRIM AND CAL
CMP_BISECT = 10                      # 240 mV / 2^10 = 0.23 mV at the comparator's input
CMP_WIDE = 0.480                     # second search, for a threshold beyond the first (a comparator out of trim range)
CMP_WIDE_BISECT = 12                 # 960 mV / 2^12 = 0.23 mV
CMP_STROBE = 0.2e-9 + spicelib.CLOCK_EDGE / 2   # 50 % of the strobe's source edge
CMP_TRAN = ("2p", "5p", "")          # step, maximum step and deck options of the comparator decks


def cmp_deck(inst, ys, cm, vdd, dcap):
    """Every instance (name, code, cal, refp, refn) with its own DC input difference, one strobe from the
    precharged operating point; q and qb read DCAP after the strobe, where clk_adc falls in the servo runs."""
    clocks = spicelib.strobe_clocks(["clk_" + n for n, *_ in inst], 0.2e-9, 1e-9, 0.695e-9)
    t_read = CMP_STROBE + dcap
    s = ["* kea_cmp at the held common mode", spicelib.includes(), "Vdd vdd 0 {vdd}", clocks, "Vcal1 calhi 0 {vdd}"]
    for (n, code, cal, rp, rn), y in zip(inst, ys):
        s.append("Vp_%s p_%s 0 %.7f\nVn_%s n_%s 0 %.7f" % (n, n, cm + y / 2, n, n, cm - y / 2))
        s.append("Vrp_%s rp_%s 0 %.7f\nVrn_%s rn_%s 0 %.7f" % (n, n, rp, n, n, rn))
        s.append("x%s p_%s n_%s rp_%s rn_%s clk_%s %s %s q_%s qb_%s vdd 0 kea_cmp"
                 % (n, n, n, n, n, n, trim_nodes(code), "calhi" if cal else "0", n, n))
        s.append("Cq_%s q_%s 0 5f\nCqb_%s qb_%s 0 1f" % (n, n, n, n))
    s.append(tran(CMP_TRAN, t_read + 5e-12).rstrip("\n"))
    for n, *_ in inst:
        s.append("meas tran q_%s find v(q_%s) at=%g" % (n, n, t_read))
        s.append("meas tran qb_%s find v(qb_%s) at=%g" % (n, n, t_read))
    s.append(".endc\n.end")
    return "\n".join(s) + "\n"


def cmp_search(d, inst, centre, span, cm, vdd, steps, tag, dcap):
    """Thresholds at the comparator's own input (V), bisected from centre +- span together, which of them ended at
    an end of their span, and the retried decisions."""
    span = np.broadcast_to(np.asarray(span, float), len(inst))
    centre = np.asarray(centre, float)
    searches = [spicelib.Bisection(c - s, c + s, steps) for c, s in zip(centre, span)]
    rnd = 0
    while not all(b.done() for b in searches):
        ys = np.array([b.x for b in searches])
        m = spicelib.measures(spicelib.run(cmp_deck(inst, ys, cm, vdd, dcap), d, "%s%02d" % (tag, rnd)))
        what = "%s step %d" % (tag, rnd)
        for (n, *_), b in zip(inst, searches):
            if b.done():
                continue
            dm = spicelib.decision(need(m, "q_" + n.lower(), what), need(m, "qb_" + n.lower(), what), vdd)
            if not b.take(dm):
                spicelib.fail("%s: %s still unresolved at the capture delay after %d retries" % (what, n, b.limit))
        rnd += 1
    th = np.array([b.threshold() for b in searches])
    at_end = np.array([b.at_end() for b in searches])
    return th, at_end, sum(b.retries for b in searches)


def cmp_bisect(d, inst, centre, span, cm, vdd, dcap):
    """Thresholds at the comparator's own input (V): one search of all instances, then a wider one of those
    that ended at an end of the first; and the retried decisions."""
    centre = np.asarray(centre, float)
    th, at_end, retries = cmp_search(d, inst, centre, span, cm, vdd, CMP_BISECT, "cmp", dcap)
    far = np.nonzero(at_end)[0]
    if len(far):
        wide, still, more = cmp_search(d, [inst[i] for i in far], centre[far], CMP_WIDE, cm, vdd, CMP_WIDE_BISECT,
                                       "cmpwide", dcap)
        retries += more
        for i, s in zip(far, still):
            if s:
                spicelib.fail("threshold of %s beyond +-%g mV" % (inst[i][0], CMP_WIDE * 1e3))
        th[far] = wide
    return th, retries


# ---------------------------------------------------------------- THE MAP ONTO KEA_TH'S INPUT
DIRECT = [0, 3, 6]                   # comparators searched through the T/H
POSITION_SPAN = 0.120                # the reference weight moves the outer thresholds by tens of mV over the corners


def servo_fit(runs):
    """Gain and offset of the held difference against the input over the searches' last samples, and the held
    common mode there."""
    gain, h0 = np.polyfit([r["x"][-1] for r in runs], [r["held"][-1] for r in runs], 1)
    return float(gain), float(h0), float(np.mean([r["cm"][-1] for r in runs]))


def position_instances(ladder, h0, gain):
    """kea_cmp alone on each ladder position at code 8 with cal low, the taps as the servo read them at the strobe:
    instances, search centres and spans."""
    targets = (np.arange(7) - 3) * 0.050
    inst = [("p%d" % i, 8, 0, ladder["refp%d" % i], ladder["refn%d" % i]) for i in range(7)]
    return inst, [h0 + 0.6 * gain * t for t in targets], [POSITION_SPAN] * 7


def threshold_map(positions, direct):
    """The line through the comparator-alone thresholds of the DIRECT positions and their thresholds through the
    T/H, and all seven at kea_th's input with the DIRECT ones as searched: (slope, offset, thresholds)."""
    positions = np.asarray(positions, float)
    direct = np.asarray(direct, float)
    if positions.shape != (7,) or direct.shape != (len(DIRECT),):
        spicelib.fail("threshold map: 7 positions and %d thresholds through the T/H are needed, got %s and %s"
                      % (len(DIRECT), positions.shape, direct.shape))
    if not (np.all(np.isfinite(positions)) and np.all(np.isfinite(direct))):
        spicelib.fail("threshold map: a threshold is not a number")
    if np.any(np.diff(positions) <= 0) or np.any(np.diff(direct) <= 0):
        spicelib.fail("threshold map: thresholds do not rise with the comparator's index")
    slope, offset = np.polyfit(positions[DIRECT], direct, 1)
    thr = slope * positions + offset
    thr[DIRECT] = direct
    return float(slope), float(offset), thr


def model_thresholds(d, vdd, workers=1):
    """The model's seven thresholds at kea_th's input (V) as measure() finds them, without the trim and cal
    instances, for a bench that compares them with its own; and the figures of the search."""
    clock = Clock()
    _, dcap, runs = thr_servo(d, vdd, DIRECT, workers)
    cpu_servo = clock.lap()
    gain, h0, cm = servo_fit(runs)
    inst, centre, span = position_instances(runs[1], h0, gain)
    th, retries = cmp_bisect(d, inst, np.array(centre), np.array(span), cm, vdd, dcap)
    slope, _, thr = threshold_map(th, [r["thr"] for r in runs])
    return thr, {"held_cm_v": cm, "map_gain": 1.0 / slope, "retries": sum(r["retries"] for r in runs) + retries,
                 "cpu_servo_s": cpu_servo, "cpu_cmp_s": clock.lap()}


def threshold_gap(first, second):
    """Worst |difference| of two sets of seven thresholds."""
    a, b = np.asarray(first, float), np.asarray(second, float)
    if a.shape != (7,) or b.shape != (7,) or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        spicelib.fail("threshold gap: two sets of seven thresholds are needed, got %s and %s" % (a, b))
    return float(np.max(np.abs(a - b)))


# ---------------------------------------------------------------- MEASURE AND WRITE
def minus3db(f, h):
    """First frequency where |h| falls 3.01 dB under its first point, interpolated in dB."""
    db = 20 * np.log10(np.abs(h) / np.abs(h[0]))
    k = np.nonzero(db < -3.0103)[0]
    if len(k) == 0 or k[0] == 0:
        spicelib.fail("no -3 dB point of the T/H's track response below %g GHz" % (f[-1] / 1e9))
    k = k[0]
    return float(f[k - 1] + (f[k] - f[k - 1]) * (-3.0103 - db[k - 1]) / (db[k] - db[k - 1]))


def line(key, values, fmt="%.6g"):
    return key + " " + " ".join(fmt % v for v in np.atleast_1d(values)) + "\n"


def measure(workdir, corner, report=spicelib.figure, path=None):
    """Block measurements at CORNER (spicelib.corner()) in WORKDIR; returns (parameter file, figures).
    The parameter file goes to PATH, by default WORKDIR/model_params.txt."""
    import compression
    import frontend
    vdd = corner["vdd"]
    d = workdir
    os.makedirs(d, exist_ok=True)
    spicelib.write_spiceinit(d)
    figs = {}

    def fig(key, value, fmt="%.6g"):
        figs[key] = float(value)
        if report:
            report(key, value, fmt)

    clock = Clock()
    cpu_all = Clock()

    # CHAIN
    log = spicelib.run(chain_deck(), d, "chain")
    fig("frontend_out_cm_v", need(spicelib.measures(log), "out_cm", "chain"))
    f0, (pad0, mid0, out0, cs0) = complex_columns(read_table(os.path.join(d, "chain_dc.txt")), 4)
    f, (hpad, hmid, hout, hcs) = complex_columns(read_table(os.path.join(d, "chain_ac.txt")), 4)
    if len(f) != NF or abs(f[0] - DF) > 1e-3 * DF or abs(f[-1] - NF * DF) > 1e-3 * DF:
        spicelib.fail("chain_ac.txt is not the %d-point grid of %g Hz" % (NF, DF))
    fits = []
    for k, (h, dc) in enumerate(((hmid / hpad, mid0[0] / pad0[0]), (hout / hmid, out0[0] / mid0[0])), 1):
        p, err_db, err_gd = fit_stage(f, h)
        fits.append(p)
        fig("ctle%d_fit_err_db" % k, err_db)
        fig("ctle%d_fit_err_gd_ps" % k, err_gd * 1e12)
        fig("ctle%d_a0_db" % k, 20 * np.log10(p[0]))
        fig("ctle%d_fz_mhz" % k, p[1] / 1e6)
        fig("ctle%d_fp1_mhz" % k, p[2] / 1e6)
        fig("ctle%d_fp2_mhz" % k, p[3] / 1e6)
        fig("ctle%d_dc_db" % k, 20 * np.log10(abs(dc)))
    i500 = int(round(500e6 / DF)) - 1
    fig("channel_500m_db", 20 * np.log10(abs(2 * hpad[i500])))
    track = hcs / hout
    bw = minus3db(f, track)
    fig("th_bw_ghz", bw / 1e9)

    h_fit = hpad * stage(fits[0], f) * stage(fits[1], f)
    dc_fit = pad0[0].real * fits[0][0] * fits[1][0]
    tp, p_raw = pulse(f, hout, out0[0].real)
    _, p_fit = pulse(f, h_fit, dc_fit)
    _, p_held = pulse(f, h_fit / (1 + 1j * f / bw), dc_fit)
    main, pre1, post1 = cursors(p_held)
    fig("pulse_main_mv", 1e3 * main)
    fig("pulse_pre1_pct", pre1)
    fig("pulse_post1_pct", post1)
    peak = float(np.max(p_raw))
    if peak <= 0:
        spicelib.fail("no positive pulse at kea_th's input")
    fig("pulse_peak_mv", 1e3 * float(np.max(p_fit)))
    fig("pulse_fit_err_pct", 100 * float(np.max(np.abs(p_fit - p_raw))) / peak)
    a, b = trim_pulse(tp, p_fit)
    fig("pulse_span_ui", (b - a) * PULSE_DT / UI)
    fig("pulse_cut_err_mv", 1e3 * max(symbol_sum(p_fit, a, b), symbol_sum(p_held, a, b)))
    fig("cpu_chain_s", clock.lap(), "%.1f")

    # THE T/H'S TRACK START, fitted from the lane with its clocks running and held
    kick_folder = os.path.join(d, "kick")
    os.makedirs(kick_folder, exist_ok=True)
    spicelib.write_spiceinit(kick_folder)
    kick = kick_measure(kick_folder)
    fig("kick_diff_mv_rms", kick["rms_mv"])
    fig("kick_resid_mv_rms", kick["resid_mv"])
    fig("kick_gamma", kick["gamma"])
    for c in KICK_CURVES:
        curve = kick[c]
        fig("kick_%s_peak_pct" % c, 100 * float(curve[np.argmax(np.abs(curve))]))
        at = UI - track_start(UI) + KICK_LEAD   # the interleave's next sampling edge
        fig("kick_%s_at_sample_pct" % c, 100 * float(np.interp(at, np.arange(len(curve)) * kick["dt"], curve)))
    for side in "ab":
        fig("kick_dclk_%s_ps" % side, 1e12 * kick["dclk_" + side])
    fig("cpu_kick_s", clock.lap(), "%.1f")

    # RUN LEVEL: the frontend bench's .op with the TX holding a long 1, then a long 0
    run_mv = frontend.run_level(spicelib.measures(spicelib.run(frontend.run_deck(CHANNEL), d, "run")), "run")
    fig("run_level_mv", run_mv)

    # NOISE
    log = spicelib.run(noise_deck(), d, "noise")
    fig("frontend_noise_total_mv_rms", 1e3 * need(spicelib.measures(log), "onoise_total", "noise"))
    nt = read_table(os.path.join(d, "chain_noise.txt"))
    fn, sn = nt[:, 0], nt[:, 1]
    fe = np.sqrt(np.trapezoid(sn ** 2 / (1 + (fn / bw) ** 2), fn))
    fig("frontend_noise_mv_rms", 1e3 * fe)
    fig("cpu_noise_s", clock.lap(), "%.1f")

    # STAGE 2'S CURVE: a 1010 into the lane's ADC at a tenth of and at the run level
    curve = compression.stage2_curve(os.path.join(d, "compression"), run_mv, levels=(0.1, 1.0))
    sat = 1e-3 * curve["sat_mv"]
    fig("stage2_sat_mv", curve["sat_mv"])
    fig("ctle2_compression_db", curve["ctle2_compression_db"])
    fig("frontend_compression_db", curve["frontend_compression_db"])
    fig("cpu_curve_s", clock.lap(), "%.1f")

    # THRESHOLDS THROUGH THE T/H, searched for A's comparators 0, 3 and 6
    direct = DIRECT
    targets = (np.arange(7) - 3) * 0.050
    dclk, dcap, runs = thr_servo(d, vdd, direct)
    thr_direct = np.array([r["thr"] for r in runs])
    gain, h0, cm = servo_fit(runs)
    fig("th_gain", gain)
    fig("th_gain_first", float(np.polyfit([r["x"][0] for r in runs], [r["held"][0] for r in runs], 1)[0]))
    fig("th_offset_mv", 1e3 * h0)
    fig("held_cm_first_v", float(np.mean([r["cm"][0] for r in runs])))
    fig("held_cm_v", cm)
    fig("held_cm_last_step_mv", 1e3 * float(np.mean([r["cm"][-1] - r["cm"][-2] for r in runs])))
    fig("dclk_ps", 1e12 * dclk)
    fig("capture_after_strobe_ps", 1e12 * dcap)
    fig("servo_retries", sum(r["retries"] for r in runs), "%d")
    fig("servo_early", sum(sum(r["early"]) for r in runs), "%d")
    fig("servo_late_flips", sum(r["late_flips"] for r in runs), "%d")
    fig("cpu_thr_s", clock.lap(), "%.1f")

    # KEA_CMP ALONE, from ideal sources at the held common mode and the ladder's taps at the strobe
    # Every search spans +-120 mV: the reference weight moves the outer thresholds by tens of mV over the
    # corners, and a comparator out of its trim range must still give its thresholds.
    ladder = runs[1]
    inst, centre, span = [], [], []
    for c in range(16):
        inst.append(("t%d" % c, c, 0, ladder["refp3"], ladder["refn3"]))
        centre.append(h0 + (c - 8) * 0.0075)
        span.append(POSITION_SPAN)
    more = position_instances(ladder, h0, gain)
    inst += more[0]
    centre += more[1]
    span += more[2]
    for i in range(7):
        inst.append(("c%d" % i, 8, 1, ladder["refp%d" % i], ladder["refn%d" % i]))
        centre.append(h0)
        span.append(POSITION_SPAN)
    th, retries = cmp_bisect(d, inst, np.array(centre), np.array(span), cm, vdd, dcap)
    fig("cmp_retries", retries, "%d")
    fig("cpu_cmp_s", clock.lap(), "%.1f")

    # the comparator's own thresholds mapped onto kea_th's input by the three bisected through the T/H
    t_pos = th[16:23]
    slope, offset, thr_a = threshold_map(t_pos, thr_direct)
    fig("map_gain", 1.0 / slope)
    fig("map_residual_mv", 1e3 * float(np.max(np.abs(slope * t_pos[direct] + offset - thr_direct))))
    cal_a = slope * th[23:30] + offset
    trim = slope * (th[:16] - th[8])
    for i in range(7):
        fig("thr%d_mv" % i, 1e3 * thr_a[i])
    fig("thr_err_max_mv", 1e3 * float(np.max(np.abs(thr_a - targets))))
    fig("full_scale_mvppd", 1e3 * 8 * (thr_a[6] - thr_a[0]) / 6)
    for i in range(7):
        fig("cal_off%d_mv" % i, 1e3 * cal_a[i])
    steps = np.diff(trim)
    fig("trim_step_mv", 1e3 * float(np.mean(steps)))
    fig("trim_lo_mv", 1e3 * trim[0])
    fig("trim_hi_mv", 1e3 * trim[15])
    fig("trim_monotonic", int(np.all(steps > 0)), "%d")

    # NOISE AT A DECISION
    ktc = np.sqrt(2 * K_BOLTZMANN * (corner["temp"] + 273.15) / C_SAMPLE)
    own = cmpnoise.measure(spicelib.includes(), os.path.join(d, "cmpnoise"))
    cmp_in = own["noise_mv_rms"] * 1e-3 * slope
    total = np.sqrt(fe ** 2 + ktc ** 2 + cmp_in ** 2)
    if report:
        print("# noise at a decision: the front end's .noise through the T/H's track response, kT/C of Cs, and "
              "kea_cmp's .noise over its integration time at its own input referred by the map")
    fig("cmp_noise_own_mv_rms", own["noise_mv_rms"])
    fig("cmp_noise_tint_ps", own["tint_ps"])
    fig("ktc_noise_mv_rms", 1e3 * ktc)
    fig("cmp_noise_mv_rms", 1e3 * cmp_in)
    fig("noise_mv_rms", 1e3 * total)
    fig("jitter_ps_rms", JITTER_PS)

    # THE MODEL'S EYE AT KEA_TH'S INPUT
    pv, hv = p_fit[a:b], p_held[a:b]
    t0_p = tp[a]
    bits = gen_tx.tx_bits("lane", LANE_BITS)
    first, count = gen_tx.PRE + len(gen_tx.SOF), gen_tx.NPRBS
    tw, yw = waveform(pv, t0_p, bits, 1e-9)
    yw = sat * np.tanh(yw / sat)
    e = eye.eye_opening(tw, yw, bits, 1e-9, UI, first=first, count=count)
    fig("model_eye_no_kick_mv", e["height_mv"])
    fig("model_eye_delay_ns", e["delay_s"] * 1e9)
    save_kick(os.path.join(d, "model_kick.npz"), kick, pv, t0_p, sat)
    params = {"pulse_v": pv, "pulse_t0": t0_p, "sat": sat}
    own = clocked_eye(params, kick, bits, 1e-9, first, count, KICK_CLK0, LANE_TCLK)
    fig("model_eye_height_mv", own["height_mv"])
    fig("model_eye_width_ui", own["width_ui"])
    swept = [clocked_eye(params, kick, bits, 1e-9, first, count, KICK_CLK0 + j * UI / EYE_PHASES, LANE_TCLK)
             for j in range(EYE_PHASES)]
    worst = int(np.argmin([x["height_mv"] for x in swept]))
    fig("model_eye_worst_mv", swept[worst]["height_mv"])
    fig("model_eye_worst_width_ui", min(x["width_ui"] for x in swept))
    fig("model_eye_worst_shift_ui", worst / EYE_PHASES)
    th_t, th_y = waveform(hv, t0_p, bits, 1e-9)
    th_y = sat * np.tanh(th_y / sat)
    k = np.arange(first, first + count)
    ts = 1e-9 + e["delay_s"] + (k + e["best_phase_ui"]) * UI
    fig("data_amplitude_mv", 1e3 * float(np.mean(np.abs(np.interp(ts, th_t, th_y)))))
    fig("data_amplitude_input_mv", 1e3 * float(np.mean(np.abs(np.interp(ts, tw, yw)))))

    # PARAMETER FILE
    if path is None:
        path = os.path.join(d, "model_params.txt")
    with open(path, "w") as fh:
        fh.write("# link model parameters at corner %s, written by benches/modelblocks.py\n" % corner["name"])
        fh.write("# interleave B's thresholds and cal offsets are A's: kea_lane wires B as A on the swapped phases\n")
        fh.write("corner %s\n" % corner["name"])
        fh.write(line("ui_ps", UI * 1e12, "%.6g"))
        fh.write(line("pulse_dt_ps", PULSE_DT * 1e12, "%.6g"))
        fh.write(line("pulse_t0_ps", t0_p * 1e12, "%.6g"))
        fh.write(line("pulse_v", pv, "%.6e"))
        fh.write(line("held_v", hv, "%.6e"))
        fh.write(line("thr_mv", 1e3 * np.r_[thr_a, thr_a], "%.4f"))
        fh.write(line("cal_off_mv", 1e3 * np.r_[cal_a, cal_a], "%.4f"))
        fh.write(line("trim_mv", 1e3 * trim, "%.4f"))
        fh.write(line("noise_mv_rms", 1e3 * total, "%.4f"))
        fh.write(line("jitter_ps_rms", JITTER_PS, "%.4f"))
        fh.write(line("dclk_ps", 1e12 * dclk, "%.3f"))
        fh.write(line("th_gain", gain, "%.5f"))
        fh.write(line("th_bw_ghz", bw / 1e9, "%.4f"))
        fh.write(line("stage2_sat_mv", curve["sat_mv"], "%.2f"))
    fig("cpu_blocks_s", cpu_all.lap(), "%.1f")
    return path, figs


def main():
    import argparse
    ap = argparse.ArgumentParser(description="Block measurements for the link model at the corner signoff names.")
    ap.add_argument("--out", help="parameter file to write (default: model_params.txt in the run folder)")
    a = ap.parse_args()
    measure(spicelib.workdir(), spicelib.corner(), path=os.path.abspath(a.out) if a.out else None)


if __name__ == "__main__":
    main()
