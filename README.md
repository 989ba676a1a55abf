# kea-strobe

kea-strobe is a 1 GBd NRZ receiver slice for an accelerator's host link, in IHP SG13G2 1.2 V CMOS. It takes the
pads to 8-symbol words at 125 MHz: a kit-resistor termination, two source-degenerated CTLE stages, a two-way
interleaved 3-bit flash ADC at 2 GS/s (bottom-plate T/H, StrongARM comparators with a 4-bit trim each, an rppd
reference ladder), and all-digital timing recovery in SystemVerilog (precompensation, quadratic Farrow interpolator,
Gardner detector, PI loop and phase integrator, modulo-2 strobe, elastic buffer, PRBS7/31 checker). There is no VCO and
no phase interpolator: the bench supplies four 1 GHz phases and the logic interpolates.

```
 TX (bench) ─► channel (bench) ─► padp/padn
 800 mVppd, 50 Ω/side    14 dB at 500 MHz, coupled RLGC ladder + T line, 200 fF pad+ESD each end
┌──────────────── kea_lane (transistors, circuits/) ───────────────────────────────────────┐
│ kea_term ─► kea_ctle ─► kea_ctle ─┬─► kea_th A (clk0, clk0_e)    ─► 7 × kea_cmp ─► qa[6:0]│
│ 2×50 Ω rppd  stage 1    stage 2   └─► kea_th B (clk180, clk180_e) ─► 7 × kea_cmp ─► qb[6:0]│
│ kea_bias ─► tails      kea_ladder: 7 thresholds 0, ±50, ±100, ±150 mV ─► 14 × kea_cmp     │
│ 4 × kea_clkbuf: bench phases ─► T/H switches, comparator clocks, clk_adc                  │
└──────────────────────────────────────────────────────────────────────────────────────────┘
┌──────────────── kea_rx (SystemVerilog, rtl/) ────────────────────────────────────────────┐
│ capture + 1:8 deserialiser ─► therm→binary ─► precomp ─► Farrow ─► Gardner ─► PI loop ─┐ │
│                                   μ, strobe ◄── phase integrator, modulo-2 strobe ◄────┘ │
│ symbols (7/8/9 a word) ─► elastic buffer ─► rx_data, rx_count; PRBS checker; registers  │
└──────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below was printed by the run named beside it (`signoff sim signoff/kea_strobe.toml BENCH --corner C`,
or the CI run of `signoff run signoff/kea_strobe.toml`); the block figures are from the first-cut cells of this
issue. Rows of the specification that are not met, and every part not built yet, stand in
[signoff/pending](signoff/pending) with their reasons.

### The lane (rows of the specification), bench `lane`

`signoff sim signoff/kea_strobe.toml lane --corner C` on the cells of this commit (every leaf in transistors;
presets from the training run with an ideal ADC; trim codes at the mid code 8):

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| prbs_errors (PRBS7 after the start-of-frame word) | = 0 | 0 | 0 | 0 |
| prbs_bits | ≥ 127 | 127 | 127 | 127 |
| eye_height_mv at kea_th's input | ≥ 100 | 347.4 | 353.9 | 342.1 |
| eye_width_ui | ≥ 0.5 | 0.91 | 0.86 | 0.93 |
| energy_pj_bit (kea_lane, clock buffers included) | ≤ 25 at tt | 11.40 | 9.63 | 13.31 |
| setup_a_ps / hold_a_ps (qa at clk_adc's fall; review R2) | ≥ 100 (R2) | 309 / 628 | **25 / 7** | 277 / 597 |
| setup_b_ps / hold_b_ps (qb at clk_adc's rise) | ≥ 100 (R2) | 214 / 639 | **11 / 27** | 203 / 604 |
| model_gap_pct | ≤ 20 | the model is not built yet (signoff/pending) | | |

The capture margins at ss miss review R2's 100 ps: the comparator decides in 490 ps at ss for a 2 mV overdrive
(bench `cmp`), against the 250 ps of the plan, and with the thresholds now at ±150 mV some samples come close to a
threshold. The other rows of the specification (trim bench, model, logic's bench, flow) are not built yet.

![eye at the ADC input, tt](doc/plots/eye_adc_tt.png) ![channel loss](doc/plots/channel_loss.png)

### Blocks (first cut), one bench a block

| block | figure (bench, corner) | value | target (architecture, "Blocks") |
|---|---|---|---|
| channel | SDD21 at 500 MHz, pads excluded (`channel`) | −14.008 dB | −14.0 ± 0.3 dB (project row channel_sdd21) |
| channel | pulse response against the FFT of S21 (`channel`) | 0.026 % of the peak | ≤ 2 % (project row channel_pulse_fft) |
| kea_term | differential resistance tt / ss / ff (`frontend`) | 100.0 / 110.8 / 90.4 Ω | 100 Ω ± 15 % |
| kea_term | S11 at 1 GHz with the pads, tt (`frontend`) | −24.4 dB | ≤ −10 dB |
| kea_bias | tail current tt / ss / ff (`frontend`) | 0.879 / 0.781 / 0.953 mA | ± 15 % |
| kea_ctle | peaking at 500 MHz, stage 1 / 2, tt (`frontend`) | 9.6 / 8.7 dB | ≥ 7 dB |
| kea_ctle | DC gain, stage 1 / 2, tt (`frontend`) | −2.1 / −2.2 dB | −3 … 0 dB |
| kea_ctle | supply current a stage, worst (ff) (`frontend`) | 1.98 mA | ≤ 2.0 mA |
| kea_th | track bandwidth tt / ss (`th`) | 3.52 / 2.42 GHz | ≥ 2 GHz at ss (review R3) |
| kea_th | input / bottom-plate switch, ss (`th`) | 85.6 / 87.3 Ω | (review R3) |
| kea_th | held-value error at the strobe tt / ss (`th`) | 0.015 / 0.095 mV | ≤ 2 mV (review R1) |
| kea_th | gain into 7 comparators tt / ss (`th`) | 0.776 / 0.777 | ≥ 0.8 (**missed**) |
| kea_th | kickback tt / ss (`th`) | 13.9 / 13.0 mV | ≤ 2 mV (**missed**) |
| kea_adc | 7 thresholds at kea_th's input, tt (`adc`) | −149.9, −99.5, −48.1, −1.9, +44.4, +91.5, +142.9 mV | 0, ±50, ±100, ±150 mV within 2 mV (project row adc_threshold_error, second review C1: **missed**, 8.5 mV) |
| kea_adc | full scale, tt (`adc`) | 390 mVppd | 400 mVppd ± 10 % (project row adc_full_scale) |
| kea_ladder | string current, tt (`ladder`) | 0.335 mA | ≤ 0.4 mA |
| kea_ladder | kickback error at the strobe, tt (`ladder` / `adc`) | 0.49 / 0.78 mV | ≤ 1 mV (review R9) |
| kea_cmp | decision at 2 mV tt / ss / ff (`cmp`) | 370 / 490 / 262 ps | ≤ 250 ps at ss (**missed**) |
| kea_cmp | clock-to-q min (ff) / max (ss) (`cmp`) | 116 / 490 ps | printed |
| kea_cmp | energy a decision, tt (`cmp`) | 160 fJ | ≤ 60 fJ (**missed**) |
| kea_cmp | trim step, tt (`cmp`) | 5.06 mV, monotonic, −43.8 … +32.2 mV | ≈ 4.7 mV over ± 35 mV (upper end short) |
| kea_cmp | transistors | 30 | (lane run time) |
| kea_clkbuf | d (out to outd) tt / ss / ff (`clkbuf`) | 129 / 129 / 126 ps | 100 … 150 ps |
| kea_clkbuf | early lead after buffering (`clkbuf`) | 50.0 ps | 50 ± 10 ps |
| kea_clkbuf | energy, all four, tt (`clkbuf`) | 2.79 pJ/bit | ≈ 2.5 (budget) |

The block benches run on their own loads; the `clkbuf` figures assume the planned loads of its bench, lighter than
the T/H's switch gates and the 30-transistor comparator's 25 fF clock pin that the lane carries (kea_lane adds dummy
loads so the four buffers match). The logic: `verilator --lint-only -Wall` is clean; Yosys (read_slang, generic
synth) maps kea_rx to about 55,000 cells; tests/cases/run_cases.py runs 60 ideal-link cases with 4 listed misses.

## Commands

    make lane                 # the whole lane at one corner (CORNER=tt by default; CORNER=ss, CORNER=ff)
    signoff run signoff/kea_strobe.toml   # the test command: every check (also `make test`; CI runs it)

`make channel|frontend|cmp|th|adc|clkbuf|ladder CORNER=…` runs one block bench; `make rx-cases` runs the logic's
ideal-link cases (tests/cases/README.md). `make cal`, `make model`, `make budget` and `make layout` are not built yet
and say so.

## What the project needs

- **signoff**, the project's sign-off tool (on PATH on the project's machines). Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.
  signoff/kea_strobe.limits.toml is the specification's locked copy; signoff/kea_strobe.toml adds the cells and benches.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models), Verilator 5, Yosys (read_slang), Python 3
  with numpy, scipy and matplotlib (requirements.txt).

## Layout of the repository

circuits/ one leaf cell a file (kea_term, kea_bias, kea_ctle, kea_th, kea_cmp, kea_ladder, kea_clkbuf) and the
parents kea_frontend, kea_adc, kea_lane, which decks `.include`; benches/ the command benches (Python driving
ngspice), the channel (generated by benches/fit_channel.py), the Verilator harness of kea_rx (benches/rx/) and a
behavioural comparator for development (benches/behav/); rtl/ the logic, one module a file (rtl/README.md: formats,
registers, ppm sign); tests/cases/ the TX and code generators and the logic's ideal-link cases; signoff/ the
configuration, the locked limits and the pending list; doc/ the review table (review.md), the second review's cases
(design_review.rst), design failures (failures.md) and plots.
