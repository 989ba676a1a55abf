#!/usr/bin/env python3
"""Fit the bench's board trace as a small coupled RLGC ladder and write benches/channel.inc.

Usage: python3 benches/fit_channel.py [--out benches/channel.inc] [--sections 16]

The trace (the target).  An edge-coupled stripline pair in FR-4, each line 75 um (3 mil)
wide in 17.5 um (0.5 oz) copper, 50 ohm odd mode (100 ohm differential), 61 ohm even mode
(coupling k = 0.1, equal for L and C as in a homogeneous stripline, so both modes fly at
the same speed).  Conductor: R_dc = rho/(w t) and a causal skin term, Z_int = R_dc *
sqrt(1 + j f / f_d), whose real part tends to R_s(f)/w (R_s = sqrt(pi f mu0 rho); the
factor 1 lumps edge crowding, the return planes and a little roughness).  Dielectric:
the Djordjevic-Sarkar wideband Debye model, eps' = 4.2 and tan(delta) = 0.02 at 1 GHz,
poles at 1 kHz and 1 THz.  The length is solved so that SDD21 at 500 MHz is -14.0 dB
between 100 ohm differential terminations, pads excluded (about 1.64 m, 11.2 ns: 14 dB at
500 MHz is a long backplane route in FR-4: by this model 0.3-0.5 m loses only 2.5-4 dB there).

The ladder (what the decks simulate).  Odd mode, N pi-sections, each a series impedance
  plain L + R_dc + K_R parallel R-L branches      (skin: the real part rises as sqrt(f))
and a shunt admittance
  plain C + K_D series R-C branches               (dielectric: G rises as f)
with the flight delay taken out: the plain L and C hold only TAU_LADDER of the delay
(Z0 = 50 ohm), and a lossless T line (rel=10) behind the ladder carries the rest.  The
branch time constants are fixed and log-spaced; the branch resistances, and the T line's
delay, are fitted by least squares to the trace's SDD21: magnitude from 5 MHz to 2.5 GHz
(0.1 dB weight), phase after the delay to 1.5 GHz (2 degree weight), and -14.0 dB at
500 MHz (0.01 dB weight), with a weak pull of each branch towards its start (a factor e
weighs as 0.1 dB).  Starting values are a non-negative least-squares fit of each network
to the trace's per-unit-length Z_int and eps.  The fit is checked against the trace's own
pulse response (inverse FFT of both, 5 MHz grid to 10 GHz); the figures go into the file.
The plain L and C of the ladder are far below the dispersive L and C of its branches at
low frequency (the Kramers-Kronig share of the full loss), so the ladder alone is not a
50 ohm line below a few hundred MHz; the fit is to the trace's S21, magnitude and phase,
which it matches (see the header of the file written).  The two lines are coupled by K
between their plain inductors and by line-to-line capacitance and dielectric branches,
split so that the odd mode sees the fitted ladder and the even mode the trace's 61 ohm.

The file written says in its first lines that it is generated and by which command, and
carries the fit's figures.  Nothing random is used.
"""
import argparse
import os
import sys

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

C0 = 299792458.0
MU0 = 4e-7 * np.pi
RHO = 1.72e-8            # copper, ohm m
W = 75e-6                # line width, m (3 mil)
T_CU = 17.5e-6           # copper thickness, m (0.5 oz)
ER_1G = 4.2              # FR-4 eps' at 1 GHz
TAND_1G = 0.02           # FR-4 loss tangent at 1 GHz
DS_F1, DS_F2 = 1e3, 1e12  # Djordjevic-Sarkar pole frequencies
Z_ODD = 50.0             # odd-mode impedance (differential 100 ohm)
K_CPL = 0.1              # coupling, inductive = capacitive (homogeneous stripline)
TARGET_DB = -14.0        # SDD21 at 500 MHz, pads excluded
F_TARGET = 500e6
TAU_LADDER = 0.55e-9     # delay held by the ladder's plain L and C
K_R = 4                  # skin branches, corners log-spaced 3 MHz .. 30 GHz
K_D = 4                  # dielectric branches, corners log-spaced 30 MHz .. 20 GHz
SKIN_BAND = (3e6, 3e10)
REG = 1.0                # weight of a branch's log-distance from its physical start (vs 0.1 dB)
DIEL_BAND = (3e7, 2e10)

