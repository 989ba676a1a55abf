#!/usr/bin/env python3
import math
import os
import re
import subprocess

import spicelib

# ---- SEARCH ----
SPAN = 0.080                  # bisection from +-80 mV at the comparator's input
RESOLUTION = 0.1e-3
BISECT = math.ceil(math.log2(2 * SPAN / RESOLUTION))      # 11 decisions, 0.078 mV
SPAN_ALL = 0.240              # every code's offset, for the logic's cases: the end codes reach further
BISECT_ALL = math.ceil(math.log2(2 * SPAN_ALL / RESOLUTION))
FORCE = 0.200                 # input of a cycle that sets the previous decision
MID_CODE = 8
END_CODES = (0, 15)

# ---- BENCH ----
T = 1e-9                      # comparator clock, as in the ADC
T_STROBE = 0.2e-9 + spicelib.CLOCK_EDGE / 2  # 50 % of the first rising edge at the source
READ_AFTER = 0.55e-9          # the next input and trim are set this long after a strobe, after the clock's fall
RETRIES = 2                   # further decisions at a point whose q and qb were not apart at the capture edge
TMAX = 20e-12
CS = "w=14.14u l=14.14u"      # kea_th's sampling capacitor, 300 fF
C_WIRE = "10f"                # kea_th's output route and kea_adc's route along the bank
C_LOADS = "78f"               # six comparators' inputs, 13 fF each while they evaluate
R_BOTTOM = 90                 # kea_th's bottom-plate switch at ss, a side
CLOAD = "9f"                  # capture flop and route on q and qb
RUN_CYCLES = 1000             # length of the one transient; a sample stops it far earlier

ERRORS = spicelib.ERRORS
# what ngspice prints at each planned pause of the transient
PAUSE = re.compile(r"^\s*((tran )?simulation interrupted|doAnalyses: pause requested|\d+ : condition met: stop)", re.I)


class Fault(Exception):
    """The bench cannot give a figure: ngspice failed or printed something unexpected."""


# ---- THE LOGIC'S SEARCH (rtl/kea_cal.sv), ON ANY COMPARATOR ----
# A comparator here has decide(code, vin) -> True, False or None (q = 1, q = 0, or q and qb not yet
# apart where kea_rx captures q) and last, its latest resolved decision; the trim bench's is a transistor
# simulation, the tests' a formula.

def bisect(cmp, code, span=SPAN, steps=BISECT):
    """Threshold at CODE: the input where q turns to 1, to 2 span / 2^steps. An unresolved decision is
    retried a quarter of the bracket away (spicelib.Bisection)."""
    search = spicelib.Bisection(-span, span, steps)
    while not search.done():
        if not search.take(cmp.decide(code, search.x)):
            raise Fault("code %d: unresolved at the capture edge %d times" % (code, search.retries))
    if search.at_end():
        raise Fault("threshold at code %d outside +-%g mV" % (code, span * 1e3))
    return search.threshold()


def resolved(cmp, code, vin):
    """A decision of the logic's search. The logic's input is fixed, so an unresolved one is taken again at
    the same point, after another decision there."""
    for _ in range(RETRIES + 1):
        d = cmp.decide(code, vin)
        if d is not None:
            return d
    raise Fault("code %d, %g mV: unresolved at the capture edge %d times" % (code, vin * 1e3, RETRIES + 1))


def threshold(cmp, code):
    """bisect within +-SPAN, and within +-SPAN_ALL when the threshold lies beyond it: a comparator
    far out of trim range still gets its figure."""
    try:
        return bisect(cmp, code)
    except Fault:
        return bisect(cmp, code, SPAN_ALL, BISECT_ALL)


def step_decisions(cmp, code):
    """One decision at zero input after the comparator's own previous one, then a repeat after
    a forced opposite previous decision; differing answers are a memory fault."""
    before = cmp.last
    first = resolved(cmp, code, 0.0)
    if first == before:
        forced = not before
        if resolved(cmp, code, FORCE if forced else -FORCE) != forced:
            raise Fault("a forcing cycle of %g mV at code %d did not set q = %d" % (FORCE * 1e3, code, forced))
    repeat = resolved(cmp, code, 0.0)
    return first, repeat


def cal_search(cmp):
    """kea_cal's search from code 8: a 1 (threshold below zero) keeps the bit under test, then the
    next bit is set; a final end code gets a fifth block, and a comparator still biased the same
    way there fails. Returns the code, the fail flag, whether the fifth block ran and the steps
    as (code, first, repeat)."""
    code = MID_CODE
    steps = []
    for n in range(4):
        bit = 8 >> n
        first, repeat = step_decisions(cmp, code)
        steps.append((code, first, repeat))
        kept = code if first else code & ~bit
        code = kept | (bit >> 1)
    fifth = code in END_CODES
    fail = False
    if fifth:
        first, repeat = step_decisions(cmp, code)
        steps.append((code, first, repeat))
        fail = first == (code == 15)
    return code, fail, fifth, steps


def memory_faults(steps):
    return [(code, first, repeat) for code, first, repeat in steps if first != repeat]


