# tests/cases — generated-link cases of the kea_rx harness

`gen_codes.py` writes the code files. It is a generator: its files are test inputs
written to build/rx/ and are not committed. `rxtrace.py` compares a harness trace with
the ideal link a file came from. `run_cases.py` runs the 60 harness cases below and
prints the table. `run_sweeps.py` prints the loop figures (lock over 32 starting
phases, jitter, μ-dependent bias, ±300 ppm, the normal start) on the case and lane
links, and lock on the edge link. `detector_curves.py`
prints open-loop lock points of detector and interpolator variants, in floating
point, on the same links. `farrow_error.py` prints the error of kea_farrow's integer
arithmetic against the exact parabola.

Commands: `python3 tests/cases/run_cases.py`, `python3 tests/cases/run_sweeps.py`,
`python3 tests/cases/detector_curves.py`, `python3 tests/cases/farrow_error.py` (the
first two build the harness through benches/rx/run_rx.sh). Every figure below was
printed by these commands with the 6-word loop latency (rtl/README.md). Each section
says whether it was printed on this RTL, with the precompensation and the gain
normalisation, or on the logic before them.

## The links

Both links carry 24 bits 1010…, SOF 11110000, then PRBS7 repeated, with 10 mV rms
Gaussian noise (seed 7), 2 samples a UI, quantised by the thresholds (i−3)·50 mV, and an
ADC clock offset of 0, ±100 or ±300 ppm (+ = ADC faster).

- **case**: NRZ ±120 mV through one pole with τ = 0.5 UI. A transition after a long run
  crosses zero τ·ln 2 = 0.35 UI after the bit boundary. No sample reaches an end code.
- **lane**: like the lane's front end (design review F7). A skin-effect channel of 14 dB
  at 500 MHz, a CTLE with its zero at 50 MHz and poles at 0.7 and 3 GHz (18 dB of boost),
  and a 2.5 GHz track pole; runs settle at ±185 mV and transitions overshoot to about
  ±400 mV. 79 % of the samples are end codes. A transition after a long run crosses zero
  0.305 UI after the bit boundary.

- **edge**: NRZ ±300 mV through one pole with τ = 0.1 UI. A transition crosses zero
  0.069 UI after the bit boundary, and only a sample within 0.029 to 0.139 UI after the
  boundary is not an end code, so at 2 samples a UI most transitions have end codes on
  both sides.

The ideal symbol phase is that crossing + 0.5 UI.

## The harness cases (case link, three per run, 60 in all)

- **(a) train**: TRAIN_WORDS = 128, ACQUIRE kp = 1, ki = 2, TRACK kp = 6, ki = 12
  (GAINS in run_cases.py), the precompensation and the gain normalisation at their reset
  values.
  - *lock_word* is the first word from which the symbol phase stays within 0.1 UI of
    the ideal and no symbol is wrong.
  - *errs/sym* counts the wrong symbols from word 1000 to the end.
  - *perr* is the mean and rms of the symbol phase error from word 1000.
  - *integral* is the exported integral preset.
  - A miss means no lock_word, or any symbol error after word 1000.
- **(b) preset**: a preset start on the first 256 lines of the same file, with the
  presets exported in (a), tracking gains, check_len = 127.
  - *land_ui* is the preset's symbol phase at word 0 minus the phase training had at
    the export word, both measured against the ideal link.
  - A miss means prbs_errors ≠ 0, prbs_bits ≠ 127, sof_found ≠ 1, or |land_ui| > 0.05 UI.
- **(c) wrong preset**: as (b), with the strobe parity flipped (the preset phase 0.5 UI
  wrong). A miss is a run that still passes (0 errors, 127 bits, SOF found).

`python3 tests/cases/run_cases.py` printed, on this RTL with the precompensation and the gain
normalisation at their reset values (the harness no longer writes DET_NORM):

