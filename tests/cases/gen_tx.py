#!/usr/bin/env python3
"""The bench's far-end transmitter: bit patterns and piecewise-linear sources for ngspice.

The TX (architecture, "The bench"): per side an ideal source, VCM +- 400 mV open circuit
behind 50 ohm, linear edges of 100 ps 0-100 % (60 ps 20-80 %), DC-coupled, VCM = 0.80 V,
bit period 1 ns.  A bit 1 drives p to VCM + 0.4 V and n to VCM - 0.4 V (open circuit), so a
matched 100 ohm load sees +-400 mV, 800 mVppd.  Bit k occupies [t0 + k*UI, t0 + (k+1)*UI):
each edge is centred on its bit boundary (50 % point at t0 + k*UI).  Before the first bit
the source sits at the level of a 0, so bit 0 (a 1) starts with an edge at t0; after the
last bit it holds the last level.  The pattern is deterministic: no randomness is used.

Patterns (tx_bits):
  "lane": 24 bits of 1010... (first bit 1), the start-of-frame word 8'hF0 sent MSB first
          (1,1,1,1,0,0,0,0), 127 bits of PRBS7, then idle 1010... to n bits (default 260).
  "long": the same preamble and start-of-frame, then PRBS7 repeated to n bits (training).
PRBS7 (the logic uses the same): s[6:0] = 7'b1111111; for each bit b = s[6] ^ s[5];
output b; s = {s[5:0], b}.

Source form: an ngspice voltage source with a PWL in an included file (one file a side),
chosen over the XSPICE filesource because a PWL source sets a breakpoint at every corner,
so the simulator lands on each edge exactly; ngspice 45 reads a few thousand points in
well under a second.  Each file holds one subcircuit, the ideal source and its 50 ohm:
    .subckt kea_tx_p out      (and kea_tx_n)
so a deck says `.include tx_p.inc`, `.include tx_n.inc`, `xtxp padp_tx kea_tx_p`,
`xtxn padn_tx kea_tx_n`.  A JSON file beside them holds the bit list and the timing.

Functions for other scripts:
  prbs7(n)                      the first n PRBS7 bits (list of 0/1)
  tx_bits(kind="lane", n=None)  the bit list of a pattern ("lane" default 260 bits; "long"
                                needs n)
  pwl_points(bits, t0, side)    [(t, v), ...] of one side's open-circuit source
  tx(kind="lane", nbits=None, t0=1e-9)
                                dict: bits, kind, t0, ui, edge, vcm, swing, rs, first (index
                                of the first PRBS7 bit, 32), count (PRBS7 bits checked, 127),
                                t_end (end of the last bit at the TX), pwl_p, pwl_n
  write_pwl(path, points, side, command)
                                write one side's subcircuit file
  write_tx(d, kind="lane", nbits=None, t0=1e-9, prefix="tx", nets=("padp_tx", "padn_tx"),
           command=None)
                                write PREFIX_p.inc, PREFIX_n.inc and PREFIX.json in folder d;
                                returns tx(...) plus files and "deck" (the include and
                                instance lines driving nets[0], nets[1] through 50 ohm)

Command line (writes the same three files):
  python3 tests/cases/gen_tx.py --out DIR [--prefix tx] [--bits N] [--t0 1e-9] [--long N]
The committed lane pattern in tests/cases was made by
  python3 tests/cases/gen_tx.py --out tests/cases --prefix tx_lane
The long training pattern is written at run time into the run folder, never committed.
"""
import argparse
import json
import os
import sys

UI = 1e-9          # bit period: 1 GBd
EDGE = 100e-12     # 0-100 % linear ramp; 20-80 % is 60 ps
VCM = 0.80         # common mode, V
SWING = 0.40       # open-circuit deviation from VCM a side, V
RS = 50.0          # source resistance a side, ohm
PRE = 24           # preamble bits 1010...
SOF = [1, 1, 1, 1, 0, 0, 0, 0]   # 8'hF0, MSB first
NPRBS = 127
LANE_BITS = 260


def prbs7(n):
    """First n bits of PRBS7: s = 7'b1111111; b = s[6] ^ s[5]; out b; s = {s[5:0], b}."""
    s = 0x7F
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7F
    return out


def alternating(n):
    return [1 - (i % 2) for i in range(n)]


def tx_bits(kind="lane", n=None):
    """Bit list of the lane pattern or the long training pattern."""
    head = alternating(PRE) + list(SOF)
    if kind == "lane":
        n = LANE_BITS if n is None else int(n)
        if n < len(head) + NPRBS:
            raise ValueError("the lane pattern needs at least %d bits" % (len(head) + NPRBS))
        bits = head + prbs7(NPRBS)
        return bits + alternating(n - len(bits))
    if kind == "long":
        if n is None:
            raise ValueError("the long pattern needs its number of bits")
        n = int(n)
        if n < len(head) + NPRBS:
            raise ValueError("the long pattern needs at least %d bits" % (len(head) + NPRBS))
        return head + prbs7(n - len(head))
    raise ValueError("unknown pattern kind %r (lane or long)" % kind)


def pwl_points(bits, t0=1e-9, side="p"):
    """Open-circuit source of one side as PWL corners [(t, v), ...]."""
    if t0 < EDGE / 2:
        raise ValueError("t0 must leave room for the first edge")
    sgn = 1.0 if side == "p" else -1.0

    def level(b):
        return VCM + sgn * SWING * (1.0 if b else -1.0)

    prev = 0                        # the line idles at a 0 before the first bit
    pts = [(0.0, level(prev))]
    for k, b in enumerate(bits):
        if b != prev:
            tb = t0 + k * UI
            pts.append((tb - EDGE / 2, level(prev)))
            pts.append((tb + EDGE / 2, level(b)))
            prev = b
    return pts