V_1G = C0 / np.sqrt(ER_1G)
L_EXT = Z_ODD / V_1G                    # odd-mode external inductance, H/m
C_GEO = 1.0 / (Z_ODD * V_1G) / ER_1G    # odd-mode capacitance per unit eps, F/m
R_DC = RHO / (W * T_CU)                 # ohm/m
# Z_int = R_DC sqrt(1 + j f/F_D): high-frequency real part R_DC sqrt(f/(2 F_D)) = R_s(f)/W
F_D = (R_DC / (np.sqrt(np.pi * MU0 * RHO) / W)) ** 2 / 2


def ds_eps(f):
    """Djordjevic-Sarkar permittivity, eps' = ER_1G and tan(delta) = TAND_1G at 1 GHz."""
    w1, w2, wr = 2 * np.pi * DS_F1, 2 * np.pi * DS_F2, 2 * np.pi * 1e9
    k = 1.0 / np.log(w2 / w1)

    def lg(w):
        return np.log((w2 + 1j * w) / (w1 + 1j * w))
    de = -TAND_1G * ER_1G / (k * lg(wr).imag)
    einf = ER_1G - de * k * lg(wr).real
    return einf + de * k * lg(2 * np.pi * np.asarray(f, float))


def z_int(f):
    return R_DC * np.sqrt(1 + 1j * np.asarray(f, float) / F_D)


def s21_abcd(a, b, c, d, r=Z_ODD):
    return 2.0 / (a + b / r + c * r + d)


def trace_s21(f, length):
    """Odd-mode S21 of the trace between 50 ohm a side (= SDD21 between 100 ohm)."""
    f = np.asarray(f, float)
    z = z_int(f) + 1j * 2 * np.pi * f * L_EXT
    y = 1j * 2 * np.pi * f * C_GEO * ds_eps(f)
    g = np.sqrt(z * y) * length
    zc = np.sqrt(z / y)
    return s21_abcd(np.cosh(g), zc * np.sinh(g), np.sinh(g) / zc, np.cosh(g))


def db(x):
    return 20 * np.log10(np.abs(x))


def taus(band, k):
    return 1.0 / (2 * np.pi * np.logspace(np.log10(band[0]), np.log10(band[1]), k))


def start_skin():
    """NNLS of R_DC + sum R_k jw tau_k/(1 + jw tau_k) to Z_int, per metre."""
    tk = taus(SKIN_BAND, K_R)
    f = np.logspace(6, np.log10(5e9), 400)
    w = 2 * np.pi * f
    zt = z_int(f) - R_DC
    a = np.array([1j * w * t / (1 + 1j * w * t) for t in tk]).T
    wt = 1 / np.abs(z_int(f))
    m = np.vstack([a.real * wt[:, None], a.imag * wt[:, None]])
    x, _ = nnls(m, np.concatenate([zt.real * wt, zt.imag * wt]))
    return x, tk


def start_diel():
    """NNLS of eps_c + sum D_k/(1 + jw tau_k) to the Djordjevic-Sarkar eps."""
    tk = taus(DIEL_BAND, K_D)
    f = np.logspace(np.log10(3e7), np.log10(5e9), 400)
    w = 2 * np.pi * f
    et = ds_eps(f)
    a = np.array([np.ones_like(w) + 0j] + [1 / (1 + 1j * w * t) for t in tk]).T
    wt2 = TAND_1G * ER_1G / np.abs(et.imag)
    m = np.vstack([a.real, a.imag * wt2[:, None]])
    x, _ = nnls(m, np.concatenate([et.real, et.imag * wt2]))
    return x[0], x[1:], tk


