"""Bench `ladder`: the reference ladder kea_ladder, DC taps and comparator kickback.

DC (.op): every tap against its ideal share of the string. The reference of tap_err_max_mv is
the ladder's design fraction of the supply: in units U of kea_ladder's string (N_U = 27.3125 in all),
refp_i ideally sits at VDD x (REFP0_U + i x STEP_U) / N_U, refn_i at refp_(6-i)'s, and vcm at
VDD x VCM_U / N_U, so the figure shows what the resistor ends, the route and loading do to the taps,
not what VDD does (the full scale is meant to track VDD and rppd).
  vcm_v             vcm tap (the T/H's common mode)
  centre_v          refp3 tap (the references' centre)
  step_mv           mean differential threshold step at the held node,
                    mean over i of (refp_(i+1) - refn_(i+1)) - (refp_i - refn_i)
  thr_inl_mv        worst differential threshold (refp_i - refn_i) against (i-3) x step_mv
  tap_err_max_mv    worst of the 14 reference taps and vcm against its ideal share (above)
  full_scale_mvppd  8 x step_mv / G_SIZED: the full scale at the T/H input
  string_ma         current from vdd through the string

Transient kickback. Model: both interleaves share the ladder; interleave A's 7 comparators strobe at
t = n x 1 ns, B's at n x 1 ns + 500 ps. At each strobe every comparator of that interleave draws
charge from both of its reference inputs as 20 ps current pulses (2 ps edges) out of the taps:
KICK_FC x (1 + DIFF_FRAC) from the input on the side that decides, KICK_FC x (1 - DIFF_FRAC) from
the other (the refn input for a comparator deciding 1, the refp input for one deciding 0). The
comparator's precharge, when its clock falls 500 ps later, gives the same charge back (a gate draws
no DC current); that instant is the other interleave's strobe, and the model puts the return 20 ps
after that strobe's kick. KICK_FC = 5 fC is the brief's planning figure; a transient of kea_cmp
alone at tt (code 8, 40 mV input) drew about 2.5 fC from each reference input at the strobe, the
two inputs within 0.15 fC of each other (6 %), so DIFF_FRAC = 0.2 carries a margin of three.
  common      every comparator of both interleaves draws KICK_FC from each reference input (f = 0);
  mixed       A's input just above zero (comparators 0..3 decide 1, 4..6 decide 0: a mid sample at
              a zero crossing), B's above full scale (all decide 1: a symbol sample), f = DIFF_FRAC:
              A's kick and B's return then differ on every tap at every strobe, the worst case here;
  onesided    as mixed with f = 1 (all of a comparator's charge on one input): a bound far beyond
              the measured comparator, printed as kick_err_onesided_mv, not part of kick_err_mv.
  kick_err_mv       worst |(refp_i - refn_i) - its DC value| over i, sampled at every strobe instant
                    (just before that strobe's own kick: the error left by the earlier strobes),
                    after 10 ns of kicks, worst of common and mixed (each is printed too)
  tap_tau_ns        one 5 fC kick on the end tap refp0 alone: time for its error to fall to 1/e of
                    its peak
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

# kea_ladder's string in units U: vss to vcm, vcm to refp0, one tap step, and the whole string.
VCM_U = 15.9375
REFP0_U = 20.265625
STEP_U = 0.265625
N_U = 27.3125
# The reference difference a comparator needs for each volt at kea_th's input: the adc bench's gain at tt
# through the schematics of kea_th and kea_cmp revision 5, with the references at the held common mode.
G_SIZED = 0.470

KICK_FC = 5.0              # fC drawn from a reference input at a strobe (see the model above)
DIFF_FRAC = 0.2            # share of it that depends on the decision
PULSE_PS = 20.0
EDGE_PS = 2.0
RETURN = True              # the precharge gives the charge back (see the model above)
T_KICK0 = 2e-9             # first strobe (A)
T_STOP = 14e-9
MEAS_FROM = 12e-9          # strobes sampled from here on (10 ns of kicks before)
PORTS = ["refp%d" % i for i in range(7)] + ["refn%d" % i for i in range(7)]
LADDER = ("xlad refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6 "
          "vcm vdd 0 kea_ladder")


def dc_deck():
    return "\n".join([
        "* ladder bench: DC taps",
        spicelib.includes(),
        "Vdd vdd 0 {vdd}",
        LADDER,
        ".control",
        "op",
        "print %s v(vcm) v(vdd)" % " ".join("v(%s)" % p for p in PORTS),
        "print -i(Vdd)",
        ".endc",
        ".end",
    ]) + "\n"


def kick_sources(kicked):
    """Current pulses out of each kicked port: list of (port, interleave 0 = A / 1 = B, fC)."""
    pw = PULSE_PS - EDGE_PS
    out = []
    for n, (port, il, qfc) in enumerate(kicked):
        amp = qfc * 1e-15 / (PULSE_PS * 1e-12)      # pulse area = amp x (pw + edge) = the charge
        td = T_KICK0 + il * 0.5e-9
        out.append("Ik%d %s 0 PULSE(0 %g %g %gp %gp %gp 1n)" % (n, port, amp, td, EDGE_PS, EDGE_PS, pw))
        if RETURN:
            tr = td + 0.5e-9 + PULSE_PS * 1e-12
            out.append("Ir%d %s 0 PULSE(0 %g %g %gp %gp %gp 1n)" % (n, port, -amp, tr, EDGE_PS, EDGE_PS, pw))
    return out


def tran_deck(kicked, name, t_stop):
    nodes = " ".join("v(%s)" % p for p in PORTS)
    return "\n".join([
        "* ladder bench: kickback, pattern %s" % name,
        spicelib.includes(),
        "Vdd vdd 0 {vdd}",
        LADDER,
    ] + kick_sources(kicked) + [
        ".tran 1p %g 0 5p" % t_stop,
        ".control",
        "run",
        "wrdata ladder_%s.txt %s" % (name, nodes),
        ".endc",
        ".end",
    ]) + "\n"


def main():
    c = spicelib.corner()
    d = spicelib.workdir()

    log = spicelib.run(dc_deck(), d, "ladder_dc")
    m = {}
    for line in log.splitlines():      # "v(refp0) = 6.37e-01": names with brackets
        mm = re.match(r"\s*(-?[iv]\(\w+\))\s*=\s*([-+0-9.eE]+)\s*$", line)
        if mm:
            m[mm.group(1).lower()] = float(mm.group(2))
    try:
        v = {p: m["v(%s)" % p] for p in PORTS + ["vcm", "vdd"]}
        i_string = m["-i(vdd)"]
    except KeyError as e:
        spicelib.fail("DC operating point lacks %s" % e)
    vdd = v["vdd"]
    thr = np.array([v["refp%d" % i] - v["refn%d" % i] for i in range(7)])
    step = np.mean(np.diff(thr))
    inl = np.max(np.abs(thr - (np.arange(7) - 3) * step))
    err = []
    for i in range(7):
        err.append(v["refp%d" % i] - vdd * (REFP0_U + i * STEP_U) / N_U)
        err.append(v["refn%d" % i] - vdd * (REFP0_U + (6 - i) * STEP_U) / N_U)
    err.append(v["vcm"] - vdd * VCM_U / N_U)
    spicelib.figure("vcm_v", v["vcm"], "%.5f")
    spicelib.figure("centre_v", v["refp3"], "%.5f")
    spicelib.figure("step_mv", 1e3 * step, "%.4f")
    spicelib.figure("thr_inl_mv", 1e3 * inl, "%.4f")
    spicelib.figure("tap_err_max_mv", 1e3 * np.max(np.abs(err)), "%.4f")
    spicelib.figure("full_scale_mvppd", 8e3 * step / G_SIZED, "%.3f")
    spicelib.figure("g_sized", G_SIZED, "%.4f")
    spicelib.figure("string_ma", 1e3 * i_string, "%.4f")

    def charges(decisions, f):
        """Charge drawn from each reference input by one interleave's strobe, in fC."""
        q = {}
        for i, dec in enumerate(decisions):
            near, far = ("refn%d" % i, "refp%d" % i) if dec else ("refp%d" % i, "refn%d" % i)
            q[near] = KICK_FC * (1 + f)
            q[far] = KICK_FC * (1 - f)
        return q

    mid = [1, 1, 1, 1, 0, 0, 0]
    top = [1] * 7
    patterns = {          # charges of interleave A, of interleave B
        "common": (charges(mid, 0.0), charges(top, 0.0)),
        "mixed": (charges(mid, DIFF_FRAC), charges(top, DIFF_FRAC)),
        "onesided": (charges(mid, 1.0), charges(top, 1.0)),
    }
    worst = {}
    for name, kicked in patterns.items():
        kicked = [(port, il, q) for il in (0, 1) for port, q in sorted(kicked[il].items()) if q > 0]
        spicelib.run(tran_deck(kicked, name, T_STOP), d, "ladder_" + name)
        t, cols = spicelib.read_wrdata(os.path.join(d, "ladder_%s.txt" % name))
        w = dict(zip(PORTS, cols))
        strobes = np.arange(MEAS_FROM, T_STOP - 0.1e-9, 0.5e-9) - 1e-12   # just before each strobe
        if len(strobes) < 4:
            spicelib.fail("too few strobes in the measuring window")
        e = 0.0
        for i in range(7):
            diff = np.interp(strobes, t, w["refp%d" % i] - w["refn%d" % i])
            e = max(e, np.max(np.abs(diff - thr[i])))
        worst[name] = e
        spicelib.figure("kick_err_%s_mv" % name, 1e3 * e, "%.4f")
    spicelib.figure("kick_err_mv", 1e3 * max(worst["common"], worst["mixed"]), "%.4f")

    # one kick on the end tap: its decay time
    spicelib.run(tran_deck([("refp0", 0, KICK_FC)], "single", 6e-9), d, "ladder_single")
    t, cols = spicelib.read_wrdata(os.path.join(d, "ladder_single.txt"))
    dv = cols[0] - v["refp0"]
    after = t >= T_KICK0
    k_peak = np.argmax(np.abs(dv) * after)
    peak = abs(dv[k_peak])
    if peak <= 0:
        spicelib.fail("the single kick moved nothing")
    rest = np.where((t > t[k_peak]) & (np.abs(dv) <= peak / np.e))[0]
    if len(rest) == 0 or t[rest[0]] >= 1e-9 + 5e-9:
        spicelib.fail("the kicked tap did not recover to 1/e within the run")
    spicelib.figure("kick_peak_mv", 1e3 * peak, "%.4f")
    spicelib.figure("tap_tau_ns", 1e9 * (t[rest[0]] - t[k_peak]), "%.4f")


if __name__ == "__main__":
    main()
