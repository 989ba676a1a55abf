"""The `frontend` bench: kea_term, kea_bias, kea_ctle (stage 1) and kea_ctle2 (stage 2), at one corner.

1. .op/.ac of the leaves as kea_frontend wires them, with the T/H load on stage 2: the
   termination's tap ratio, each stage's DC gain and peaking (gain at 500 MHz minus DC, stage 1
   from the taps), the cascade from the pads at DC, 500 MHz and 1 GHz, supply
   current a stage and a tail, common modes, the differential termination and S11 at 1 GHz
   with 200 fF of pad and ESD per line.
   A power-up transient (VDD from 0) shows that kea_bias starts by itself.
1c. The run level: .op through TX, channel and front end with the TX holding a 1, then a 0;
   half the difference at kea_th's input is the settled level of a long run of equal bits. An
   .ac of the same chain gives channel and front end together at 500 MHz and 1 GHz against DC.
1d. Compression on the real load (benches/compression.py): a 1010 at 500 MHz into kea_lane, both interleaves of
   extracted kea_th and kea_cmp clocked by its buffers, at the drive that puts kea_th's input at the run level and
   at a tenth of it; each stage's gain at the fundamental, high drive against low.
2. .noise of the cascade behind the TX's 50 ohm a side: output noise at the ADC input.
3. A transient: TX (tests/cases/gen_tx.py) -> pad -> channel (benches/channel.inc) -> pad ->
   kea_frontend -> T/H load; the eye at the frontend output over the PRBS7 window
   (benches/eye.py) and the front end's energy a bit.

T/H load assumed: 300 fF a side (one interleave tracking: 250 fF sampling cap behind a
~150 ohm CMOS switch, plus wire; the other interleave's switch is open), as a capacitor.
"""
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one thread a bench
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import eye  # noqa: E402
import compression  # noqa: E402

ROOT = spicelib.ROOT
UI = 1e-9
C_TH = "300f"      # T/H load a side (see the module doc)
C_PAD = "200f"     # pad and ESD a line, each end of the channel
VCM = 0.8          # TX common mode
SWING = 0.4        # TX open-circuit deviation from VCM a side
TX_BITS = 175      # preamble 24, start of frame 8, PRBS7 127, idle 16
TAIL = 20e-9       # simulated past the last TX bit: covers the channel's ~11 ns delay


def ac_deck():
    """Leaves wired as kea_frontend, each on its own supply source so that a stage's
    current is read at its source; pads driven by ideal sources at 0.80 V CM."""
    return """frontend ac
%s
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddb vddb 0 {vdd}
Vddt vddt 0 {vdd}
* cascade: pads driven by ideal sources, 0.80 V common mode
Vpp padp 0 dc %g ac 0.5
Vpn padn 0 dc %g ac -0.5
xterm padp padn tapp tapn vct vddt 0 kea_term
xbias vbn vddb 0 kea_bias
xc1 tapp tapn midp midn vbn vdd1 0 kea_ctle
xc2 midp midn outp outn vbn vdd2 0 kea_ctle2
Cthp outp 0 %s
Cthn outn 0 %s
* input impedance: a second front end, pads driven by a differential AC current,
* 200 fF of pad and ESD per line; its CM is set by kea_term's own divider
Vddz vddz 0 {vdd}
Iz zn zp dc 0 ac 1
Cpzp zp 0 %s
Cpzn zn 0 %s
xfz zp zn zop zon vddz 0 kea_frontend
Czp zop 0 %s
Czn zon 0 %s
.control
op
let vct_cas = v(vct)
let mid_cm = (v(midp)+v(midn))/2
let out_cm = (v(outp)+v(outn))/2
let i_ctle1 = -i(vdd1)
let i_ctle2 = -i(vdd2)
let i_bias = -i(vddb)
let i_term = -i(vddt)
let vct_div = v(xfz.vct)
print vct_cas mid_cm out_cm i_ctle1 i_ctle2 i_bias i_term vct_div
ac dec 40 1e6 4e9
let gt = db(v(tapp)-v(tapn))
let g1 = db(v(midp)-v(midn)) - db(v(tapp)-v(tapn))
let g2 = db(v(outp)-v(outn)) - db(v(midp)-v(midn))
let gc = db(v(outp)-v(outn))
let zd = mag(v(zp)-v(zn))
let gam = db(mag(((v(zp)-v(zn)) - 100)/((v(zp)-v(zn)) + 100)))
meas ac tap_dc find gt at=1e6
meas ac g1_dc find g1 at=1e6
meas ac g1_500 find g1 at=500e6
meas ac g2_dc find g2 at=1e6
meas ac g2_500 find g2 at=500e6
meas ac gc_dc find gc at=1e6
meas ac gc_500 find gc at=500e6
meas ac gc_1g find gc at=1e9
meas ac zd_lf find zd at=1e6
meas ac s11_1g find gam at=1e9
meas ac s11_max max gam from=1e6 to=1e9
wrdata ac_gain.txt g1 g2 gc gam
.endc
.end
""" % (spicelib.includes(["kea_frontend"]), VCM, VCM, C_TH, C_TH, C_PAD, C_PAD, C_TH, C_TH)