```
ppm phase | lock_word lock_ui | errs/sym after w1000 | perr mean rms (UI) | integral ppm | preset err bits sof | land_ui | flipped err bits sof
   +0 0.000 | 15 120 | 0/15992 | +0.013 0.001 | +0.0 | 0 127 1 | -0.000 | 5 127 1
   +0 0.250 | 230 1840 | 0/15992 | -0.055 0.005 | -0.1 | 0 127 1 | +0.008 | 6 127 1
   +0 0.500 | 45 360 | 0/15992 | +0.008 0.003 | +0.3 | 0 127 1 | -0.010 | 5 127 1
   +0 0.750 | 0 0 | 0/15992 | -0.069 0.002 | +0.0 | 0 127 1 | -0.002 | 7 127 1
 +100 0.000 | 242 1936 | 0/15998 | -0.022 0.019 | +99.6 | 0 127 1 | +0.033 | 3 127 1
 +100 0.250 | 830 6639 | 0/15999 | -0.058 0.016 | +100.7 | 0 127 1 | -0.021 | 5 127 1
 +100 0.500 | 242 1936 | 0/15999 | -0.026 0.017 | +99.7 | 0 127 1 | +0.027 | 5 127 1
 +100 0.750 | 847 6775 | 0/15998 | -0.063 0.019 | +100.7 | 0 127 1 | -0.025 | 6 127 1
 -100 0.000 | 20 160 | 0/15994 | -0.045 0.014 | -98.7 | 0 127 1 | -0.005 | 1 127 1
 -100 0.250 | 235 1880 | 0/15993 | -0.025 0.022 | -100.1 | 0 127 1 | -0.015 | 67 127 1
 -100 0.500 | 269 2152 | 0/15994 | -0.044 0.014 | -98.4 | 0 127 1 | -0.008 | 1 127 1
 -100 0.750 | 191 1528 | 0/15994 | -0.025 0.015 | -101.9 | 0 127 1 | +0.029 | 58 126 1
 +300 0.000 | 305 2439 | 0/15995 | -0.043 0.004 | +300.5 | 0 127 1 | -0.009 | 1 127 1
 +300 0.250 | 101 808 | 0/15995 | -0.048 0.005 | +300.6 | 0 127 1 | -0.011 | 17 127 1
 +300 0.500 | 361 2887 | 0/15995 | -0.046 0.004 | +300.3 | 0 127 1 | -0.005 | 3 127 1
 +300 0.750 | 229 1831 | 0/15995 | -0.048 0.006 | +300.7 | 0 127 1 | -0.015 | 19 127 1
 -300 0.000 | 191 1528 | 0/15997 | -0.043 0.004 | -300.2 | 0 127 1 | -0.000 | 3 127 1
 -300 0.250 | 292 2337 | 0/15997 | -0.055 0.010 | -298.9 | 0 127 1 | -0.020 | 16 127 1
 -300 0.500 | 195 1560 | 0/15996 | -0.045 0.005 | -299.7 | 0 127 1 | -0.012 | 2 127 1
 -300 0.750 | 268 2145 | 0/15997 | -0.053 0.009 | -299.1 | 0 127 1 | -0.012 | 17 127 1
cases = 60
misses = 0
```

Columns, in order:

1. ppm and starting phase
2. lock_word and lock time in UI
3. wrong symbols / symbols after word 1000
4. phase error mean and rms (UI)
5. exported integral (ppm)
6. preset run: prbs_errors, prbs_bits, sof_found
7. land_ui
8. flipped-parity run: prbs_errors, prbs_bits, sof_found

- **(a)**: 20 of 20 locked, the latest at word 847 (6,775 UI, +100 ppm from 0.75 UI).
  No symbol was wrong after word 1000 in any run (about 16,000 symbols each). The mean
  phase error is −0.069 to +0.013 UI, mostly early, where the detector's products put
  the lock point (loop sweeps below). At +100 ppm the phase leaves the 0.1 UI band as μ
  sweeps, so lock_word comes late there.
- **(b)**: 20 of 20 pass, with 0 errors, 127 bits and the SOF found. |land_ui| ≤ 0.033 UI.
- **(c)**: 20 of 20 fail as they should (1 to 67 errors, or 126 bits). On the logic before
  the precompensation and the normalisation 5 of these runs counted 0 errors in 127 bits
  (listed misses then): on the one-pole link the eye is open for nearly a full UI, so a
  strobe half a UI off can still read the short pattern, and how often it does moves with
  the interpolant.

## Loop sweeps (run_sweeps.py)

**With the precompensation and the gain normalisation.** `python3 tests/cases/run_sweeps.py
--jobs 2 --only lock,jitter,normal,edge` on this RTL, every register of the loop at its
reset value (PRECOMP 2, NORM_TARGET 800, no DET_NORM written), printed the case and lane
columns and the edge sweep, and `python3 tests/cases/run_sweeps.py --links edge --only
normal --jobs 2` the edge link's normal starts:

