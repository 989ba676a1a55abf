"""rxtrace.py: reads a kea_rx harness trace and the side file of gen_codes.py and
compares the recovered grid with the ideal link it was generated from.

For word w, slot j sits at S = 16 w + (s0 + j (2^28 + e)) / 2^28 samples; sample S
is taken at t = S * 0.5 / (1 + ppm 1e-6) + phase (UI).  Symbol k of the word is slot
par + 2k.  Its phase error is t - (crossing + 0.5) wrapped to [-0.5, 0.5) UI (the
mid slots sit on the crossings at lock); its bit is the one whose crossing (n + crossing) came last before t.
"""
import json
import math

ONE = float(1 << 28)


def load_trace(path):
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            p = line.split()
            rows.append({"w": int(p[0]), "s0": int(p[1]), "i": int(p[2]), "e": int(p[3]),
                         "par": int(p[4]), "n": int(p[5]), "mu0": int(p[6]),
                         "v": int(p[7]), "nsym": int(p[8]), "sym": p[9] if len(p) > 9 else ""})
    return rows


def analyse(trace_path, meta_path, words=None):
    """Per-word phase error (UI), symbol errors, and the symbol times, against the
    ideal link.  Words past the code file (words) are left out."""
    meta = json.load(open(meta_path))
    rows = load_trace(trace_path)
    ts = 0.5 / (1 + meta["ppm"] * 1e-6)
    ph = meta["phase_ui"]
    c = meta["crossing_ui"]
    bits = meta["bits"]
    out = []
    for r in rows:
        if words is not None and r["w"] >= words:
            break
        step = (ONE + r["e"]) / ONE
        errs = 0
        perr = []
        for k, ch in enumerate(r["sym"]):
            j = r["par"] + 2 * k
            s = 16 * r["w"] + r["s0"] / ONE + j * step
            t = s * ts + ph
            pe = (t - c - 0.5) - math.floor(t - c - 0.5 + 0.5)
            perr.append(pe)
            n = int(math.floor(t - c))     # the bit whose crossing came last
            if 0 <= n < len(bits) and bits[n] != ch:
                errs += 1
        if perr:
            # mean of the word's symbol phase errors on the circle
            sx = sum(math.cos(2 * math.pi * p) for p in perr)
            sy = sum(math.sin(2 * math.pi * p) for p in perr)
            pe = math.atan2(sy, sx) / (2 * math.pi)
        else:
            pe = float("nan")
        out.append({"w": r["w"], "perr": pe, "errs": errs, "nsym": len(r["sym"]),
                    "i": r["i"], "v": r["v"], "s0": r["s0"], "par": r["par"], "mu0": r["mu0"]})
    return out


def lock_word(res, tol=0.1):
    """First word from which the phase error stays within tol UI and no symbol
    errors follow; None if never."""
    last_bad = -1
    for r in res:
        if not (abs(r["perr"]) <= tol) or r["errs"]:
            last_bad = r["w"]
    if last_bad + 1 >= len(res):
        return None
    return last_bad + 1
