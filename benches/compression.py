import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

F0 = 500e6                 # 1010 at 1 GBd
UI = 1e-9
VCM = 0.80                 # TX and pad common mode
SWING_OC = 0.8             # TX open-circuit differential of a 1 or a 0, +-0.4 V a side
EDGE = 100e-12             # TX edge, 0-100 %
HARMONICS = (1, 3, 5, 7, 9)
T_RAMP = 2e-9              # raised-cosine onset of the drive
T_STOP = 12e-9
WINDOW = 4e-9              # two periods of the 1010 and four of the clocks, at the end of the run
T_CLK0 = 0.5e-9            # first rise of bench clk0, as in the lane bench
EARLY = 50e-12             # early phases lead by 50 ps
POINTS = 400               # samples a period for the fundamental
S_RANGE = (0.3, 1e3)       # fitted S against the linear peak


# ---------------------------------------------------------------- MEASUREMENT
def uniform(t, y, t0, t1, f=F0, points=POINTS):
    """y on a uniform grid of POINTS a period over [t0, t1), which must hold a whole number of periods of f."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 10:
        spicelib.fail("a waveform needs matching time and value vectors of at least 10 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        spicelib.fail("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        spicelib.fail("the waveform's time does not rise")
    periods = (t1 - t0) * f
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        spicelib.fail("the window %.4g s holds %.4g periods of %.4g Hz, not a whole number" % (t1 - t0, periods, f))
    if t0 < t[0] or t1 > t[-1]:
        spicelib.fail("the waveform (%.4g to %.4g s) does not cover the window %.4g to %.4g s" % (t[0], t[-1], t0, t1))
    n = int(round(periods)) * points
    tu = t0 + np.arange(n) / (points * f)
    return tu, np.interp(tu, t, y)


def fundamental_uniform(y, periods):
    """Complex amplitude A of the fundamental of y, sampled uniformly over PERIODS whole periods: y ~ Re{A e^(jwt)}."""
    y = np.asarray(y, float)
    n = len(y)
    k = np.arange(n)
    return 2.0 / n * np.sum(y * np.exp(-2j * np.pi * periods * k / n))


def fundamental(t, y, t0, t1, f=F0):
    """Complex amplitude of y's component at f over [t0, t1), phase against t = 0."""
    tu, yu = uniform(t, y, t0, t1, f)
    return fundamental_uniform(yu, int(round((t1 - t0) * f))) * np.exp(-2j * np.pi * f * tu[0])


def compression_db(drive_low, amp_low, drive_high, amp_high):
    """Gain at the low drive over the gain at the high drive, in dB: positive when the high drive compresses."""
    for v in (drive_low, drive_high):
        if not (np.isfinite(v) and v > 0):
            spicelib.fail("drive levels must be positive, got %r" % (v,))
    if not drive_high > drive_low:
        spicelib.fail("the high drive %g is not above the low drive %g" % (drive_high, drive_low))
    a, b = abs(amp_low), abs(amp_high)
    if not (np.isfinite(a) and np.isfinite(b) and a > 0 and b > 0):
        spicelib.fail("a fundamental is zero or not finite (%r, %r)" % (amp_low, amp_high))
    return 20 * np.log10((a / drive_low) / (b / drive_high))