class Ladder:
    """Odd-mode ladder: totals for the whole line, split into n pi-sections."""

    def __init__(self, n, r_dc, rk, tk_r, gk, tk_d, l_plain, c_plain):
        self.n = n
        self.r_dc = r_dc                 # ohm, total
        self.rk = np.asarray(rk)         # skin branch resistances, ohm, total
        self.tk_r = tk_r                 # their L/R, s
        self.gk = np.asarray(gk)         # dielectric branch conductances, S, total
        self.tk_d = tk_d                 # their R*C, s
        self.l_plain = l_plain           # H, total
        self.c_plain = c_plain           # F, total

    def zy(self, f):
        s = 1j * 2 * np.pi * np.asarray(f, float)
        z = s * self.l_plain + self.r_dc + sum(r * s * t / (1 + s * t) for r, t in zip(self.rk, self.tk_r))
        y = s * self.c_plain + sum(g * s * t / (1 + s * t) for g, t in zip(self.gk, self.tk_d))
        return z / self.n, y / self.n

    def abcd(self, f):
        z, y = self.zy(f)
        one = np.ones_like(z)
        # one pi-section: Y/2, Z, Y/2
        a = one + z * y / 2
        b = z
        c = y + z * y * y / 4
        d = a
        m = (one, 0 * z, 0 * z, one)
        for _ in range(self.n):
            m = (m[0] * a + m[1] * c, m[0] * b + m[1] * d, m[2] * a + m[3] * c, m[2] * b + m[3] * d)
        return m

    def s21(self, f, td):
        return s21_abcd(*self.abcd(f)) * np.exp(-1j * 2 * np.pi * np.asarray(f, float) * td)


def fit(n):
    length = brentq(lambda x: db(trace_s21([F_TARGET], x))[0] - TARGET_DB, 0.1, 5.0)
    tau_total = length / V_1G
    rk0, tk_r = start_skin()
    ec, dk0, tk_d = start_diel()
    # starting branch values for the whole length: R_k = rk0 * length; a Debye term D_k/(1+jw tau)
    # of eps is the admittance jw C_GEO D_k/(1 + jw tau): a series R-C with C = C_GEO D_k and
    # R = tau/C, i.e. conductance G_k = C_GEO D_k / tau at high frequency
    r_start = np.maximum(rk0 * length, 1e-3)
    g_start = np.maximum(C_GEO * dk0 * length / tk_d, 1e-9)
    frac = TAU_LADDER / tau_total
    l_plain = L_EXT * length * frac
    c_plain = l_plain / Z_ODD ** 2
    fg = np.logspace(np.log10(5e6), np.log10(2.5e9), 120)
    st = trace_s21(fg, length)
    mph = fg <= 1.5e9

    def make(q):
        return Ladder(n, R_DC * length, r_start * np.exp(q[:K_R]), tk_r,
                      g_start * np.exp(q[K_R:K_R + K_D]), tk_d, l_plain, c_plain)

    def resid(q):
        lad = make(q)
        h = lad.s21(fg, q[-1] * 1e-9)
        ph = np.degrees(np.angle(h / st))
        h5 = lad.s21([F_TARGET], 0)
        return np.concatenate([(db(h) - db(st)) / 0.1, ph[mph] / 2.0, [(db(h5)[0] - TARGET_DB) / 0.01],
                               q[:-1] / REG])

    q0 = np.concatenate([np.zeros(K_R + K_D), [(tau_total - TAU_LADDER) * 1e9]])
    r = least_squares(resid, q0)
    lad = make(r.x)
    td = r.x[-1] * 1e-9
    h = lad.s21(fg, td)
    info = {
        "length_m": length,
        "trace_delay_ns": tau_total * 1e9,
        "td_ns": td * 1e9,
        "db_err_max": float(np.abs(db(h) - db(st)).max()),
        "ph_err_max": float(np.abs(np.degrees(np.angle(h / st)))[mph].max()),
        "ladder_500m_db": float(db(lad.s21([F_TARGET], 0))[0]),
        "trace_db": {fx: float(db(trace_s21([fx], length))[0]) for fx in (1e6, 1e8, 2.5e8, 5e8, 1e9, 2e9)},
        "ladder_db": {fx: float(db(lad.s21([fx], 0))[0]) for fx in (1e6, 1e8, 2.5e8, 5e8, 1e9, 2e9)},
    }
    info["pulse_err_pct"], info["pulse_peak_mv"] = pulse_compare(lad, td, length)
    return lad, td, info


