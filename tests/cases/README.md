# tests/cases — ideal-link cases of the kea_rx harness

`gen_codes.py` writes the code files. It is a generator: its files are test inputs
written to build/rx/cases/ and are not committed. `rxtrace.py` compares a harness
trace with the ideal link a file came from. `run_cases.py` runs the cases below and
prints the table.

Command: `python3 tests/cases/run_cases.py` (it builds the harness through
benches/rx/run_rx.sh).

## The link

- 24,000 UI: 24 bits 1010…, SOF 11110000, then PRBS7 repeated.
- NRZ ±120 mV through a one-pole channel with τ = 0.5 UI (crossings at τ·ln 2 = 0.35 UI
  after each bit boundary).
- 10 mV rms Gaussian noise, seed 7.
- 2 samples a UI, quantised by the thresholds (i−3)·50 mV.
- ADC clock offset of 0, ±100 or ±300 ppm (+ = ADC faster); starting phase 0, 0.25,
  0.5 or 0.75 UI.

## The cases (three per link, 60 in all)

- **(a) train**: TRAIN_WORDS = 256, reset gains.
  - *lock_word* is the first word from which the symbol phase stays within 0.1 UI of
    the ideal (crossing + 0.5 UI) and no symbol is wrong.
  - *errs/sym* counts the wrong symbols from word 1000 to the end.
  - *perr* is the mean and rms of the symbol phase error from word 1000.
  - *integral* is the exported integral preset.
  - A miss means no lock_word, or any symbol error after word 1000.
- **(b) preset**: a preset start on the first 256 lines of the same file, with the
  presets exported in (a), check_len = 127.
  - *land_ui* is the preset's symbol phase at word 0 minus the phase training had at
    the export word, both measured against the ideal link.
  - A miss means prbs_errors ≠ 0, prbs_bits ≠ 127, sof_found ≠ 1, or |land_ui| > 0.05 UI.
- **(c) wrong preset**: as (b), with the strobe parity flipped (the preset phase 0.5 UI
  wrong). A miss is a run that still passes (0 errors, 127 bits, SOF found).

## What was run and what it printed

`run_cases.py`, on the RTL and harness of this issue (first cut):

```
ppm phase | lock_word lock_ui | errs/sym after w1000 | perr mean rms (UI) | integral ppm | preset err bits sof | land_ui | flipped err bits sof
   +0 0.000 | 8 64 | 0/15992 | +0.044 0.001 | -0.1 | 0 127 1 | +0.000 | 5 127 1
   +0 0.250 | 123 984 | 0/15992 | -0.043 0.005 | -0.5 | 0 127 1 | +0.008 | 5 127 1
   +0 0.500 | 36 288 | 0/15992 | +0.044 0.002 | +0.2 | 0 127 1 | -0.004 | 5 127 1
   +0 0.750 | 0 0 | 0/15992 | -0.044 0.004 | -0.3 | 0 127 1 | -0.002 | 7 127 1
 +100 0.000 | 226 1808 | 0/15998 | -0.022 0.045 | +100.2 | 0 127 1 | -0.018 | 1 127 1
 +100 0.250 | 99 792 | 0/15999 | -0.020 0.046 | +101.0 | 0 127 1 | +0.016 | 5 127 1
 +100 0.500 | 32 256 | 0/15999 | -0.020 0.045 | +98.9 | 0 127 1 | +0.002 | 5 127 1
 +100 0.750 | 7 56 | 0/15998 | -0.020 0.046 | +100.4 | 0 127 1 | +0.026 | 6 127 1
 -100 0.000 | 532 4256 | 0/15994 | -0.001 0.047 | -96.9 | 0 127 1 | +0.011 | 0 127 1
 -100 0.250 | 140 1120 | 0/15993 | +0.012 0.045 | -101.6 | 0 127 1 | -0.026 | 51 117 1
 -100 0.500 | 522 4176 | 0/15994 | +0.000 0.047 | -97.1 | 0 127 1 | +0.020 | 0 127 1
 -100 0.750 | 622 4976 | 0/15994 | +0.012 0.046 | -103.3 | 0 127 1 | +0.011 | 55 118 1
 +300 0.000 | 562 4495 | 0/15995 | -0.017 0.022 | +302.9 | 0 127 1 | -0.037 | 0 127 1
 +300 0.250 | 189 1512 | 0/15995 | -0.013 0.022 | +297.7 | 0 127 1 | +0.041 | 56 117 1
 +300 0.500 | 547 4375 | 0/15995 | -0.020 0.022 | +303.1 | 0 127 1 | -0.039 | 0 127 1
 +300 0.750 | 86 688 | 0/15995 | -0.014 0.021 | +297.5 | 0 127 1 | +0.037 | 51 118 1
 -300 0.000 | 355 2841 | 0/15997 | +0.005 0.021 | -303.0 | 0 127 1 | +0.034 | 13 127 1
 -300 0.250 | 514 4113 | 0/15997 | -0.002 0.021 | -296.3 | 0 127 1 | -0.035 | 16 127 1
 -300 0.500 | 69 552 | 0/15996 | +0.003 0.021 | -301.5 | 0 127 1 | +0.001 | 10 127 1
 -300 0.750 | 0 0 | 0/15997 | -0.002 0.021 | -297.7 | 0 127 1 | -0.007 | 17 127 1
cases = 60
misses = 4 c(p-100_ph0.000) c(p-100_ph0.500) c(p+300_ph0.000) c(p+300_ph0.500)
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

## Results

- **(a)**: 20 of 20 locked. No symbol error after word 1000 in any run (about 16,000
  symbols each). The lock time is over 3,000 UI in 8 runs (up to 4,976 UI). The
  0.1 UI criterion against the ideal crossing is strict for this loop, whose lock
  point moves with μ (rtl/README.md, "Known limits"). The model's lock row is not
  claimed here.
- **(b)**: 20 of 20 pass, with 0 errors, 127 bits and the SOF found. |land_ui| ≤ 0.041 UI.
- **(c)**: **4 misses**, listed: p−100 ph0.000, p−100 ph0.500, p+300 ph0.000, p+300
  ph0.500. With the parity flipped, these runs still checked 127 bits with 0 errors.
  The cause was not analysed run by run. One flipped run was examined while this cut
  was being written (0 ppm, phase 0.5, before noise was added). Its symbol slots sat
  0.04 UI past the crossing, where the one-pole eye still decides right. The other 16
  count 1–64 errors or fewer than 127 bits. They stay listed as misses.

Not run:
- the normal-mode lock rule (LOCKED/CHECK by the integral and transition count)
- PRBS31
- the elastic buffer at its limits
- links other than the one-pole one (no ISI channel, no other amplitude)
- noise other than the one seed