def saturation(linear, measured, periods):
    """S of y = S tanh(x / S) that best matches, in dB, the fundamentals MEASURED (one a drive) by those of the curve
    applied to the LINEAR waveforms x (one a drive, each sampled uniformly over PERIODS whole periods). A curve that
    stays linear within the fit's reach gives the top of S_RANGE times the largest peak; a gain that expands, or one
    compressed beyond the bottom of the range, fails."""
    from scipy.optimize import minimize_scalar
    if len(linear) != len(measured) or not len(linear):
        spicelib.fail("the fit needs one measured fundamental for each linear waveform")
    xs = [np.asarray(x, float) for x in linear]
    ms = np.abs(np.asarray(measured, complex))
    if not all(x.ndim == 1 and len(x) >= 8 * periods and np.all(np.isfinite(x)) for x in xs):
        spicelib.fail("the fit's linear waveforms are short or not finite")
    if not (np.all(np.isfinite(ms)) and np.all(ms > 0)):
        spicelib.fail("the fit's measured fundamentals are zero or not finite")
    peak = max(float(np.max(np.abs(x))) for x in xs)
    if peak <= 0:
        spicelib.fail("the linear waveforms are zero")
    lin = np.array([abs(fundamental_uniform(x, periods)) for x in xs])
    target = 20 * np.log10(ms / lin)

    def model(s):
        return np.array([20 * np.log10(abs(fundamental_uniform(s * np.tanh(x / s), periods)) / g)
                         for x, g in zip(xs, lin)])

    if np.max(target) > 0.02:
        spicelib.fail("the measured gain expands by %.3g dB: no tanh curve fits" % np.max(target))
    lo, hi = np.log(S_RANGE[0] * peak), np.log(S_RANGE[1] * peak)
    if np.all(target >= model(np.exp(hi))):
        return float(np.exp(hi))
    if np.any(target < model(np.exp(lo))):
        spicelib.fail("the measured compression (%s dB) is beyond the fit's range" % np.round(-target, 3))
    r = minimize_scalar(lambda q: float(np.sum((model(np.exp(q)) - target) ** 2)), bounds=(lo, hi),
                        method="bounded", options={"xatol": 1e-6})
    return float(np.exp(r.x))


# ---------------------------------------------------------------- DECKS
# The pads see the 1010 as it arrives through the channel: the TX's odd harmonics times the .ac transfer from the TX
# to the pads, driven into kea_lane with both interleaves clocked by its own buffers.
def tx_coefficients():
    """Complex amplitudes of the TX's open-circuit differential 1010 at HARMONICS of F0, rising edge centred on t = 0."""
    k = np.asarray(HARMONICS, float)
    return -1j * (4 * SWING_OC / (np.pi * k)) * np.sinc(k * F0 * EDGE)


def lane_line(pads, clocks):
    trims = " ".join("vdd" if (8 >> b) & 1 else "0" for _ in range(14) for b in range(4))
    return ("xlane %s %s 0 %s\n+ %s clk_adc vddck vdd 0 kea_lane\n"
            % (pads, clocks, trims, " ".join(["qa%d" % i for i in range(7)] + ["qb%d" % i for i in range(7)])) +
            "".join("Cq_%s %s 0 5f\n" % (n, n) for n in ["qa%d" % i for i in range(7)] + ["qb%d" % i for i in range(7)]) +
            "Cclk_adc clk_adc 0 10f\n")


def ac_deck():
    """TX, channel and pads into kea_lane with A tracking and B holding: the transfer from the TX's open-circuit
    differential to the pads, stage 1's output and kea_th's input at the harmonics."""
    return ("* front end's transfer at the harmonics of a 1010\n" + spicelib.includes(["kea_frontend", "kea_adc", "kea_lane"]) +
            ".include %s\n" % os.path.join(spicelib.ROOT, "benches", "channel.inc") +
            "Vdd vdd 0 {vdd}\nVddck vddck 0 {vdd}\n"
            "Vck0 ck_hi 0 {vdd}\n"
            "Vtp sp 0 dc %g ac 0.5\nVtn sn 0 dc %g ac -0.5\n" % (VCM, VCM) +
            "Rtp sp padp_tx 50\nRtn sn padn_tx 50\n"
            "Cptp padp_tx 0 200f\nCptn padn_tx 0 200f\n"
            "xch padp_tx padn_tx padp padn kea_channel\n"
            "Cprp padp 0 200f\nCprn padn 0 200f\n" +
            lane_line("padp padn", "ck_hi 0 ck_hi 0") +
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            "ac lin %d %g %g\n" % (max(HARMONICS), F0, max(HARMONICS) * F0) +
            "let hpad = v(padp) - v(padn)\nlet hmid = v(xlane.xfe.midp) - v(xlane.xfe.midn)\n"
            "let hout = v(xlane.thp) - v(xlane.thn)\n"
            "wrdata harmonics.txt hpad hmid hout\n.endc\n.end\n")