def tx(kind="lane", nbits=None, t0=1e-9):
    """The pattern, its timing and both sides' PWL corners (nothing written)."""
    bits = tx_bits(kind, nbits)
    return {
        "kind": kind,
        "bits": bits,
        "t0": t0,
        "ui": UI,
        "edge": EDGE,
        "vcm": VCM,
        "swing": SWING,
        "rs": RS,
        "first": PRE + len(SOF),
        "count": NPRBS,
        "t_end": t0 + len(bits) * UI,
        "pwl_p": pwl_points(bits, t0, "p"),
        "pwl_n": pwl_points(bits, t0, "n"),
    }


def _command():
    return " ".join(["python3"] + [os.path.relpath(sys.argv[0]) if sys.argv and sys.argv[0] else "?"]
                    + sys.argv[1:])


def write_pwl(path, points, side, command):
    """One side's subcircuit: the ideal PWL source and its 50 ohm, port `out`."""
    with open(path, "w") as fh:
        fh.write("* Generated file, do not edit: written by tests/cases/gen_tx.py (write_pwl),\n")
        fh.write("* command: %s\n" % command)
        fh.write("* Bench TX, side %s: ideal source VCM %+.1f mV open circuit for a 1, behind %g ohm;\n"
                 % (side, (1 if side == "p" else -1) * SWING * 1e3, RS))
        fh.write("* linear edges of %g ps 0-100 %% centred on the bit boundaries.\n" % (EDGE * 1e12))
        fh.write(".subckt kea_tx_%s out\n" % side)
        fh.write("Vsrc oc 0 PWL(\n")
        for t, v in points:
            fh.write("+ %.12g %.6g\n" % (t, v))
        fh.write("+ )\n")
        fh.write("Rs oc out %g\n" % RS)
        fh.write(".ends kea_tx_%s\n" % side)


def write_tx(d, kind="lane", nbits=None, t0=1e-9, prefix="tx", nets=("padp_tx", "padn_tx"),
             command=None):
    """Write PREFIX_p.inc, PREFIX_n.inc and PREFIX.json in d; return the description."""
    if command is None:
        command = "gen_tx.write_tx(kind=%r, nbits=%r, t0=%g) from %s" % (
            kind, nbits, t0, os.path.basename(sys.argv[0]) if sys.argv else "?")
    os.makedirs(d, exist_ok=True)
    desc = tx(kind, nbits, t0)
    files = {}
    for side in ("p", "n"):
        path = os.path.join(os.path.abspath(d), "%s_%s.inc" % (prefix, side))
        write_pwl(path, desc["pwl_%s" % side], side, command)
        files[side] = path
    meta = {
        "generated": "written by tests/cases/gen_tx.py; command: %s" % command,
        "kind": kind,
        "nbits": len(desc["bits"]),
        "bits": "".join(str(b) for b in desc["bits"]),
        "t0_s": t0,
        "ui_s": UI,
        "edge_0_100_s": EDGE,
        "vcm_v": VCM,
        "swing_oc_v": SWING,
        "rs_ohm": RS,
        "bit_k_interval": "[t0 + k*ui, t0 + (k+1)*ui), edge 50 % point at t0 + k*ui",
        "before_first_bit": "level of a 0",
        "fields": {"preamble": [0, PRE], "sof": [PRE, PRE + len(SOF)],
                   "prbs7": [desc["first"], desc["first"] + (desc["count"] if kind == "lane"
                                                             else len(desc["bits"]) - desc["first"])]},
        "first_prbs_bit": desc["first"],
        "prbs_count": desc["count"],
        "t_end_s": desc["t_end"],
        "files": {"p": os.path.basename(files["p"]), "n": os.path.basename(files["n"])},
    }
    jpath = os.path.join(d, prefix + ".json")
    with open(jpath, "w") as fh:
        json.dump(meta, fh, indent=1)
        fh.write("\n")
    desc["files"] = {"p": files["p"], "n": files["n"], "json": jpath}
    desc["deck"] = (".include %s\n.include %s\nxtxp %s kea_tx_p\nxtxn %s kea_tx_n\n"
                    % (files["p"], files["n"], nets[0], nets[1]))
    return desc


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the bench TX PWL sources and bit list.")
    ap.add_argument("--out", required=True, help="output folder")
    ap.add_argument("--prefix", default="tx", help="file prefix (PREFIX_p.inc, PREFIX_n.inc, PREFIX.json)")
    ap.add_argument("--bits", type=int, default=None, help="lane pattern length (default 260)")
    ap.add_argument("--long", type=int, default=None, metavar="N",
                    help="write the long training pattern of N bits instead")
    ap.add_argument("--t0", type=float, default=1e-9, help="start of the first bit, s (default 1e-9)")
    a = ap.parse_args(argv)
    kind, n = ("long", a.long) if a.long is not None else ("lane", a.bits)
    desc = write_tx(a.out, kind, n, a.t0, a.prefix, command=_command())
    print("wrote %s, %s, %s (%d bits)" % (desc["files"]["p"], desc["files"]["n"], desc["files"]["json"],
                                         len(desc["bits"])))


if __name__ == "__main__":
    main()
