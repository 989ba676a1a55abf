"""Shared helpers for the project's command benches.

Every bench script runs ngspice in batch mode in its own folder ($SIGNOFF_DIR under
signoff, or a folder it is given), on the corner's model header ($SIGNOFF_HEADER) and the
leaf cells that signoff hands over ($SIGNOFF_NETLIST).  A simulation that fails makes the
script exit non-zero: a check that can't run is never a pass.
"""
import atexit
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def _cpu_seconds():
    t = os.times()
    print("bench_cpu_s = %.1f" % (t.user + t.system + t.children_user + t.children_system))


# every bench prints its CPU seconds, ngspice's included
atexit.register(_cpu_seconds)


def fail(msg):
    """Stop the bench with a non-zero exit and a readable reason."""
    print("bench failed: " + msg, file=sys.stderr)
    sys.exit(1)


def env(name):
    val = os.environ.get(name)
    if not val:
        fail("%s is not set: run this bench through signoff (make lane, make cal, ...)" % name)
    return val


def corner():
    """The corner's name, supply and temperature as signoff sets them."""
    return {
        "name": env("SIGNOFF_CORNER"),
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def workdir(sub=None):
    d = env("SIGNOFF_DIR")
    if sub:
        d = os.path.join(d, sub)
    os.makedirs(d, exist_ok=True)
    write_spiceinit(d)
    return d


def write_spiceinit(d):
    """One thread a run; the kit's compact models loaded from the kit itself."""
    osdi = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1"]
    for f in OSDI:
        p = os.path.join(osdi, f)
        if not os.path.exists(p):
            fail("kit model %s is missing" % p)
        lines.append("osdi %s" % p)
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def includes(parents=()):
    """Lines that bring in the models, the leaf cells and the named parent subcircuits."""
    out = [".include %s" % env("SIGNOFF_HEADER"), ".include %s" % env("SIGNOFF_NETLIST")]
    for p in parents:
        out.append(".include %s" % os.path.join(CIRCUITS, p + ".sp"))
    return "\n".join(out) + "\n"


ERRORS = re.compile(r"(^Error|error:|Simulation interrupted|no simulations run|"
                    r"Timestep too small|singular matrix|could not find a valid modelname|"
                    r"unknown subckt|Unable to find definition)", re.I | re.M)


def run(deck, d, name="deck", may_fail=()):
    """Write DECK to D/NAME.sp, run ngspice, return the log; exit non-zero on any error.

    may_fail lists measure names whose failure a search expects."""
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(deck)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, name + ".log"), "w") as fh:
        fh.write(log)
    if p.returncode != 0:
        fail("ngspice %s exited %d (see %s.log)" % (name, p.returncode, name))
    allowed = [x.lower() for x in may_fail]
    for line in log.splitlines():
        mm = (re.match(r"\s*Error: measure\s+(\w+)", line) or
              re.match(r"\s*meas\w*\s+\w+\s+(\w+)\s.*failed!", line, re.I))
        if mm:
            if mm.group(1).lower() not in allowed:
                fail("ngspice %s: measure %s failed (see %s.log)" % (name, mm.group(1), name))
            continue
        m = ERRORS.search(line)
        if m:
            fail("ngspice %s: '%s' (see %s.log)" % (name, line.strip(), name))
    return log