def read_harmonics(path):
    if not os.path.exists(path):
        spicelib.fail("no result %s" % path)
    a = np.loadtxt(path, skiprows=1)
    if a.ndim != 2 or a.shape != (max(HARMONICS), 7):
        spicelib.fail("%s is not the harmonics' table" % path)
    f = a[:, 0]
    if np.max(np.abs(f - F0 * np.arange(1, max(HARMONICS) + 1))) > 1e-3 * F0:
        spicelib.fail("%s is not on the harmonics of %g Hz" % (path, F0))
    rows = np.asarray(HARMONICS) - 1
    return [a[rows, 1 + 2 * k] + 1j * a[rows, 2 + 2 * k] for k in range(3)]


def waveform(coef, t):
    """sum over the harmonics of Re{coef e^(j k w0 t)}."""
    t = np.asarray(t, float)
    return sum((c * np.exp(2j * np.pi * k * F0 * t)).real for k, c in zip(HARMONICS, coef))


def drive_source(coef, scale):
    terms = " +\n+ ".join("%.6e*cos(%.10e*time%+.6f)" % (scale * abs(c), 2 * np.pi * k * F0, np.angle(c))
                          for k, c in zip(HARMONICS, coef))
    env = "(time < %g ? 0.5*(1 - cos(%.10e*time)) : 1)" % (T_RAMP, np.pi / T_RAMP)
    return ("Bdrv vdrv 0 V = %s * (\n+ %s)\n" % (env, terms) +
            "Bpp padp 0 V = %g + 0.5*v(vdrv)\nBpn padn 0 V = %g - 0.5*v(vdrv)\n" % (VCM, VCM))


def tran_deck(coef, scale):
    first = T_CLK0 + spicelib.CLOCK_EDGE / 2
    clocks, _ = spicelib.clock_sources([("clk0", first, False), ("clk180", first, True),
                                        ("clk0_e", first - EARLY, False), ("clk180_e", first - EARLY, True)],
                                       UI, T_STOP)
    return ("* 1010 at 500 MHz into kea_lane, drive %.4g\n" % scale +
            spicelib.includes(["kea_frontend", "kea_adc", "kea_lane"]) +
            "Vdd vdd 0 {vdd}\nVddck vddck 0 {vdd}\n" + clocks + drive_source(coef, scale) +
            lane_line("padp padn", "clk0 clk180 clk0_e clk180_e") +
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            "save v(xlane.xfe.midp) v(xlane.xfe.midn) v(xlane.thp) v(xlane.thn) v(vdrv)\n"
            "tran 2p %g 0 5p\n" % T_STOP +
            "let mid = v(xlane.xfe.midp) - v(xlane.xfe.midn)\nlet out = v(xlane.thp) - v(xlane.thn)\n"
            "wrdata wave.txt v(vdrv) mid out\n.endc\n.end\n")


def read_wave(path):
    if not os.path.exists(path):
        spicelib.fail("no waveform file %s" % path)
    a = np.loadtxt(path, skiprows=1)
    if a.ndim != 2 or a.shape[1] != 4:
        spicelib.fail("%s is not the 1010 run's table" % path)
    return a[:, 0], a[:, 1], a[:, 2], a[:, 3]


def sample_phase(coef_out):
    """Delay of the drive that puts the predicted peak at kea_th's input on A's sampling edges (bench clk0_e falls)."""
    t = np.arange(2000) * (2 * UI / 2000)
    y = waveform(coef_out, t)
    t_peak = t[int(np.argmax(y))]
    t_sample = T_CLK0 - EARLY + UI / 2 + spicelib.CLOCK_EDGE / 2
    return (t_sample - t_peak) % (2 * UI)