| figure | case link | lane link | edge link |
|---|---|---|---|
| normal start, runs locked of 32, +100 / −100 ppm | 32 / 32 | 32 / 32 | 32 / 32 |
| normal start, worst LOCK_WORDS, +100 / −100 ppm | 1,744 / 2,128 UI | 1,296 / 1,296 UI | 1,872 / 2,128 UI |
| normal start, checker errors, seeds dropped, losses of lock | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| normal start, runs whose phase left 0.1 UI after `locked`, ±100 ppm | 25 / 25 (worst 0.135 UI) | 32 / 32 (worst 0.217 UI) | 32 / 32 (worst 0.267 UI) |
| lock within 0.1 UI (train mode), not reached in 6,000 UI of 32, +100 / −100 ppm | 11 / 6 | 18 / 22 | |
| recovered phase rms, +100 ppm, 112,000 UI; wrong symbols | 0.0139 UI; 0 | 0.0458 UI; 0 | |
| edge sweep (12,000 UI): runs within 0.1 UI, 0 ppm / +100 ppm | | | 15 of 32 / 5 of 8 |
| edge sweep: worst mean phase error, 0 ppm / +100 ppm | | | 0.188 / 0.254 UI |
| edge sweep: wrong symbols, runs whose phase wanders over the UI | | | 0, 0 (at DET_NORM 64: 6,345 and 32 of 40) |

Every normal start on the three links locked with no checker error at the one setting, where the fixed DET_NORM of 64 had left the lane link unlocked in 44 of 64
runs. The phase still leaves the 0.1 UI band after `locked` through the lock point's
bias on these links (below). On the edge link the static error follows the starting
phase as before (section below), which no gain can change. The tables that follow in
this section and the next two were printed on the logic before the precompensation and
the normalisation.


`python3 tests/cases/run_sweeps.py --jobs 1` printed the case and lane columns (DET_NORM
= 64 on both), and `python3 tests/cases/run_sweeps.py --links lane +det_norm=20` and
`... +det_norm=16` the other two. 16 is the value the model and lane benches wrote for
the lane's link before kea_norm.

| figure | case link | lane link | lane, DET_NORM = 20 | lane, DET_NORM = 16 | target |
|---|---|---|---|---|---|
| lock not reached in 6,000 UI, of 32 phases, +100 / −100 ppm | 10 / 7 | 21 / 22 | 18 / 14 | 20 / 16 | 0 |
| worst lock reached, +100 / −100 ppm | 4,688 / 5,889 UI | 5,983 / 5,985 UI | 5,159 / 5,705 UI | 5,983 / 5,745 UI | ≤ 1,500 UI |
| wrong symbols after lock, all 64 lock runs | 0 | 0 | 0 | 0 | 0 |
| sequencer rule, threshold 4,096: latest first window in TRACK, ±100 ppm | word 416 | word 640 | word 544 | word 480 | |
| sequencer rule, threshold 1,024: the same | word 576 | not passed in every run at +100 ppm (word 704 at −100 ppm) | word 704 | word 672 | |
| recovered phase rms, +100 ppm, 112,000 UI | 0.0128 UI | 0.2885 UI | 0.0405 UI | 0.0337 UI | ≤ 0.02 UI |
| mean phase error in that run | −0.039 UI | +0.004 UI | +0.018 UI | +0.020 UI | |
| wrong symbols in that run | 0 of 111,997 | 4,748 of 113,235 | 0 of 111,997 | 0 of 111,997 | 0 |
| mean static phase error at 0 ppm, 16 starting phases | −0.043 UI | +0.004 UI | +0.029 UI | +0.031 UI | |
| μ-dependent bias at 0 ppm, largest distance from the mean | 0.064 UI | 0.136 UI | 0.143 UI | 0.141 UI | ≤ 0.01 UI |
| wrong symbols at +300 ppm, 4 phases × 120,000 UI | 0 of 470,954 | 2 of 230,723 | 0 of 467,803 | 0 of 467,851 | 0 |
| wrong symbols at −300 ppm, 4 phases × 120,000 UI | 0 of 473,806 | 1 of 1,913 | 0 of 466,349 | 0 of 466,300 | 0 |

Lock is counted in UI from the start of the run, which has no CAL, to the first word
from which the phase stays within 0.1 UI and no symbol is wrong (rxtrace.lock_word), in
runs of 6,000 UI. The two rows on the sequencer's rule are computed from the integral in
the same traces (32-word windows counted from the start of the run, the first in TRACK
ending at word 160). The sequencer's own lock declaration is the `normal` sweep below.
Gains as in the harness cases. Wrong symbols at ±300 ppm are counted from each run's lock
word, so where the phase keeps leaving the 0.1 UI band few symbols are counted.

