#!/usr/bin/env python3
"""gen_codes.py: generates ideal ADC code files for the kea_rx harness (benches/rx).

The files it writes are generated test inputs: the TX pattern of the lane (24 bits
1010..., the start-of-frame word 11110000, PRBS7 for --prbs-bits bits, repeated
past 127, then idle 1010...) as NRZ of +-amp through a link, sampled at 2 samples a
UI by an ADC clock offset by --ppm (positive: the ADC clock is faster than the far
end) from a starting phase, and quantised by the 7 thresholds (i-3)*50 mV.

Links (--link):
  case  one pole, time constant --tau-ui
  lane  over-equalised like the lane's front end: a skin-effect channel of 14 dB at
        500 MHz, a CTLE with its zero at 50 MHz and poles at 0.7 and 3 GHz (18 dB of
        boost), and a 2.5 GHz track pole; +-amp is the level of long runs, and
        transitions overshoot to about 2.2 amp

Times are in UI of the far end.  Sample k is taken at
    t_k = k * 0.5 / (1 + ppm * 1e-6) + phase          (UI)
and code line i holds qa = sample 2i and qb = sample 2i+1.  Bit n of the pattern
occupies [n, n+1); bits before 0 continue the idle 1010... (bit -1 is 0).
A side file (--meta, default OUT.json) records the parameters and where the
ideal crossings sit, for the checks in tests/cases/run_cases.py.
"""
import argparse
import json
import math
import sys

import os

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_tx import SOF, prbs7  # noqa: E402  (the TX generator's pattern definitions)

PREAMBLE = [1, 0] * 12


def pattern(prbs_bits, idle_bits):
    idle = [1 - (k & 1) for k in range(idle_bits)]          # 1010...
    return PREAMBLE + SOF + prbs7(prbs_bits) + idle


def waveform(bits, amp, tau, t):
    """One-pole response to NRZ +-amp, exact at the times t (UI, sorted)."""
    a = np.where(np.asarray(bits) > 0, amp, -amp).astype(float)
    # voltage at each bit start, from a steady idle before the pattern
    nb = len(bits)
    v_start = np.zeros(nb + 1)
    v = 0.0
    for _ in range(64):                                      # settle on idle 1010...
        for x in (amp, -amp):
            v = x + (v - x) * math.exp(-1.0 / tau)
    v_start[0] = v
    dec = math.exp(-1.0 / tau)
    for n in range(nb):
        v_start[n + 1] = a[n] + (v_start[n] - a[n]) * dec
    out = np.empty(len(t))
    for k, tk in enumerate(t):
        n = int(math.floor(tk))
        if n < 0:
            # steady idle before the pattern: bit -1 is 0, -2 is 1, ...; a 1 bit starts
            # at v_start[0] (as bit 0 does), a 0 bit at -v_start[0]
            x = -amp if (n & 1) else amp
            v0 = -v_start[0] if (n & 1) else v_start[0]
            out[k] = x + (v0 - x) * math.exp(-(tk - n) / tau)
            continue
        if n >= nb:
            n = nb - 1
        out[k] = a[n] + (v_start[n] - a[n]) * math.exp(-(tk - n) / tau)
    return out


def lane_pulse(dt=1.0 / 128, periods=128):
    """Pulse response of the lane-like link to one UI of +1, on a grid of dt UI."""
    n = int(round(periods / dt))
    f = np.fft.rfftfreq(n, dt)                       # in 1/UI, i.e. GHz at 1 GBd
    jf = 1j * f
    h = np.exp(-3.22 * np.sqrt(jf))                  # 14 dB at 0.5 GHz
    h = h * (1 + jf / 0.05) / ((1 + jf / 0.7) * (1 + jf / 3.0) * (1 + jf / 2.5))
    h = h / abs(h[0])
    t = np.arange(n) * dt
    x = ((t >= 0) & (t < 1)).astype(float)
    return dt, np.fft.irfft(np.fft.rfft(x) * h, n)


