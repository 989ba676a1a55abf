#!/usr/bin/env python3
"""The `channel` bench: the bench's board trace (benches/channel.inc, kea_channel) alone.

No kit device is in it, so it runs once (no corners) and includes no models.  Decks, all
in the run folder (spicelib.workdir()):
  ac.sp     SDD21 between 100 ohm differential (50 ohm a side), pads excluded and, as a
            second circuit, with 200 fF pad+ESD per line at each end: a 1 Hz point (the
            DC bin), a linear sweep of 4000 points 2.5 MHz .. 10 GHz (for the FFT) and
            50 points a decade 1 MHz .. 20 GHz (for the plot: ac_dec.txt).
  pulse.sp  one 1 ns bit, differential, 100 ps 0-100 % edges: each side +-400 mV open
            circuit behind 50 ohm (a +1 symbol of the TX: 400 mV at a matched load, so
            +-1 symbols give the 800 mVppd launch), into 50 ohm a side, pads excluded.
  lane.sp   250 bits of the lane TX pattern (tests/cases/gen_tx.py, written into the run
            folder) through 50 ohm a side, 200 fF pads, the channel, 200 fF pads, an ideal
            100 ohm termination (50 ohm a side to 0.80 V).
Figures:
  sdd21_500m_db        SDD21 at 500 MHz, pads excluded (architecture: -14.0 +- 0.3 dB)
  sdd21_500m_pads_db   the same with the pads
  sdd21_dc_db          SDD21 at 1 Hz, pads excluded (the trace's DC loss)
  delay_ns             group delay of SDD21 at 500 MHz, pads excluded
  pulse_fft_err_pct    max |transient pulse - inverse FFT of the .ac SDD21 times the
                       launched pulse's spectrum| over the 100 ns run, in % of the pulse peak
                       (architecture: <= 2 %)
  pulse_peak_mv        transient pulse peak (differential, at 50 ohm a side)
  pulse_delay_ns       time of that peak after the launched bit's centre
  cursor_pre_mv, cursor_main_mv, cursor_post1_mv, cursor_post2_mv
                       the transient pulse at the peak -1, 0, +1, +2 UI (+1 symbol)
  far_eye_height_mv, far_eye_width_ui, far_eye_phase_ui
                       the far-end eye of the lane pattern (no CTLE), folded at the TX UI
                       over the 127 PRBS7 bits by benches/eye.py, with the pulse's delay
                       (phase 0.5 UI is the pulse peak), and its best phase
Every figure comes from the simulations this run makes; a failed run exits non-zero.
"""
import os
import sys
import time

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")      # one thread: the machine is shared
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tests", "cases"))
import spicelib  # noqa: E402
import eye  # noqa: E402
import gen_tx  # noqa: E402

CHANNEL = os.path.join(HERE, "channel.inc")
C_PAD = "200f"           # pad + ESD per line at each end (specification)
UI = 1e-9
T_BIT = 1e-9             # the pulse's launched bit starts here
EDGE = gen_tx.EDGE       # 100 ps 0-100 %
SWING = gen_tx.SWING     # 0.4 V open circuit a side
DF = 2.5e6               # linear .ac step: a 400 ns FFT window
NLIN = 4000              # .ac points: 2.5 MHz .. 10 GHz
T_PULSE = 100e-9         # pulse transient length
TMAX = "10p"             # transient max step: the T line needs no option; the step sets the accuracy
#                          (pulse against FFT: 0.02 % at 5 ps, 0.04 % at 10 ps, 0.11 % at 20 ps, 0.5 % at 50 ps)
LANE_BITS = 250