def noise_deck():
    """Output noise of the cascade at the ADC input: TX 50 ohm a side (its sources
    quiet), pads, kea_frontend, T/H load. No KLU (it breaks .noise)."""
    return """frontend noise
%s
Vdd vdd 0 {vdd}
Vsig sp sn dc 0 ac 1
Vcm sn 0 dc %g
Rtxp sp padp 50
Rtxn sn padn 50
Cpp padp 0 %s
Cpn padn 0 %s
xfe padp padn outp outn vdd 0 kea_frontend
Cthp outp 0 %s
Cthn outn 0 %s
.control
noise v(outp,outn) Vsig dec 20 1e6 20e9
setplot noise2
print onoise_total
print inoise_total
.endc
.end
""" % (spicelib.includes(["kea_frontend"]), VCM, C_PAD, C_PAD, C_TH, C_TH)


def link_lines():
    """Pads, channel, pads, kea_frontend and the T/H load, behind a TX on padp_tx/padn_tx."""
    return ("""Cptp padp_tx 0 %s
Cptn padn_tx 0 %s
xch padp_tx padn_tx padp padn kea_channel
Cprp padp 0 %s
Cprn padn 0 %s
xfe padp padn outp outn vdd 0 kea_frontend
Cthp outp 0 %s
Cthn outn 0 %s
""" % (C_PAD, C_PAD, C_PAD, C_PAD, C_TH, C_TH))


def run_deck(channel_inc):
    """TX holding a long 1, then a long 0 (its sources at VCM +- 0.4 V open circuit, 50 ohm a
    side), pad, channel, pad, kea_frontend, T/H load: the settled differential at kea_th's input."""
    return """frontend run level
%s.include %s
Vdd vdd 0 {vdd}
Vtp sp 0 dc %g ac 0.5
Vtn sn 0 dc %g ac -0.5
Rtp sp padp_tx 50
Rtn sn padn_tx 50
%s.control
op
let run_one = v(outp) - v(outn)
let pad_one = v(padp) - v(padn)
print run_one pad_one
ac dec 40 1e6 2e9
let gl = db(v(outp)-v(outn))
meas ac gl_dc find gl at=1e6
meas ac gl_500 find gl at=500e6
meas ac gl_1g find gl at=1e9
alter vtp dc=%g
alter vtn dc=%g
op
let run_zero = v(outp) - v(outn)
let pad_zero = v(padp) - v(padn)
print run_zero pad_zero
.endc
.end
""" % (spicelib.includes(["kea_frontend"]), channel_inc, VCM + SWING, VCM - SWING,
       link_lines(), VCM - SWING, VCM + SWING)


def tran_deck(tx_deck, channel_inc, tstop):
    """TX (gen_tx's sources, 50 ohm a side inside), pad, channel, pad, kea_frontend, T/H load."""
    return """frontend tran
%s
%s.include %s
Vdd vdd 0 {vdd}
%s.control
tran 2p %g 0 5p
wrdata tran_out.txt v(outp)-v(outn) i(vdd) v(padp)-v(padn) v(outp)+v(outn)
.endc
.end
""" % (spicelib.includes(["kea_frontend"]), tx_deck, channel_inc,
       link_lines(), tstop)