def nearest_zero(offsets):
    """Code whose offset is nearest zero; the lower code on a tie."""
    best = None
    for code, off in enumerate(offsets):
        if best is None or abs(off) < abs(offsets[best]):
            best = code
    return best


# ---- NGSPICE SESSION ----
def trim_lines(code):
    return ["alter vtrim%d dc=%s" % (k, "{vdd}" if (code >> k) & 1 else "0") for k in range(4)]


def deck(vdd):
    # In the ADC the T/H samples the vcm tap in cal, and the seven comparators' common-mode kick lifts the held
    # node to the references' centre by the decision; one comparator here cannot, so the held node starts there.
    vcm = vdd * spicelib.LADDER_CENTRE
    s = ["* kea_cmp in the ADC: held node, ladder taps, trim under the search",
         spicelib.includes() + spicelib.capture_clock(),
         ".option noinit",
         "vdd vdd 0 {vdd}",
         spicelib.strobe_clocks(["clk"], T_STROBE - spicelib.CLOCK_EDGE / 2, T, RUN_CYCLES * T),
         "vcal cal 0 {vdd}",
         "* held node: kea_th in cal samples vcm on its bottom plates while the comparators precharge",
         "vcm vcm 0 %.6f" % vcm,
         "vinp srcp vcm 0",
         "vinn srcn vcm 0",
         "vhold hold 0 pulse({vdd} 0 %g 10p 10p %g %g)" % (T_STROBE - 50e-12 - 5e-12, T / 2 + 100e-12 - 10e-12, T),
         "sbp srcp thp hold 0 bottom",
         "sbn srcn thn hold 0 bottom",
         ".model bottom sw vt=0.6 vh=0 ron=%g roff=1e12" % R_BOTTOM,
         "xcsp thp vcm cap_cmim %s" % CS,
         "xcsn thn vcm cap_cmim %s" % CS,
         "cwp thp 0 %s" % C_WIRE,
         "cwn thn 0 %s" % C_WIRE,
         "clp thp 0 %s" % C_LOADS,
         "cln thn 0 %s" % C_LOADS,
         "* reference side: kea_ladder's refp3 tap, 6.25 U of string above it and 21.0625 U below, its 2 pF",
         "xrtop vdd vtap 0 rppd w=4u l=24.16u",
         "xrbot vtap 0 0 rppd w=4u l=82.07u",
         "xcm1 vtap 0 cap_cmim w=36.5u l=36.5u",
         "cwtap vtap 0 100f",
         "rrp rp vtap 2",
         "rrn rn vtap 2",
         "cwrp rp 0 60f",
         "cwrn rn 0 60f",
         "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 {vdd}",
         "xdut thp thn rp rn clk trim0 trim1 trim2 trim3 cal q qb vdd 0 kea_cmp",
         "cq q 0 %s" % CLOAD,
         "cqb qb 0 %s" % CLOAD,
         "* capture clock: kea_clkdly on its own copy of the strobe, as clk_adc follows c180d",
         spicelib.strobe_clocks(["clkc"], T_STROBE - spicelib.CLOCK_EDGE / 2, T, RUN_CYCLES * T),
         "xcap clkc clk_adc vdd 0 kea_clkdly",
         "cclk clk_adc 0 10f",
         ".save v(q) v(qb) v(clk_adc)",
         ".end"]
    return "\n".join(s) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_decision(lines, vdd):
    """q - qb at the end of a cycle from ngspice's 'dq = value' line."""
    for line in lines:
        if ERRORS.search(line):
            raise Fault("ngspice: " + line.strip())
    values = [m.group(1) for m in (re.match(r"\s*dq\s*=\s*(%s)\s*$" % NUMBER, l) for l in lines) if m]
    if len(values) != 1:
        raise Fault("no single 'dq = value' line in ngspice's answer: %r" % lines[-6:])
    dq = float(values[0])
    if abs(dq) > 1.5 * vdd:
        raise Fault("q - qb = %g V is not a logic level" % dq)
    return dq