On the lane link with DET_NORM = 64 the loop does not settle. The detector's gain there
is about 7 times that of the case link (detector curves below), and with the 6-word
latency the loop at that gain rings: the jitter run wanders over the whole UI (0.29 UI
rms, 4,748 wrong symbols), and 10 of the 16 bias runs do the same, so the bias figure of
that column describes a loop that has not settled. With DET_NORM = 20 or 16 the loop
settles in every jitter, bias and ±300 ppm run, with no wrong symbol.

The case link's lock figures are set by the lock point, not by the loop's speed. The
products weight each transition by its swing, and after a short run the one-pole link
crosses early, so the phase settles 0.043 UI early on average and moves 0.064 UI with
μ. At ±100 ppm μ sweeps once in about 5,000 UI, and the phase leaves the 0.1 UI band
near the worst μ. The full per-phase output of the bias sweep is printed by the script.

## Edge link (run_sweeps.py)

12,000 UI runs, 32 starting phases at 0 ppm and 8 at +100 ppm, with the gains above and
DET_NORM = 64, from the same `python3 tests/cases/run_sweeps.py --jobs 1`. *Blind runs*
have v_sum = 0 on every word from word 160 on. *Rule off* counts the runs in which the
phase was more than 0.1 UI off at the first 32-word window in TRACK whose integral
changed by at most 1,024.

| figure | 0 ppm | +100 ppm |
|---|---|---|
| runs not locked within 0.1 UI | 28 of 32 | 8 of 8 |
| runs whose phase wanders over the UI (rms 0.28 to 0.29 UI) | 26 | 6 |
| wrong symbols, all runs | 5,212 | 1,133 |
| blind runs | 0 | 0 |
| rule off | 29 | 7 |
| the other runs: largest mean phase error from word 1,000 | 0.173 UI (rms ≤ 0.0022 UI) | 0.058 UI (rms 0.094 UI) |

The edge link's detector gain is about 7.5 times the case link's, and at DET_NORM = 64
the loop rings as on the lane link, so most runs never settle and make wrong symbols.
The edge link was not run at a lower DET_NORM. Where a run settles at 0 ppm, the static
error follows the starting phase: when neither sample next to a crossing lies in the
0.11 UI where the link is not at an end code, the samples tell only which half-UI
between two samples the crossing is in, the mid interpolant is 7 − 14μ levels there,
and the loop puts the mid slot half-way between them.

## Normal start (run_sweeps.py, normal)

The `normal` sweep writes CTRL alone (the trim override set, as a code file cannot
answer CAL), 32 starting phases at ±100 ppm, 6,000 UI a run, 3,000 bits checked by the
data-seeded checker, every other register at its reset value (DET_NORM included unless
a plusarg sets it). Lock is LOCK_WORDS, from the first word of ACQUIRE. The same three
commands as the loop sweeps printed:

| figure | case link | lane link | lane, DET_NORM = 20 | lane, DET_NORM = 16 |
|---|---|---|---|---|
| lock, worst of 32, +100 ppm | 1,424 UI | 5,391 UI (9 locked) | 1,296 UI | 1,232 UI |
| lock, worst of 32, −100 ppm | 1,296 UI | 4,880 UI (11 locked) | 1,296 UI | 1,296 UI |
| lock, mean, +100 / −100 ppm | 914 / 864 UI | 3,643 / 3,635 UI | 1,022 / 1,004 UI | 724 / 736 UI |
| runs that did not lock, +100 / −100 ppm | 0 / 0 | 23 / 21 | 0 / 0 | 0 / 0 |
| runs whose phase left 0.1 UI after `locked`, +100 / −100 ppm | 26 / 28 (worst 0.155 UI) | 9 / 11 (worst 0.500 UI) | 32 / 32 (worst 0.219 UI) | 32 / 32 (worst 0.239 UI) |
| losses of lock, ACQUIRE restarts | 0, 0 | 0, 44 | 0, 0 | 0, 0 |
| checker errors, seeds dropped | 0, 0 | 5,149, 661 | 0, 0 | 0, 0 |

Every lock on the case link came within the ≤ 1,500 UI target, but with the 6-word
latency the phase no longer stays within 0.1 UI of the ideal after `locked` in most runs.
On the lane link the phase leaves the band through the loop's bias there (0.14 UI), and
at DET_NORM = 64 the loop does not settle at all in most runs.

## Detector curves (detector_curves.py)