def startup_deck():
    """Power-up: VDD ramps from 0 in 1 us with the pads at 0.80 V; kea_bias must leave
    its zero-current state by itself (its start-up devices) and settle to the .op point."""
    return """frontend start-up
%s
Vdd vdd 0 pwl(0 0 1u {vdd})
Vpp padp 0 %g
Vpn padn 0 %g
xfe padp padn outp outn vdd 0 kea_frontend
Cthp outp 0 %s
Cthn outn 0 %s
.control
tran 5n 5u
meas tran i_up find i(vdd) at=4.9u
let up_ma = -1e3*i_up
print up_ma
.endc
.end
""" % (spicelib.includes(["kea_frontend"]), VCM, VCM, C_TH, C_TH)


def tx_pattern(d=None):
    """The lane's TX pattern (tests/cases/gen_tx.py), cut to TX_BITS bits; with a folder,
    its PWL source files are written there and "deck" holds the lines that drive
    padp_tx/padn_tx through 50 ohm a side."""
    sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
    import gen_tx
    if d is None:
        return gen_tx.tx(kind="lane", nbits=TX_BITS)
    return gen_tx.write_tx(d, kind="lane", nbits=TX_BITS)


def run_level(m, name):
    """Half the difference, in mV, between the settled levels NAME_one and NAME_zero (V) of a long 1 and a long 0."""
    one, zero = m.get(name + "_one"), m.get(name + "_zero")
    if one is None or zero is None:
        spicelib.fail("run deck printed no %s_one or %s_zero" % (name, name))
    if not one > 0 > zero:
        spicelib.fail("run deck: a long 1 gave %g V and a long 0 %g V at %s" % (one, zero, name))
    return 1e3 * (one - zero) / 2


def eye_and_energy(d, bits, t0, first, count, vdd):
    t, cols = spicelib.read_wrdata(os.path.join(d, "tran_out.txt"))
    vdiff, idd, vpad, vsum = cols
    e = eye.eye_opening(t, vdiff, bits, t0, UI, first, count)
    ta = t0 + e["delay_s"] + first * UI
    tb = ta + count * UI
    m = (t >= ta) & (t <= tb)
    if m.sum() < 10:
        spicelib.fail("the transient does not cover the PRBS window")
    p = -vdd * np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])
    ep = eye.eye_opening(t, vpad, bits, t0, UI, first, count)
    cm = 0.5 * vsum[m].mean()
    return e, ep, p, cm