class Session:
    """kea_cmp in one paused and resumed transient: every decision takes two clock cycles at the same
    trim and input, because clk_adc falls 500 ps plus kea_clkdly's delay after the strobe (at ss after the
    next strobe). q - qb is read where clk_adc falls, and the trim and the input are set after the
    second cycle's fall while the held node tracks."""

    def __init__(self, d, vdd, command=("ngspice", "-p")):
        self.vdd = vdd
        self.cycle = 0
        self.decisions = 0
        self.last = False
        self.undecided = 0
        self.code = MID_CODE
        self.vin = 0.0
        self.cal = True
        self.cal_set = True
        self.tag = 0
        self.log = open(os.path.join(d, "comparator.log"), "w")
        with open(os.path.join(d, "comparator.sp"), "w") as fh:
            fh.write(deck(vdd))
        try:
            self.proc = subprocess.Popen(list(command) + ["comparator.sp"], cwd=d, stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as e:
            raise Fault("ngspice did not start: %s" % e)
        self.send([])
        self.send(["tran %g %g 0 %g" % (TMAX, RUN_CYCLES * T, TMAX)], stop=self.read_time(0))

    def read_time(self, k):
        return T_STROBE + k * T + READ_AFTER

    def send(self, commands, stop=None, until=None):
        self.tag += 1
        mark = "@@done%d" % self.tag
        lines = list(commands)
        if stop is not None:
            lines = ["delete all", "stop when time > %g" % stop] + lines
        if until is not None:
            lines = ["delete all", "stop when %s" % until] + lines
        text = "\n".join(lines + ["echo " + mark]) + "\n"
        self.log.write(text)
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise Fault("ngspice stopped (see comparator.log)")
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.write("".join(x + "\n" for x in out))
                raise Fault("ngspice ended before '%s' (see comparator.log)" % mark)
            line = line.rstrip("\n")
            if line.strip() == mark:
                break
            out.append(line)
        self.log.write("".join(x + "\n" for x in out))
        for line in out:
            if ERRORS.search(line) and not PAUSE.match(line):
                raise Fault("ngspice: " + line.strip())
        return out

    def decide(self, code, vin):
        """Sets the trim and the input, runs two cycles and returns q of the first where clk_adc falls
        (None while q and qb are not yet apart there)."""
        cmds = []
        if self.cal != self.cal_set:
            cmds.append("alter vcal dc=%g" % (self.vdd if self.cal else 0.0))
            self.cal_set = self.cal
        if code != self.code:
            cmds += [l.replace("{vdd}", "%g" % self.vdd) for l in trim_lines(code)]
            self.code = code
        if vin != self.vin:
            cmds += ["alter vinp dc=%.7g" % (vin / 2), "alter vinn dc=%.7g" % (-vin / 2)]
            self.vin = vin
        self.cycle += 1
        self.decisions += 1
        self.send(cmds + ["resume"], stop=self.read_time(self.cycle))
        self.send(["resume"], until="v(clk_adc) < %g" % (0.5 * self.vdd))
        out = self.send(["let dq = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]", "print dq"])
        dq = parse_decision(out, self.vdd)
        self.cycle += 1
        self.send(["resume"], stop=self.read_time(self.cycle))
        d = spicelib.decision(dq, 0.0, self.vdd)
        if d is None:
            self.undecided += 1
        else:
            self.last = d
        return d

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
            self.proc.wait(timeout=20)
        except (OSError, subprocess.TimeoutExpired):
            self.proc.kill()
            self.proc.wait()
        self.log.close()


# ---- FIGURES ----
def report(raw, trimmed, code, fail, fifth, steps, session, offsets=None):
    spicelib.figure("offset_raw_mv", raw * 1e3)
    spicelib.figure("offset_trimmed_mv", abs(trimmed) * 1e3)
    spicelib.figure("offset_trimmed_signed_mv", trimmed * 1e3)
    spicelib.figure("trim_code", code, "%d")
    spicelib.figure("fifth_block", int(fifth), "%d")
    spicelib.figure("end_code_fail", int(fail), "%d")
    faults = memory_faults(steps)
    spicelib.figure("memory_faults", len(faults), "%d")
    spicelib.figure("decisions", session.decisions, "%d")
    spicelib.figure("undecided", session.undecided, "%d")
    for code_, first, repeat in steps:
        print("# step at code %2d: q %d, after the opposite previous decision %d%s"
              % (code_, first, repeat, "  MEMORY FAULT" if first != repeat else ""))
    if offsets is not None:
        for c, off in enumerate(offsets):
            spicelib.figure("offset_code%d_mv" % c, off * 1e3)
        spicelib.figure("nearest_code", nearest_zero(offsets), "%d")


def codes_wanted():
    """Every code's offset as well, for the samples that KEA_CMP_ALL_CODES lists (comma-separated
    sample numbers, or 'all'): the generator of the logic's CAL cases uses them."""
    want = os.environ.get("KEA_CMP_ALL_CODES", "").strip()
    if not want:
        return False
    if want == "all":
        return True
    seed = os.environ.get("SIGNOFF_SEED", "")
    return seed in [w.strip() for w in want.split(",")]


def main():
    c = spicelib.corner()
    d = spicelib.workdir()
    session = None
    try:
        session = Session(d, c["vdd"])

        # The offsets are read in operation, cal low with both references on the refp3 tap, as comparator 3
        # runs; the search runs in cal, as kea_cal's does. kea_cmp's half unit on xa moves every threshold by
        # half a step between the two.
        session.cal = False
        raw = threshold(session, MID_CODE)
        session.cal = True
        code, fail, fifth, steps = cal_search(session)
        session.cal = False
        trimmed = threshold(session, code)

        # every code in cal, the view of the logic's search
        offsets = None
        if codes_wanted():
            session.cal = True
            offsets = [bisect(session, k, SPAN_ALL, BISECT_ALL) for k in range(16)]
    except Fault as e:
        spicelib.fail(str(e))
    finally:
        if session is not None:
            session.close()
    report(raw, trimmed, code, fail, fifth, steps, session, offsets)


if __name__ == "__main__":
    main()