def measures(log):
    """name = value pairs printed by .meas / print / echo."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return out


def read_wrdata(path):
    """Columns of an ngspice wrdata file: time, v1, time, v2, ... -> (t, [v1, v2, ...])."""
    import numpy as np
    if not os.path.exists(path):
        fail("no waveform file %s" % path)
    a = np.loadtxt(path)
    if a.ndim == 1:
        a = a[None, :]
    return a[:, 0], [a[:, i] for i in range(1, a.shape[1], 2)]


def figure(name, value, fmt="%.6g"):
    """Print one figure the way signoff reads it."""
    print(("%s = " + fmt) % (name, value))
    sys.stdout.flush()


# ---- BENCH CLOCKS ----
# Each phase is a PWL with linear 30 ps (20-80 %) edges behind 100 ohm, the output resistance of a clock-tree driver
# that makes such edges on about 200 fF of distribution route; the last 100 um of that route (20 fF) sits at the
# buffer's pin. Random jitter is drawn for every edge from a fixed seed, a separate stream for each phase.
CLOCK_EDGE = 50e-12        # 0-100 % of the linear edge
CLOCK_R = 100.0
CLOCK_ROUTE = 20e-15
CLOCK_JITTER = 1e-12       # rms, every edge of every phase
CLOCK_SEED = 1


def clock_sources(phases, period, t_stop, jitter=0.0, seed=CLOCK_SEED, edge=CLOCK_EDGE, high="{vdd}"):
    """Deck lines for the bench phases and the 50 % times of their open-circuit source edges.

    phases holds (node, t_first, high_first): t_first is the 50 % point of the first edge, a fall when high_first.
    Each phase gets V<node> on node_src, R<node> to node and the route capacitance on node. Returns (text,
    {node: (rising times, falling times)})."""
    import numpy as np
    if not 0 <= jitter < period / 20:
        fail("clock jitter %g s is out of range for a %g s period" % (jitter, period))
    lines, edges = [], {}
    for i, (node, t_first, high_first) in enumerate(phases):
        if t_first - edge / 2 - 5 * jitter <= 0:
            fail("the first edge of %s starts before time zero" % node)
        n = int(np.floor((t_stop - t_first) / (period / 2))) + 2
        times = t_first + np.arange(n) * period / 2
        if jitter > 0:
            times = times + jitter * np.random.default_rng([seed, i]).standard_normal(n)
        level = [high, "0"] if high_first else ["0", high]
        points = ["0 %s" % level[0]]
        for k, t in enumerate(times):
            before, after = level[k % 2], level[(k + 1) % 2]
            points.append("%.6e %s %.6e %s" % (t - edge / 2, before, t + edge / 2, after))
        body = ""
        for k in range(0, len(points), 6):
            body += "\n+ " + " ".join(points[k:k + 6])
        lines.append("V%s %s_src 0 PWL(%s )" % (node, node, body))
        lines.append("R%s %s_src %s %g" % (node, node, node, CLOCK_R))
        lines.append("C%s_route %s 0 %g" % (node, node, CLOCK_ROUTE))
        first, second = times[0::2], times[1::2]
        edges[node] = (second, first) if high_first else (first, second)
    return "\n".join(lines) + "\n", edges



def strobe_clocks(nodes, t_rise, period, t_stop):
    """A bench phase for each comparator clock node, low at first, its first rising edge starting at t_rise, without
    jitter: the comparator decks run a few cycles and read every time against the node's own edge."""
    text, _ = clock_sources([(n, t_rise + CLOCK_EDGE / 2, False) for n in nodes], period, t_stop)
    return text


# ---- THRESHOLD SEARCHES ----
# kea_rx takes q on clk_adc, 500 ps plus kea_clkdly's delay after the strobe, so every search reads q and qb there.
# Closer than half the supply, they are still resolving: such a decision is retried and never read as a 0 or a 1.
RESOLVED = 0.5                 # of vdd between q and qb


def capture_clock():
    """kea_clkdly for a bench whose cells signoff hands over leave it out: the capture clock is read from
    circuits/ (it is not drawn), unless the netlist defines it."""
    with open(env("SIGNOFF_NETLIST")) as fh:
        if re.search(r"^\s*\.subckt\s+kea_clkdly\b", fh.read(), re.I | re.M):
            return ""
    return ".include %s\n" % os.path.join(CIRCUITS, "kea_clkdly.sp")


def decision(q, qb, vdd):
    """True (q = 1), False, or None while q and qb are less than RESOLVED * vdd apart."""
    if abs(q - qb) < RESOLVED * vdd:
        return None
    return q > qb


# kea_ladder's taps as fractions of vdd: the T/H's vcm tap, and the references' centre (refp3 = refn3), which sits
# where the comparators' common-mode kickback holds the held node at the decision
LADDER_VCM = 15.9375 / 27.3125
LADDER_CENTRE = 21.0625 / 27.3125


class Bisection:
    """Threshold search between lo and hi (q = 1 above it) down to a bracket of (hi - lo) / 2^steps.

    An unresolved decision narrows nothing. The point is retried a quarter of the bracket away from it, above and
    below in turn, where the comparator sees that much more input, and the search runs on until the bracket is as
    narrow as with every decision resolved. Once the bracket is within META widths, an unresolved point is taken as
    the threshold: the latch balanced there, and a slow cold latch stays unresolved over more than the final width."""

    META = 8

    def __init__(self, lo, hi, steps, retries=4):
        self.lo0, self.hi0 = float(lo), float(hi)
        self.lo, self.hi = float(lo), float(hi)
        self.width = (self.hi - self.lo) / 2 ** steps
        self.x = (self.lo + self.hi) / 2
        self.retries = 0
        self.limit = retries
        self.decisions = 0

    def done(self):
        return self.hi - self.lo <= self.width * (1 + 1e-9)

    def take(self, d):
        """Moves the search on by one decision at self.x; returns False once the retries are spent."""
        self.decisions += 1
        mid = (self.lo + self.hi) / 2
        if d is None:
            if self.hi - self.lo <= self.META * self.width * (1 + 1e-9):
                self.lo = self.hi = self.x
                return True
            self.retries += 1
            if self.retries > self.limit:
                return False
            self.x = mid + (1 if self.retries % 2 else -1) * (self.hi - self.lo) / 4
            return True
        if d:
            self.hi = self.x
        else:
            self.lo = self.x
        self.x = (self.lo + self.hi) / 2
        return True

    def threshold(self):
        return (self.lo + self.hi) / 2

    def at_end(self):
        """The bracket still touches an end of the first span: the threshold may lie beyond it."""
        return self.lo <= self.lo0 or self.hi >= self.hi0
