# tests/cases — generated-link cases of the kea_rx harness

`gen_codes.py` writes the code files. It is a generator: its files are test inputs
written to build/rx/ and are not committed. `rxtrace.py` compares a harness trace with
the ideal link a file came from. `run_cases.py` runs the 60 harness cases below and
prints the table. `run_sweeps.py` prints the loop figures (lock over 32 starting
phases, jitter, μ-dependent bias, ±300 ppm, the normal start) on both links. `detector_curves.py`
prints open-loop lock points of detector and interpolator variants, in floating
point, on the same links.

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

## Loop sweeps (run_sweeps.py)

| figure | case link | lane link | target |
|---|---|---|---|
| lock, worst of 32 starting phases, +100 ppm | 728 UI | not reached from 12 phases in 6,000 UI | ≤ 1,500 UI |
| lock, worst of 32 starting phases, −100 ppm | 264 UI | not reached from 9 phases in 6,000 UI | ≤ 1,500 UI |
| wrong symbols after lock, all 64 lock runs | 0 | 0 | 0 |
| sequencer rule, threshold 4,096: latest first window in TRACK, ±100 ppm | word 288 (2,304 UI) | word 416 (3,328 UI) | |
| sequencer rule, threshold 1,024: the same | word 544 (4,352 UI) | word 672 (5,376 UI) | |
| recovered phase rms, +100 ppm, 112,000 UI | 0.0103 UI | 0.0216 UI | ≤ 0.02 UI |
| mean phase error in that run | +0.008 UI | +0.025 UI | |
| μ-dependent bias at 0 ppm, largest distance from the mean | 0.062 UI | 0.103 UI | ≤ 0.01 UI |
| wrong symbols at +300 ppm, 4 phases × 120,000 UI | 0 of 479,624 | 0 of 473,194 | 0 |
| wrong symbols at −300 ppm, 4 phases × 120,000 UI | 0 of 479,568 | 0 of 469,565 | 0 |

Lock is counted in UI from the start of the run, which has no CAL, to the first word
from which the phase stays within 0.1 UI and no symbol is wrong (rxtrace.lock_word), in
runs of 6,000 UI. The two rows on the sequencer's rule are computed from the integral in
the same traces (32-word windows counted from the start of the run, the first in TRACK
ending at word 160), with the thresholds of the first-cut sequencer. The sequencer's own
lock declaration at its reset values is the `normal` sweep below. Gains as in the
harness cases, DET_NORM = 64 on both links (16, 24, 32, 48 and 96 were also run on the
lane link and gave 0.069, 0.045, 0.033, 0.024 and 0.025 UI rms).

On the lane link the loop locks to the sample grid over part of the μ cycle (the lock
point moves with the starting phase at 0 ppm), so the phase leaves the 0.1 UI band as μ
sweeps. The full per-phase output of the bias sweep is printed by the script.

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
phases over one sample. `python3 tests/cases/detector_curves.py` printed:

```
link interpolator k detector spacing_ui quantised | lock point mean, bias (UI)
case q3 0 gardner 0.50 1 | -0.007 0.074
case q3 1 gardner 0.50 1 | -0.007 0.074
case q3 2 gardner 0.50 1 | -0.007 0.074
case pp4 0 gardner 0.50 1 | -0.048 0.063
case pp4 0 decision 0.50 1 | +0.002 0.056
case pp4 0 gardner 0.50 0 | -0.036 0.053
case sinc16 0 gardner 0.50 0 | -0.040 0.048
case sinc16 0 gardner 0.25 0 | -0.086 0.011
lane q3 1 gardner 0.50 1 | +0.089 0.154
lane pp4 0 gardner 0.50 1 | +0.026 0.143
lane pp4 0 decision 0.50 1 | +0.018 0.120
```

The precompensation k does not move the lock point. A 16-tap sinc interpolator on
unquantised samples still has ±0.048 UI of bias at 2 samples a UI and ±0.011 UI at 4:
the bias is aliasing, and no interpolator or filter on the samples at 2 samples a UI
removes it.

## Not run

- the normal-mode lock rule (LOCKED/CHECK by the integral and transition count)
- PRBS31
- the elastic buffer at its limits
- noise other than the one seed