def pulse_compare(lad, td, length):
    """Max difference of the ladder's and the trace's pulse responses (one 1 ns bit, 400 mV
    at a matched load), in % of the trace's peak, by inverse FFT on a 5 MHz grid to 10 GHz."""
    df = 5e6
    f = np.arange(1, 2001) * df
    x = 1e-9 * np.sinc(f * 1e-9) * np.sinc(f * 100e-12)

    def pulse(h, h0):
        spec = np.concatenate([[h0 * 1e-9], h * x])
        n = 2 * len(spec)
        return np.fft.irfft(spec, n) * n * df * 0.5 * 0.8

    h0l = s21_abcd(*lad.abcd([1.0]))[0].real
    h0t = trace_s21([1.0], length)[0].real
    pl = pulse(lad.s21(f, td), h0l)
    pt = pulse(trace_s21(f, length), h0t)
    return 100 * np.abs(pl - pt).max() / pt.max(), 1e3 * pt.max()


def write_inc(path, lad, td, info, command):
    n = lad.n
    k = K_CPL
    # odd mode: L_odd = L(1-k), C_odd = Cg + 2 Cm with Cm = k C_self, Cg = (1-k) C_self
    l_sec = lad.l_plain / n / (1 - k)
    c_self = lad.c_plain / n / (1 + k)
    cg, cm = (1 - k) * c_self, k * c_self
    fg, fm = (1 - k) / (1 + k), k / (1 + k)   # shares of the odd-mode dielectric admittance
    lines = []
    p = lines.append
    p("* Generated file, do not edit: written by benches/fit_channel.py")
    p("* command: %s" % command)
    p("* kea_channel: the bench's board trace, an edge-coupled FR-4 stripline pair, as a coupled")
    p("* RLGC ladder of %d pi-sections (skin: parallel R-L branches; dielectric: series R-C" % n)
    p("* branches) and, behind it, a lossless T line a side (rel=10) for the flight delay.")
    p("* No pads inside: the decks add 200 fF pad+ESD per line at each end.")
    p("* Trace: w %.0f um, t %.1f um copper, FR-4 eps' %.1f, tan(delta) %.3f at 1 GHz (Djordjevic-Sarkar)," %
      (W * 1e6, T_CU * 1e6, ER_1G, TAND_1G))
    p("*   odd mode %.0f ohm, even mode %.1f ohm (k = %.2f), length %.3f m, delay %.2f ns." %
      (Z_ODD, Z_ODD * (1 + k) / (1 - k), k, info["length_m"], info["trace_delay_ns"]))
    p("* Fit (odd mode, 50 ohm a side = SDD21 between 100 ohm, pads excluded):")
    p("*   SDD21 at 500 MHz %.3f dB (target %.1f); max |dB error| %.3f dB from 5 MHz to 2.5 GHz;" %
      (info["ladder_500m_db"], TARGET_DB, info["db_err_max"]))
    p("*   max phase error %.2f deg to 1.5 GHz after the delay; pulse response (1 ns bit, 400 mV at a" %
      info["ph_err_max"])
    p("*   matched load) within %.2f %% of the trace's peak (%.1f mV)." %
      (info["pulse_err_pct"], info["pulse_peak_mv"]))
    p("*   trace / ladder SDD21, dB: " + ", ".join("%g MHz %.2f / %.2f" % (fx / 1e6, info["trace_db"][fx],
                                                                        info["ladder_db"][fx])
                                                 for fx in sorted(info["trace_db"])))
    p("* Delay: ladder's plain L and C %.3f ns, T line TD %.4f ns; the bench prints the group delay." %
      (TAU_LADDER * 1e9, td * 1e9))
    p("*")
    p("* One section's series impedance, both lines; plain L coupled by K (k = %.2f)." % k)
    p(".subckt kea_ch_ser ap an bp bn")
    for s, a, b in (("p", "ap", "bp"), ("n", "an", "bn")):
        p("L%s %s %s_1 %.6g $ plain L: %.3f ns of the delay, odd mode %.0f ohm" %
          (s, a, s, l_sec, TAU_LADDER * 1e9, Z_ODD))
        p("R%s0 %s_1 %s_2 %.6g $ DC resistance of 1/%d of the trace" % (s, s, s, lad.r_dc / n, n))
        for i, (r, t) in enumerate(zip(lad.rk, lad.tk_r)):
            nxt = b if i == len(lad.rk) - 1 else "%s_%d" % (s, i + 3)
            p("R%s%d %s_%d %s %.6g $ skin branch, corner %.3g MHz" %
              (s, i + 1, s, i + 2, nxt, r / n, 1e-6 / (2 * np.pi * t)))
            p("L%s%d %s_%d %s %.6g" % (s, i + 1, s, i + 2, nxt, r / n * t))
    p("Kpn Lp Ln %.4g $ inductive coupling = capacitive coupling: both modes fly alike" % k)
    p(".ends kea_ch_ser")
    for name, sc in (("kea_ch_sh", 1.0), ("kea_ch_shh", 0.5)):
        p("* %s shunt admittance of one section, both lines: to ground and line to line." %
          ("Full" if sc == 1.0 else "Half (the ladder's two ends):"))
        p(".subckt %s p n" % name)
        p("Cgp p 0 %.6g $ to the planes" % (cg * sc))
        p("Cgn n 0 %.6g" % (cg * sc))
        p("Cm p n %.6g $ line to line" % (cm * sc))
        for i, (g, t) in enumerate(zip(lad.gk, lad.tk_d)):
            gs = g / n * sc
            p("Rdgp%d p dgp%d %.6g $ dielectric branch, corner %.3g MHz" %
              (i + 1, i + 1, 1 / (gs * fg), 1e-6 / (2 * np.pi * t)))
            p("Cdgp%d dgp%d 0 %.6g" % (i + 1, i + 1, gs * fg * t))
            p("Rdgn%d n dgn%d %.6g" % (i + 1, i + 1, 1 / (gs * fg)))
            p("Cdgn%d dgn%d 0 %.6g" % (i + 1, i + 1, gs * fg * t))
            p("Rdm%d p dm%d %.6g" % (i + 1, i + 1, 1 / (gs * fm)))
            p("Cdm%d dm%d n %.6g" % (i + 1, i + 1, gs * fm * t))
        p(".ends %s" % name)
    p("* The channel: ladder, then the flight delay; inp/inn at the TX end, outp/outn at the RX.")
    p(".subckt kea_channel inp inn outp outn")
    p("xsh0 inp inn kea_ch_shh")
    prev = ("inp", "inn")
    for i in range(1, n + 1):
        cur = ("m%dp" % i, "m%dn" % i)
        p("xser%d %s %s %s %s kea_ch_ser" % (i, prev[0], prev[1], cur[0], cur[1]))
        p("xsh%d %s %s %s" % (i, cur[0], cur[1], "kea_ch_shh" if i == n else "kea_ch_sh"))
        prev = cur
    p("Tdp %s 0 outp 0 Z0=%g TD=%.6gn rel=10 $ flight delay, odd-mode impedance" % (prev[0], Z_ODD, td * 1e9))
    p("Tdn %s 0 outn 0 Z0=%g TD=%.6gn rel=10" % (prev[1], Z_ODD, td * 1e9))
    p(".ends kea_channel")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv=None):
    here = os.path.dirname(os.path.abspath(__file__))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(here, "channel.inc"))
    ap.add_argument("--sections", type=int, default=16)
    a = ap.parse_args(argv)
    lad, td, info = fit(a.sections)
    command = "python3 benches/fit_channel.py" + ("" if argv is None and len(sys.argv) == 1
                                                   else " " + " ".join(sys.argv[1:] if argv is None else argv))
    write_inc(a.out, lad, td, info, command)
    print("length %.3f m, trace delay %.2f ns, T line %.3f ns" % (info["length_m"], info["trace_delay_ns"],
                                                                 info["td_ns"]))
    print("SDD21(500 MHz) %.3f dB; max dB error %.3f; max phase error %.2f deg; pulse error %.2f %%"
          % (info["ladder_500m_db"], info["db_err_max"], info["ph_err_max"], info["pulse_err_pct"]))
    for fx in sorted(info["trace_db"]):
        print("  %7.1f MHz trace %7.2f dB ladder %7.2f dB" % (fx / 1e6, info["trace_db"][fx], info["ladder_db"][fx]))
    print("wrote %s" % a.out)


if __name__ == "__main__":
    main()