def waveform_pulse(bits, amp, t, span=24):
    """Superposition of the lane pulse response at the times t (UI); idle 1010...
    before the pattern."""
    dt, p = lane_pulse()
    a = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    nb = len(a)
    n0 = np.floor(t).astype(int)
    out = np.zeros(len(t))
    for d in range(span):
        n = n0 - d
        idx = (t - n) / dt
        i0 = np.floor(idx).astype(int)
        fr = idx - i0
        pv = p[i0] * (1 - fr) + p[i0 + 1] * fr
        an = np.where(n >= 0, a[np.clip(n, 0, nb - 1)], np.where(n % 2 == 0, 1.0, -1.0))
        out += an * pv
    return amp * out


def lane_crossing():
    """Zero crossing of a transition after a long run, in UI after the bit boundary."""
    dt, p = lane_pulse()
    k = int(round(1 / dt))
    s = np.array([sum(p[i - k * m] for m in range(i // k + 1)) for i in range(3 * k)])
    i = int(np.argmax(s >= 0.5))
    return (i - 1 + (0.5 - s[i - 1]) / (s[i] - s[i - 1])) * dt


def therm(v):
    """7-bit thermometer, bit i = 1 when v > (i-3)*50 mV; string bit 6 first."""
    return "".join("1" if v > (i - 3) * 50.0 else "0" for i in range(6, -1, -1))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--meta")
    ap.add_argument("--ppm", type=float, default=0.0)
    ap.add_argument("--phase", type=float, default=0.0, help="UI, time of sample 0")
    ap.add_argument("--prbs-bits", type=int, default=127)
    ap.add_argument("--ui", type=int, default=250, help="UI of the far end to cover")
    ap.add_argument("--amp-mv", type=float, default=120.0)
    ap.add_argument("--link", choices=("case", "lane"), default="case")
    ap.add_argument("--tau-ui", type=float, default=0.25)
    ap.add_argument("--noise-mv", type=float, default=0.0, help="rms, Gaussian, seeded")
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args()

    nlines = 8 * int(math.ceil(args.ui * 2 * (1 + args.ppm * 1e-6) / 16.0))
    k = np.arange(2 * nlines)
    t = k * 0.5 / (1 + args.ppm * 1e-6) + args.phase
    nbits = int(math.ceil(t[-1])) + 2
    bits = pattern(args.prbs_bits, max(0, nbits - 32 - args.prbs_bits))
    if args.link == "lane":
        v = waveform_pulse(bits, args.amp_mv, t)
        crossing = lane_crossing()
    else:
        v = waveform(bits, args.amp_mv, args.tau_ui, t)
        crossing = args.tau_ui * math.log(2.0)
    if args.noise_mv > 0:
        v = v + np.random.default_rng(args.seed).normal(0.0, args.noise_mv, len(v))

    with open(args.out, "w") as f:
        f.write("# generated by tests/cases/gen_codes.py %s\n" % " ".join(sys.argv[1:]))
        for i in range(nlines):
            f.write("%s %s\n" % (therm(v[2 * i]), therm(v[2 * i + 1])))
    meta = {
        "generator": "tests/cases/gen_codes.py",
        "link": args.link,
        "ppm": args.ppm, "phase_ui": args.phase, "amp_mv": args.amp_mv,
        "tau_ui": args.tau_ui, "noise_mv": args.noise_mv, "seed": args.seed,
        "lines": nlines, "prbs_bits": args.prbs_bits,
        "prbs_first_ui": 32,
        # a transition at bit boundary n crosses zero at n + crossing (from a long run)
        "crossing_ui": crossing,
        "samples_per_ui": 2 * (1 + args.ppm * 1e-6),
        "bits": "".join(str(b) for b in bits[:nbits]),
    }
    with open(args.meta or args.out + ".json", "w") as f:
        json.dump(meta, f, indent=1)


if __name__ == "__main__":
    main()
