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
`python3 tests/cases/detector_curves.py` (the first two build the harness through
benches/rx/run_rx.sh).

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
  (GAINS in run_cases.py), DET_NORM = 64.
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

`python3 tests/cases/run_cases.py` on the integrated RTL (the full sequencer and checker with this
loop) printed:

```
ppm phase | lock_word lock_ui | errs/sym after w1000 | perr mean rms (UI) | integral ppm | preset err bits sof | land_ui | flipped err bits sof
   +0 0.000 | 7 56 | 0/15992 | +0.067 0.001 | +0.1 | 0 127 1 | -0.001 | 2 127 1
   +0 0.250 | 21 168 | 0/15992 | -0.018 0.000 | +0.0 | 0 127 1 | -0.001 | 1 127 1
   +0 0.500 | 12 96 | 0/15992 | +0.060 0.001 | +0.1 | 0 127 1 | -0.001 | 1 127 1
   +0 0.750 | 0 0 | 0/15992 | -0.018 0.000 | +0.0 | 0 127 1 | -0.001 | 5 127 1
 +100 0.000 | 6 48 | 0/15998 | +0.023 0.013 | +100.5 | 0 127 1 | +0.014 | 0 127 1
 +100 0.250 | 20 160 | 0/15998 | -0.019 0.017 | +100.0 | 0 127 1 | -0.021 | 1 127 1
 +100 0.500 | 13 104 | 0/15999 | +0.018 0.012 | +100.4 | 0 127 1 | +0.013 | 1 127 1
 +100 0.750 | 0 0 | 0/15998 | -0.018 0.018 | +99.9 | 0 127 1 | -0.021 | 5 127 1
 -100 0.000 | 7 56 | 0/15994 | +0.007 0.009 | -98.5 | 0 127 1 | -0.013 | 0 127 1
 -100 0.250 | 22 176 | 0/15993 | +0.014 0.009 | -101.3 | 0 127 1 | +0.014 | 69 127 1
 -100 0.500 | 12 96 | 0/15994 | +0.009 0.009 | -98.4 | 0 127 1 | -0.012 | 0 127 1
 -100 0.750 | 0 0 | 0/15994 | +0.016 0.011 | -101.6 | 0 127 1 | +0.022 | 0 127 1
 +300 0.000 | 6 48 | 0/15995 | +0.001 0.005 | +300.6 | 0 127 1 | -0.014 | 0 127 1
 +300 0.250 | 19 152 | 0/15995 | +0.005 0.003 | +300.6 | 0 127 1 | -0.008 | 69 127 1
 +300 0.500 | 14 112 | 0/15995 | +0.002 0.004 | +300.4 | 0 127 1 | -0.010 | 1 127 1
 +300 0.750 | 6 48 | 0/15995 | +0.001 0.005 | +300.6 | 0 127 1 | -0.013 | 69 127 1
 -300 0.000 | 18 144 | 0/15997 | -0.004 0.007 | -299.8 | 0 127 1 | -0.012 | 0 127 1
 -300 0.250 | 23 184 | 0/15997 | +0.002 0.005 | -299.2 | 0 127 1 | -0.013 | 2 127 1
 -300 0.500 | 11 88 | 0/15996 | -0.001 0.007 | -299.7 | 0 127 1 | -0.013 | 0 127 1
 -300 0.750 | 0 0 | 0/15997 | +0.006 0.004 | -299.5 | 0 127 1 | -0.004 | 70 127 1
cases = 60
misses = 7 c(p+100_ph0.000) c(p-100_ph0.000) c(p-100_ph0.500) c(p-100_ph0.750) c(p+300_ph0.000) c(p-300_ph0.000) c(p-300_ph0.500)

   +0 0.000 | 7 56 | 0/15992 | +0.022 0.001 | +0.4 | 0 127 1 | -0.007 | 5 127 1
   +0 0.250 | 118 944 | 0/15992 | -0.073 0.000 | -0.0 | 0 127 1 | -0.000 | 5 127 1
   +0 0.500 | 19 152 | 0/15992 | +0.007 0.007 | +0.5 | 0 127 1 | -0.016 | 5 127 1
   +0 0.750 | 0 0 | 0/15992 | -0.073 0.000 | -0.0 | 0 127 1 | -0.000 | 7 127 1
 +100 0.000 | 267 2136 | 0/15998 | -0.017 0.018 | +100.3 | 0 127 1 | +0.020 | 3 127 1
 +100 0.250 | 1521 12167 | 0/15999 | -0.079 0.024 | +100.8 | 0 127 1 | -0.040 | 5 127 1
 +100 0.500 | 240 1920 | 0/15999 | -0.021 0.016 | +100.2 | 0 127 1 | +0.018 | 5 127 1
 +100 0.750 | 1491 11927 | 0/15998 | -0.074 0.022 | +100.5 | 0 127 1 | -0.033 | 6 127 1
 -100 0.000 | 334 2672 | 0/15993 | -0.044 0.010 | -98.2 | 0 127 1 | -0.022 | 1 127 1
 -100 0.250 | 176 1408 | 0/15993 | -0.020 0.015 | -101.9 | 0 127 1 | +0.034 | 63 127 1
 -100 0.500 | 18 144 | 0/15994 | -0.046 0.011 | -98.1 | 0 127 1 | -0.024 | 0 127 1
 -100 0.750 | 156 1248 | 0/15994 | -0.013 0.018 | -102.2 | 0 127 1 | +0.044 | 68 127 1
 +300 0.000 | 94 752 | 0/15995 | -0.048 0.006 | +301.0 | 0 127 1 | -0.021 | 1 127 1
 +300 0.250 | 214 1711 | 0/15995 | -0.046 0.004 | +300.7 | 0 127 1 | -0.014 | 14 127 1
 +300 0.500 | 365 2919 | 0/15995 | -0.051 0.005 | +300.7 | 0 127 1 | -0.017 | 3 127 1
 +300 0.750 | 206 1648 | 0/15995 | -0.046 0.005 | +300.6 | 0 127 1 | -0.014 | 16 127 1
 -300 0.000 | 176 1408 | 0/15997 | -0.054 0.008 | -299.9 | 0 127 1 | -0.013 | 2 127 1
 -300 0.250 | 290 2321 | 0/15997 | -0.051 0.008 | -298.9 | 0 127 1 | -0.023 | 16 127 1
 -300 0.500 | 17 136 | 0/15996 | -0.053 0.008 | -299.6 | 0 127 1 | -0.020 | 1 127 1
 -300 0.750 | 280 2241 | 0/15997 | -0.044 0.005 | -299.1 | 0 127 1 | -0.014 | 17 127 1
cases = 60
misses = 1 c(p-100_ph0.500)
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

- **(a)**: 20 of 20 locked, within 184 UI. No symbol error after word 1000 in any run
  (about 16,000 symbols each).
- **(b)**: 20 of 20 pass, with 0 errors, 127 bits and the SOF found. |land_ui| ≤ 0.022 UI.
- **(c)**: **7 misses**, listed: p+100 ph0.000, p−100 ph0.000, p−100 ph0.500, p−100
  ph0.750, p+300 ph0.000, p−300 ph0.000 and p−300 ph0.500 pass with 0 errors in 127 bits.
  The other 13 fail as they should (1 to 70 errors). On the one-pole link the eye is open
  for nearly a full UI, so a strobe on the crossings can still read the whole pattern.
  With the first-cut checker and this loop the same runs gave no miss; the cause of the
  change with the integrated checker was not run down.

- **(a)**: 20 of 20 locked, within 12,167 UI. No symbol error after word 1000 in any run
  (about 16,000 symbols each). The mean phase error is −0.079 to +0.022 UI, mostly
  early, where the detector's products put it (see the loop sweeps), so at +100 ppm
  the 0.1 UI band is left as μ sweeps and lock_word comes late.
- **(b)**: 20 of 20 pass, with 0 errors, 127 bits and the SOF found. |land_ui| ≤ 0.044 UI.
- **(c)**: 19 of 20 fail as they should (1 to 68 errors). The run at −100 ppm from
  0.5 UI counts 0 errors in 127 bits and is listed as a miss.

With the detector's operands in 1/8 level (the previous kea_ted and kea_farrow) the same
command gave lock within 12,215 UI, mean phase errors of −0.080 to +0.013 UI,
|land_ui| ≤ 0.046 UI and two misses in (c), at −100 ppm from 0 and 0.5 UI.

## Loop sweeps (run_sweeps.py)

`python3 tests/cases/run_sweeps.py` printed the first two columns, and
`python3 tests/cases/run_sweeps.py --links lane +det_norm=20` the third:

| figure | case link | lane link | lane link, DET_NORM = 20 | target |
|---|---|---|---|---|
| lock, worst of 32 starting phases, +100 ppm | not reached from 10 phases in 6,000 UI (others ≤ 4,696 UI) | not reached from 10 phases | not reached from 18 phases | ≤ 1,500 UI |
| lock, worst of 32 starting phases, −100 ppm | not reached from 7 phases (others ≤ 5,857 UI) | not reached from 12 phases | not reached from 14 phases | ≤ 1,500 UI |
| wrong symbols after lock, all 64 lock runs | 0 | 0 | 0 | 0 |
| sequencer rule, threshold 4,096: latest first window in TRACK, ±100 ppm | word 320 (2,560 UI) | word 544 (4,352 UI) | word 448 (3,584 UI) | |
| sequencer rule, threshold 1,024: the same | word 544 (4,352 UI) | word 672 (5,376 UI) | word 672 (5,376 UI) | |
| recovered phase rms, +100 ppm, 112,000 UI | 0.0127 UI | 0.0775 UI | 0.0402 UI | ≤ 0.02 UI |
| mean phase error in that run | −0.039 UI | +0.014 UI | +0.018 UI | |
| mean static phase error at 0 ppm, 16 starting phases | −0.044 UI | +0.027 UI | +0.029 UI | |
| μ-dependent bias at 0 ppm, largest distance from the mean | 0.065 UI | 0.144 UI | 0.142 UI | ≤ 0.01 UI |
| wrong symbols at +300 ppm, 4 phases × 120,000 UI | 0 of 472,954 | 0 of 463,181 | 0 of 467,883 | 0 |
| wrong symbols at −300 ppm, 4 phases × 120,000 UI | 0 of 473,878 | 0 of 8,907 | 0 of 466,429 | 0 |

Lock is counted in UI from the start of the run, which has no CAL, to the first word
from which the phase stays within 0.1 UI and no symbol is wrong (rxtrace.lock_word), in
runs of 6,000 UI. The two rows on the sequencer's rule are computed from the integral in
the same traces (32-word windows counted from the start of the run, the first in TRACK
ending at word 160), with the thresholds of the first-cut sequencer. The sequencer's own
lock declaration at its reset values is the `normal` sweep below. Gains as in the
harness cases, DET_NORM = 64 on both links (16, 24, 32, 48 and 96 were also run on the
lane link and gave 0.069, 0.045, 0.033, 0.024 and 0.025 UI rms).

runs of 6,000 UI. The sequencer's own lock declaration was not run; the two rows on its
rule are computed from the integral in the same traces (32-word windows counted from
the start of the run, the first in TRACK ending at word 160). Gains as in the
harness cases. Wrong symbols at ±300 ppm are counted from each run's lock word, so at
−300 ppm on the lane link with DET_NORM = 64, where the phase kept leaving the 0.1 UI
band, only 8,907 symbols were counted.

The case link's lock figures are set by the lock point, not by the loop's speed: the
products weight each transition by its swing, and after a short run the one-pole link
crosses early, so the phase settles 0.044 UI early on average and 0.090 UI early at the
worst μ. At ±100 ppm μ sweeps once in about 5,000 UI, and the phase leaves the 0.1 UI
band near that μ. On the lane link the detector's gain is 3.1 times that of the case
link (detector curves below), so DET_NORM = 20 gives it the case link's loop gain.
There, as before, the loop locks to the sample grid over part of the μ cycle. The full
per-phase output of the bias sweep is printed by the script.

The interpolants go to the detector in ½ level. With 1/8 level, as before (kea_ted 4,922
cells and kea_farrow 8,037 against 2,809 and 6,434), the same command gave the figures
below. The rounding moves them by a few thousandths of a UI and a phase or two of 32,
either way:

| figure | case, 1/8 level | case, ½ level | lane, 1/8 level | lane, ½ level |
|---|---|---|---|---|
| lock not reached, +100 / −100 ppm (of 32 phases each) | 10 / 7 | 10 / 7 | 9 / 12 | 10 / 12 |
| worst lock reached, +100 / −100 ppm | 4,504 / 5,985 UI | 4,696 / 5,857 UI | 5,991 / 5,593 UI | 5,991 / 5,585 UI |
| sequencer rule, threshold 4,096 / 1,024 | word 352 / 544 | word 320 / 544 | word 480 / 672 | word 544 / 672 |
| recovered phase rms, +100 ppm (mean) | 0.0133 UI (−0.039) | 0.0127 UI (−0.039) | 0.0775 UI (+0.013) | 0.0775 UI (+0.014) |
| μ-dependent bias at 0 ppm (mean) | 0.060 UI (−0.044) | 0.065 UI (−0.044) | 0.143 UI (+0.026) | 0.144 UI (+0.027) |
| wrong symbols at ±300 ppm | 0 | 0 | 0 | 0 |

The decision-directed detector 8(d[k] − d[k−2])·y[k−1] with blind mid slots, which this
detector replaced, gave with the same command and gains:

| figure | case link | lane link |
|---|---|---|
| lock, worst of 32 starting phases, +100 ppm | 728 UI | not reached from 12 phases |
| lock, worst of 32 starting phases, −100 ppm | 264 UI | not reached from 9 phases |
| sequencer rule, threshold 4,096 / 1,024 | word 288 / 544 | word 416 / 672 |
| recovered phase rms, +100 ppm (mean) | 0.0103 UI (+0.008) | 0.0216 UI (+0.025) |
| μ-dependent bias at 0 ppm (mean) | 0.062 UI (+0.005) | 0.103 UI (−0.003) |
| wrong symbols at +300 / −300 ppm | 0 of 479,624 / 0 of 479,568 | 0 of 473,194 / 0 of 469,565 |

## Edge link (run_sweeps.py)

12,000 UI runs, 32 starting phases at 0 ppm and 8 at +100 ppm, with the gains above.
*Blind runs* have v_sum = 0 on every word from word 160 on. *Rule off* counts the runs
in which the phase was more than 0.1 UI off at the first 32-word window in TRACK whose
integral changed by at most 1,024. A run counts as locked when rxtrace.lock_word finds a
word, which for 1 Gardner run at 0 ppm, 2 at +100 ppm and 1 decision-directed run at
+100 ppm is one of the last 7 words.

| figure | Gardner, 0 ppm | Gardner, +100 ppm | decision-directed with blind slots, 0 ppm | the same, +100 ppm |
|---|---|---|---|---|
| runs not locked within 0.1 UI | 16 of 32 | 4 of 8 | 19 of 32 | 4 of 8 |
| blind runs | 0 | 0 | 22 | 0 |
| rule off | 17 | 1 | 21 | 7 |
| largest mean phase error from word 1,000 | 0.174 UI | 0.044 UI | 0.382 UI | 0.231 UI |
| phase error rms from word 1,000 | ≤ 0.0011 UI | 0.085 to 0.110 UI | ≤ 0.002 UI | 0.017 to 0.071 UI |
| wrong symbols | 0 | 0 | 0 | 0 |

At 0 ppm every transition meets the sample grid at the same place. From 24 of the 32
starting phases neither sample next to a crossing lies in the 0.11 UI where the link is
not at an end code. The samples then tell only which half-UI between two samples the
crossing is in, the Gardner loop settles with the mid slot half-way between them (the
mid interpolant is 7 − 14μ levels there), and the static error follows the starting
phase, up to 0.174 UI. From the other 8 a sample near the crossing has level ±5 or ±3,
and the parabola through it and the end codes is a poor fit to a 0.1 UI edge: the
error is up to 0.173 UI. Up to 687 of the 1,339 tracking words have v_sum = 0 because
the mid interpolants are exactly 0 at the settled place, not because terms are left
out, and the integral still follows any phase change. At +100 ppm the crossing moves
across the sample interval, and the phase error follows it (0.08 to 0.11 UI rms).

With the operands in 1/8 level the Gardner columns were 15 of 32 and 2 of 8 not
locked, rule off 16 and 1, largest mean error 0.188 and 0.048 UI, and rms ≤ 0.0007 and
0.084 to 0.110 UI.

## Normal start (run_sweeps.py, normal)

`python3 tests/cases/run_sweeps.py --links case,lane --only normal` writes CTRL alone (the
trim override set, as a code file cannot answer CAL), 32 starting phases at ±100 ppm,
6,000 UI a run, 3,000 bits checked by the data-seeded checker. Lock is LOCK_WORDS, from
the first word of ACQUIRE. It printed:

| figure | case link | lane link |
|---|---|---|
| lock, worst of 32, +100 ppm | 1,280 UI | 1,344 UI |
| lock, worst of 32, −100 ppm | 1,216 UI | 1,024 UI |
| runs whose phase left 0.1 UI after `locked` | 0 of 64 (worst 0.091 UI) | 64 of 64 (worst 0.216 UI) |
| runs not locked, losses of lock, ACQUIRE restarts | 0, 0, 0 | 0, 0, 0 |
| checker errors, seeds dropped | 0, 0 | 0, 0 |

On the lane link the phase leaves the band through the loop's bias, as in the lock rows
above.

## Detector curves (detector_curves.py)

Open-loop lock points against the sample phase, floating point, 3,000 bits, 16 sample
phases over one sample, and the gain (slope of the mean v a symbol at the lock point,
per UI, with y in 1/8 level and before kea_ted's scale, which is 5/16 in those units). `python3 tests/cases/detector_curves.py`
printed:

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

The precompensation k does not move the lock point. A 16-tap sinc interpolator on
unquantised samples still has ±0.048 UI of bias at 2 samples a UI and ±0.011 UI at 4:
the bias is aliasing, and no interpolator or filter on the samples at 2 samples a UI
removes it. On the case link, pp4 with the Gardner detector has 2,340 / 731 = 3.2 times
the decision-directed gain, so kea_ted scales its sum by 5/16 (731 after the scale). The
decision rows here keep every mid slot.

## Not run

- the normal-mode lock rule (LOCKED/CHECK by the integral and transition count)
- PRBS31
- the elastic buffer at its limits
- noise other than the one seed