def ac_deck():
    return """channel: SDD21 between 100 ohm, without and with the pads
.include %(ch)s
* pads excluded: +-0.5 V ac a side behind 50 ohm (1 V differential open circuit)
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50
xch inp inn outp outn kea_channel
Rlp outp 0 50
Rln outn 0 50
* with 200 fF pad+ESD per line at each end
Vpp spp 0 dc 0 ac 0.5
Vpn spn 0 dc 0 ac 0.5 180
Rspp spp pinp 50
Rspn spn pinn 50
Cp1 pinp 0 %(pad)s
Cp2 pinn 0 %(pad)s
xchp pinp pinn poutp poutn kea_channel
Cp3 poutp 0 %(pad)s
Cp4 poutn 0 %(pad)s
Rlpp poutp 0 50
Rlpn poutn 0 50
.control
set wr_singlescale
set wr_vecnames
ac lin 1 1 1
let hd = v(outp)-v(outn)
let hdp = v(poutp)-v(poutn)
wrdata ac_dc.txt hd hdp
ac lin %(nlin)d %(df)g %(fmax)g
let hd = v(outp)-v(outn)
let hdp = v(poutp)-v(poutn)
wrdata ac_lin.txt hd hdp
ac dec 50 1meg 20g
let hd = v(outp)-v(outn)
let hdp = v(poutp)-v(poutn)
wrdata ac_dec.txt hd hdp
.endc
.end
""" % {"ch": CHANNEL, "pad": C_PAD, "nlin": NLIN, "df": DF, "fmax": NLIN * DF}


def pulse_pwl(sign):
    a = sign * SWING
    return "PWL(0 0 %g 0 %g %g %g %g %g 0)" % (T_BIT - EDGE / 2, T_BIT + EDGE / 2, a,
                                             T_BIT + UI - EDGE / 2, a, T_BIT + UI + EDGE / 2)


def pulse_deck():
    return """channel: pulse response of one 1 ns bit, pads excluded
.include %s
Vp sp 0 %s
Vn sn 0 %s
Rsp sp inp 50
Rsn sn inn 50
xch inp inn outp outn kea_channel
Rlp outp 0 50
Rln outn 0 50
.control
set wr_singlescale
set wr_vecnames
tran 10p %g 0 %s
let vd = v(outp)-v(outn)
wrdata pulse.txt vd
.endc
.end
""" % (CHANNEL, pulse_pwl(1), pulse_pwl(-1), T_PULSE, TMAX)


def lane_deck(tx):
    return """channel: %d bits of the lane TX pattern, pads, ideal 100 ohm termination
.include %s
%sCtp padp_tx 0 %s
Ctn padn_tx 0 %s
xch padp_tx padn_tx padp padn kea_channel
Crp padp 0 %s
Crn padn 0 %s
Vct vct 0 %g
Rtp padp vct 50
Rtn padn vct 50
.control
set wr_singlescale
set wr_vecnames
tran 10p %g 0 %s
let vd = v(padp)-v(padn)
let vc = (v(padp)+v(padn))/2
wrdata lane.txt vd vc
.endc
.end
""" % (len(tx["bits"]), CHANNEL, tx["deck"], C_PAD, C_PAD, C_PAD, C_PAD, gen_tx.VCM, tx["t_end"], TMAX)


def read_columns(path, ncol):
    """wrdata with wr_singlescale and wr_vecnames: a header line, then the scale and vectors."""
    if not os.path.exists(path):
        spicelib.fail("no result %s" % path)
    a = np.loadtxt(path, skiprows=1)
    if a.ndim != 2 or a.shape[1] != ncol + 1 or len(a) < 10:
        spicelib.fail("%s is not %d vectors over a scale" % (path, ncol))
    return a[:, 0], [a[:, i + 1] for i in range(ncol)]


def read_complex(path):
    """wrdata of complex vectors: frequency, then re, im of each vector."""
    if not os.path.exists(path):
        spicelib.fail("no ac result %s" % path)
    a = np.loadtxt(path, skiprows=1)
    if a.ndim == 1:
        a = a[None, :]
    if a.shape[1] < 5:
        spicelib.fail("%s has %d columns, expected 5" % (path, a.shape[1]))
    return a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4]


def fft_pulse(f, h, h0, t):
    """Differential output for the launched pulse, from the .ac transfer h = Vout_d / Vs_d."""
    ff = np.concatenate([[0.0], f])
    hh = np.concatenate([[h0], h])
    x = (2 * SWING * UI * np.sinc(ff * UI) * np.sinc(ff * EDGE)
         * np.exp(-1j * 2 * np.pi * ff * (T_BIT + UI / 2)))
    npad = 16 * len(ff)          # zero-padded to 80 GHz: 6.25 ps time grid
    y = np.fft.irfft(hh * x, npad) * npad * DF
    tg = np.arange(npad) / (npad * DF)
    return np.interp(t, tg, y)