def main():
    c = spicelib.corner()
    d = spicelib.workdir()

    # 1. operating point and small signal
    log = spicelib.run(ac_deck(), d, "ac")
    m = spicelib.measures(log)
    need = ["tap_dc", "vct_cas", "mid_cm", "out_cm", "i_ctle1", "i_ctle2", "i_bias", "i_term", "vct_div",
            "g1_dc", "g1_500", "g2_dc", "g2_500", "gc_dc", "gc_500", "gc_1g", "zd_lf", "s11_1g",
            "s11_max"]
    for k in need:
        if k not in m:
            spicelib.fail("ac deck printed no %s" % k)
    spicelib.figure("tap_db", m["tap_dc"])
    spicelib.figure("ctle1_dc_db", m["g1_dc"])
    spicelib.figure("ctle1_peak_db", m["g1_500"] - m["g1_dc"])
    spicelib.figure("ctle2_dc_db", m["g2_dc"])
    spicelib.figure("ctle2_peak_db", m["g2_500"] - m["g2_dc"])
    spicelib.figure("cascade_dc_db", m["gc_dc"])
    spicelib.figure("cascade_500m_db", m["gc_500"])
    spicelib.figure("cascade_1g_db", m["gc_1g"])
    i1, i2 = m["i_ctle1"], m["i_ctle2"]
    spicelib.figure("ctle_ma", 1e3 * max(i1, i2))
    spicelib.figure("ctle1_ma", 1e3 * i1)
    spicelib.figure("ctle2_ma", 1e3 * i2)
    # a stage's supply current is its two tails' (gates draw none): tail = stage / 2
    spicelib.figure("tail_ma", 1e3 * i1 / 2)
    spicelib.figure("tail2_ma", 1e3 * i2 / 2)
    spicelib.figure("bias_ua", 1e6 * m["i_bias"])
    spicelib.figure("term_bias_ua", 1e6 * m["i_term"])
    # the budget's split at the operating point (VDD * I over 1 Gb/s)
    spicelib.figure("ctle_op_pj_bit", 1e12 * c["vdd"] * (i1 + i2) * UI)
    spicelib.figure("bias_op_pj_bit", 1e12 * c["vdd"] * (m["i_bias"] + m["i_term"]) * UI)
    spicelib.figure("term_ohm", m["zd_lf"])
    spicelib.figure("s11_1g_db", m["s11_1g"])
    spicelib.figure("s11_max_db", m["s11_max"])
    spicelib.figure("vct_v", m["vct_div"])
    spicelib.figure("mid_cm_v", m["mid_cm"])
    spicelib.figure("out_cm_v", m["out_cm"])

    # 1b. start-up from VDD = 0: the supply current after the ramp against the .op's
    log = spicelib.run(startup_deck(), d, "startup")
    u = spicelib.measures(log)
    if "up_ma" not in u:
        spicelib.fail("start-up deck printed no up_ma")
    i_op = 1e3 * (i1 + i2 + m["i_bias"] + m["i_term"])
    spicelib.figure("startup_ma", u["up_ma"])
    spicelib.figure("startup_vs_op_pct", 100.0 * (u["up_ma"] / i_op - 1.0))

    # 1c. run level at kea_th's input
    chan = os.path.join(ROOT, "benches", "channel.inc")
    if not os.path.exists(chan):
        spicelib.fail("benches/channel.inc is missing")
    log = spicelib.run(run_deck(chan), d, "run")
    r = spicelib.measures(log)
    run_mv = run_level(r, "run")
    spicelib.figure("run_level_mv", run_mv)
    spicelib.figure("run_pad_mv", run_level(r, "pad"))
    # channel and front end together, against their DC gain
    for k in ("gl_dc", "gl_500", "gl_1g"):
        if k not in r:
            spicelib.fail("run deck printed no %s" % k)
    spicelib.figure("link_500m_db", r["gl_500"] - r["gl_dc"])
    spicelib.figure("link_1g_db", r["gl_1g"] - r["gl_dc"])

    # 1d. compression on the ADC's load at the run level
    k = compression.stage2_curve(os.path.join(d, "compression"), run_mv)
    spicelib.figure("ctle1_compression_db", k["ctle1_compression_db"])
    spicelib.figure("ctle2_compression_db", k["ctle2_compression_db"])
    spicelib.figure("frontend_compression_db", k["frontend_compression_db"])
    spicelib.figure("compression_peak_mv", k["linear_peak_mv"])
    spicelib.figure("compression_out_mv", k["out_fund_mv"])
    spicelib.figure("compression_mid_mv", k["mid_fund_mv"])
    spicelib.figure("compression_drive_tx", k["drive_tx"])
    spicelib.figure("stage2_sat_mv", k["sat_mv"])
    spicelib.figure("cpu_compression_s", k["cpu_s"], "%.1f")

    # 2. noise at the ADC input
    log = spicelib.run(noise_deck(), d, "noise")
    n = spicelib.measures(log)
    if "onoise_total" not in n:
        spicelib.fail("noise deck printed no onoise_total")
    spicelib.figure("noise_mv_rms", 1e3 * n["onoise_total"])

    # 3. transient through the channel
    tx = tx_pattern(d)
    # the PRBS window ends at t0 + (first + count) UI at the TX; the channel and the front
    # end add ~12 ns; the rest of the pattern (idle 1010...) fills the time to tstop
    tstop = tx["t_end"] + TAIL
    spicelib.run(tran_deck(tx["deck"], chan, tstop), d, "tran")
    e, ep, p, cm = eye_and_energy(d, tx["bits"], tx["t0"], tx["first"], tx["count"], c["vdd"])
    spicelib.figure("eye_height_mv", e["height_mv"])
    spicelib.figure("eye_width_ui", e["width_ui"])
    spicelib.figure("eye_delay_ps", 1e12 * e["delay_s"])
    spicelib.figure("pad_eye_height_mv", ep["height_mv"])
    spicelib.figure("tran_out_cm_v", cm)
    spicelib.figure("energy_pj_bit", 1e12 * p / (1.0 / UI))


if __name__ == "__main__":
    main()