# ---------------------------------------------------------------- THE CURVE
def stage2_curve(d, run_mv, levels=(0.1, 1.0)):
    """1010 runs at LEVELS of the drive whose fundamental at kea_th's input, scaled from the lowest level's run, is
    RUN_MV; returns the figures. The lowest level runs first at the drive the .ac predicts, and the others are set
    from its fundamental.

    ctle1 / ctle2 compression: each stage's own gain at the fundamental (stage 1 from the drive to its output, stage 2
    from stage 1's output to kea_th's input) at the highest level against the lowest. sat_mv: S of the tanh curve at
    kea_th's input, fitted over every level above the lowest."""
    levels = sorted(float(x) for x in levels)
    if len(levels) < 2 or levels[0] <= 0:
        spicelib.fail("the curve needs two or more positive drive levels, got %r" % (levels,))
    if not (np.isfinite(run_mv) and run_mv > 0):
        spicelib.fail("the run level must be positive, got %r" % (run_mv,))
    os.makedirs(d, exist_ok=True)
    spicelib.write_spiceinit(d)
    t_cpu = os.times()
    spicelib.run(ac_deck(), d, "harmonics")
    hpad, hmid, hout = read_harmonics(os.path.join(d, "harmonics.txt"))
    tx = tx_coefficients()
    delay = sample_phase(tx * hout)
    shift = np.exp(-2j * np.pi * F0 * np.asarray(HARMONICS) * delay)
    pad = tx * hpad * shift
    guess = 1e-3 * run_mv / abs(tx[0] * hout[0])   # TX scale at level 1, from the .ac

    def one(scale, name):
        sub = os.path.join(d, name)
        os.makedirs(sub, exist_ok=True)
        spicelib.write_spiceinit(sub)
        spicelib.run(tran_deck(pad, scale), sub, "tran")
        return read_wave(os.path.join(sub, "wave.txt"))

    t0, t1 = T_STOP - WINDOW, T_STOP
    scales = [guess * levels[0]]
    waves = [one(scales[0], "level%g" % levels[0])]
    t, _, _, vo = waves[0]
    drive = scales[0] * 1e-3 * run_mv / abs(fundamental(t, vo, t0, t1))
    for level in levels[1:]:
        scales.append(drive * level)
        waves.append(one(scales[-1], "level%g" % level))
    fd, fm, fo = [], [], []
    for scale, (t, vd, vm, vo) in zip(scales, waves):
        fd.append(fundamental(t, vd, t0, t1))
        fm.append(fundamental(t, vm, t0, t1))
        fo.append(fundamental(t, vo, t0, t1))
        # settled: the window's first period against its second
        half = t0 + WINDOW / 2
        a, b = fundamental(t, vo, t0, half), fundamental(t, vo, half, t1)
        if abs(a - b) > 2e-3 * abs(b):
            spicelib.fail("the 1010 at drive %.4g has not settled: its fundamental at kea_th's input moves %.2g %% "
                          "over the window" % (scale, 100 * abs(a - b) / abs(b)))
    t, _, _, vo_low = waves[0]
    _, x_low = uniform(t, vo_low, t0, t1)
    x_low = x_low - np.mean(x_low)
    r = {"drive_tx": drive, "guess_tx": guess, "levels": levels}
    lo, hi = 0, len(levels) - 1
    r["ctle1_compression_db"] = compression_db(abs(fd[lo]), fm[lo], abs(fd[hi]), fm[hi])
    r["ctle2_compression_db"] = compression_db(abs(fm[lo]), fo[lo], abs(fm[hi]), fo[hi])
    r["frontend_compression_db"] = compression_db(abs(fd[lo]), fo[lo], abs(fd[hi]), fo[hi])
    r["linear_peak_mv"] = 1e3 * float(np.max(np.abs(x_low))) * scales[hi] / scales[lo]
    r["out_fund_mv"] = 1e3 * abs(fo[hi])
    r["mid_fund_mv"] = 1e3 * abs(fm[hi])
    r["sat_mv"] = 1e3 * saturation([x_low * sc / scales[lo] for sc in scales[1:]], fo[1:], int(round(WINDOW * F0)))
    t_end = os.times()
    r["cpu_s"] = (t_end.children_user + t_end.children_system) - (t_cpu.children_user + t_cpu.children_system)
    return r