def main():
    d = spicelib.workdir()
    if not os.path.exists(CHANNEL):
        spicelib.fail("benches/channel.inc is missing: run python3 benches/fit_channel.py")

    # 1. small signal
    spicelib.run(ac_deck(), d, "ac")
    f0, h0, h0p = read_complex(os.path.join(d, "ac_dc.txt"))
    f, h, hp = read_complex(os.path.join(d, "ac_lin.txt"))
    if len(f) != NLIN or abs(f[0] - DF) > 1e-3 * DF or abs(f[1] - f[0] - DF) > 1e-3 * DF:
        spicelib.fail("ac_lin.txt is not the %d-point 2.5 MHz grid" % NLIN)
    i5 = int(np.argmin(np.abs(f - 500e6)))
    if abs(f[i5] - 500e6) > 1.0:
        spicelib.fail("500 MHz is not on the linear grid")
    sdd = 2 * h                  # SDD21 = 2 Vout_d / Vs_d between matched ports
    sddp = 2 * hp
    spicelib.figure("sdd21_500m_db", 20 * np.log10(abs(sdd[i5])))
    spicelib.figure("sdd21_500m_pads_db", 20 * np.log10(abs(sddp[i5])))
    spicelib.figure("sdd21_dc_db", 20 * np.log10(abs(2 * h0[0])))
    ph = np.unwrap(np.angle(sdd))
    gd = -np.gradient(ph, 2 * np.pi * f)
    spicelib.figure("delay_ns", gd[i5] * 1e9)

    # 2. pulse response against the inverse FFT of the .ac
    spicelib.run(pulse_deck(), d, "pulse")
    t, (vd,) = read_columns(os.path.join(d, "pulse.txt"), 1)
    if t[-1] < 0.99 * T_PULSE:
        spicelib.fail("the pulse transient stopped at %g s" % t[-1])
    vf = fft_pulse(f, h, h0[0].real, t)
    ipk = int(np.argmax(vd))
    peak = vd[ipk]
    if peak <= 0:
        spicelib.fail("no positive pulse at the far end")
    spicelib.figure("pulse_fft_err_pct", 100 * np.max(np.abs(vd - vf)) / peak)
    spicelib.figure("pulse_peak_mv", 1e3 * peak)
    tpk = t[ipk]
    spicelib.figure("pulse_delay_ns", (tpk - (T_BIT + UI / 2)) * 1e9)
    for name, k in (("pre", -1), ("main", 0), ("post1", 1), ("post2", 2)):
        spicelib.figure("cursor_%s_mv" % name, 1e3 * np.interp(tpk + k * UI, t, vd))
    with open(os.path.join(d, "pulse_fft.txt"), "w") as fh:
        fh.write("# time_s tran_v fft_v (written by benches/channel.py)\n")
        for a, b, c in zip(t, vd, vf):
            fh.write("%.6e %.6e %.6e\n" % (a, b, c))

    # 3. the lane pattern through TX, pads, channel, pads, 100 ohm
    tx = gen_tx.write_tx(d, kind="lane", nbits=LANE_BITS, prefix="tx")
    t_start = time.time()
    spicelib.run(lane_deck(tx), d, "lane")
    wall = time.time() - t_start
    print("lane.sp: %d bits through the channel, %.1f s wall (ngspice, one thread)"
          % (LANE_BITS, wall), file=sys.stderr)
    t, (vd, vc) = read_columns(os.path.join(d, "lane.txt"), 2)
    # the delay is the pulse's (bit centre to far-end peak), so a bit's centre folds at 0.5 UI
    e = eye.eye_opening(t, vd, tx["bits"], tx["t0"], UI, first=tx["first"], count=tx["count"],
                        delay=tpk - (T_BIT + UI / 2))
    spicelib.figure("far_eye_height_mv", e["height_mv"])
    spicelib.figure("far_eye_width_ui", e["width_ui"])
    spicelib.figure("far_eye_phase_ui", e["best_phase_ui"])


if __name__ == "__main__":
    main()