Open-loop lock points against the sample phase, floating point, 3,000 bits, 16 sample
phases over one sample, and the gain (slope of the mean v a symbol at the lock point,
per UI, with y in 1/8 level and before kea_ted's scale, which is 5/16 in those units).
The script does not use the RTL. `python3 tests/cases/detector_curves.py` printed:

```
link interpolator k detector spacing_ui quantised | lock point mean, bias (UI) | gain
case q3 0 gardner 0.50 1 | -0.007 0.074 | 2428
case q3 1 gardner 0.50 1 | -0.007 0.074 | 3754
case q3 2 gardner 0.50 1 | -0.007 0.074 | 5301
case pp4 0 gardner 0.50 1 | -0.048 0.063 | 2340
case pp4 0 decision 0.50 1 | +0.002 0.056 | 731
case pp4 0 gardner 0.50 0 | -0.036 0.053 | 2291
case sinc16 0 gardner 0.50 0 | -0.040 0.048 | 2548
case sinc16 0 gardner 0.25 0 | -0.086 0.011 | 2334
lane q3 1 gardner 0.50 1 | +0.089 0.154 | 25389
lane pp4 0 gardner 0.50 1 | +0.026 0.143 | 16031
lane pp4 0 decision 0.50 1 | +0.018 0.120 | 1598
edge pp4 0 gardner 0.50 1 | +0.008 0.177 | 17442
edge pp4 0 decision 0.50 1 | +0.008 0.177 | 1868
```

q3 is the 3-point interpolator with the 3-tap precompensation k that came before pp4,
kept here because its rows show that k does not move the lock point. A 16-tap sinc
interpolator on unquantised samples still has ±0.048 UI of bias at 2 samples a UI and
±0.011 UI at 4, so the bias is aliasing, and no interpolator or filter on the samples at
2 samples a UI removes it. The decision rows are the decision-directed form
8(d[k] − d[k−2])·y[k−1], for comparison only. pp4 with the Gardner detector, the form in
kea_ted, has 2,340 per UI on the case link, 16,031 on the lane link and 17,442 on the
edge link.

## Interpolator error (farrow_error.py)

`python3 tests/cases/farrow_error.py` compares kea_farrow's integer arithmetic with its
exact taps (the parabola behind the precompensation [−c, 1 + 2c, −c], c = k/16) over
every pattern of six codes and every μ:

| k | max error | rms error | y range (½ level) |
|---|---|---|---|
| 0 (plain parabola) | 0.301 level | 0.144 level | −21 to +21 |
| 1 | 0.321 level | 0.145 level | −24 to +24 |
| 2 (reset) | 0.343 level | 0.146 level | −27 to +27 |
| 3 | 0.329 level | 0.146 level | −30 to +30 |

The earlier interpolator (weights w1 and a, no precompensation) printed 0.315 and 0.145
level against the exact parabola, and 0.076 and 0.036 level with y in 1/8 level.

## CAL on the trim bench's samples (gen_cal_cases.py)

`cal_samples.txt` holds the offsets of a few mismatch samples of kea_cmp at each of the
16 trim codes, as the trim bench (bench `comparator`) measured them at tt, with the code
its replay of the CAL search picked, its end-code fail flag and its count of memory
faults. The logic's bench reads it in case `cal_samples` (benches/rtl/README.md). The
file is generated, and it must be made again whenever kea_cmp or the trim bench
changes, with one command:

    make cal-cases

which runs `make cal` and then `python3 tests/cases/gen_cal_cases.py` (the latter alone
when build/cal/ already holds the run).

The generator reads the `make cal` run in build/cal/ and picks four samples: the one
whose code is nearest an end code, then the samples without a memory fault, then the
others, each in sample order. It runs the trim bench again on samples 1 to the highest
one picked, with `KEA_CMP_ALL_CODES` naming the picked ones, so that those also bisect
every other code (±240 mV, 0.06 mV). A picked sample whose code, fail flag, raw offset
or memory faults differ from the make cal run stops it, since the two runs would then
be of different circuits. It takes about 4 minutes on two cores when the highest sample
is near 80.

The offsets are at the comparator's input, where the trim bench applies its DC input.
The search only uses their signs, so the case loads them into the link model as they
are.

## Finger merge (fingers/)

`tests/test_merge_fingers.py` (`make layout-test`, which `make layout` runs first) feeds
these netlists to layout/merge_fingers.py. pairs.spice holds two fingers of one device
drawn the same way and flipped, which must give one device with m = 2 and the junctions
shared, fingers that must stay apart (another gate, length, width, bulk, model or
source), a varactor whose source is its drain, and capacitors that must pass unchanged.
The other files must each stop the merge: a width that is no number, a finger without
its width, a multiplier, a netlist without `.ends`, and a net that the drawing left
unnamed. A file that does not exist must stop it too.

## Not run

- the edge link at a DET_NORM other than 64
- noise other than the one seed
- PRBS31 in these harness runs (the logic's bench runs it, benches/rtl/README.md)
