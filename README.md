# kea-strobe

kea-strobe is a 1 GBd NRZ receiver slice for an accelerator's host link, in IHP SG13G2 1.2 V CMOS. It takes the
pads to 8-symbol words at 125 MHz: a kit-resistor termination, two source-degenerated CTLE stages, a two-way
interleaved 3-bit flash ADC at 2 GS/s (bottom-plate T/H, StrongARM comparators with a 4-bit trim each, an rppd
reference ladder), and all-digital timing recovery in SystemVerilog (a four-point piecewise-parabolic Farrow
interpolator, Gardner detector, PI loop and phase integrator, modulo-2 strobe, elastic buffer, PRBS7/31 checker,
training sequencer with offset calibration). There is no VCO and no phase interpolator: the bench supplies four 1 GHz
phases and the logic interpolates. A real-number model of the link runs the same logic for training and long runs.

```
 TX (bench) ─► channel (bench) ─► padp/padn
 800 mVppd, 50 Ω/side    14 dB at 500 MHz, coupled RLGC ladder + T line, 200 fF pad+ESD each end
┌──────────────── kea_lane (transistors, circuits/) ───────────────────────────────────────┐
│ kea_term ─► kea_ctle ─► kea_ctle ─┬─► kea_th A (clk0, clk0_e)    ─► 7 × kea_cmp ─► qa[6:0]│
│ 2×50 Ω rppd  stage 1    stage 2   └─► kea_th B (clk180, clk180_e) ─► 7 × kea_cmp ─► qb[6:0]│
│ kea_bias ─► tails      kea_ladder: 7 thresholds 0, ±50, ±100, ±150 mV ─► 14 × kea_cmp     │
│ 2 × kea_clkbuf, 2 × kea_clkbuf_early: bench phases ─► T/H, comparator clocks, clk_adc     │
└──────────────────────────────────────────────────────────────────────────────────────────┘
┌──────────────── kea_rx (SystemVerilog, rtl/) ────────────────────────────────────────────┐
│ capture + 1:8 deserialiser ─► therm→binary ─► Farrow ─► Gardner ─► PI loop ───────────┐ │
│                                   μ, strobe ◄── phase integrator, modulo-2 strobe ◄────┘ │
│ symbols (7/8/9 a word) ─► elastic buffer ─► rx_data, rx_count; PRBS checker; registers  │
│ sequencer: RESET ─► CAL (trim[55:0], cal) ─► ACQUIRE ─► TRACK ─► LOCKED ─► CHECK        │
└──────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below was printed by the CI run of `bash .ci/run` on a clean clone of commit 0af93f5 (exit 0, SIGNOFF
OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 2,004 s wall on 8 cores), unless a line names another run.
In that run every bench simulates kea_th and kea_cmp extracted from their drawings (capacitance only) and the other
leaf cells as schematics with estimated wire loads; "model" figures come from the real-number model around the
unmodified logic. Rows that are not met, and every part not built yet, stand in
[signoff/pending](signoff/pending) with their reasons.

### The lane in transistors (drawn kea_th and kea_cmp extracted), bench `lane`

The lane starts from the phase, integral, strobe parity and trim codes that the logic found on the model at the
same corner (training on the model's link, export to the lane's word 0).

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| prbs_errors (PRBS7 after the start-of-frame word) | = 0 | 0 | 0 | 0 |
| prbs_bits | ≥ 127 | 127 | 127 | 127 |
| eye_height_mv at kea_th's input | ≥ 100 | 307.7 | 304.8 | 305.5 |
| eye_width_ui | ≥ 0.5 | 0.915 | 0.875 | 0.935 |
| energy_pj_bit (kea_lane, clock buffers included) | ≤ 25 at tt | 9.85 | 8.36 | 11.44 |
| energy_clock_pj_bit (the four clock buffers' supply, in the line above) | printed | 2.71 | 2.35 | 3.12 |
| model_gap_pct (model 316.3 / 325.8 / 306.4 mVppd) | ≤ 20 | 2.79 | 6.87 | 0.31 |
| setup_a_ps / hold_a_ps (qa at clk_adc's fall; review R2) | ≥ 100 (R2) | 284 / 633 | **2.7 / 32** | 203 / 603 |
| setup_b_ps / hold_b_ps (qb at clk_adc's rise) | ≥ 100 (R2) | 126 / 636 | **2.6 / 5.9** | 154 / **29** |
| end_code_share (data samples at ±7; review F7) | printed | 0.929 | 0.488 | 0.772 |
| CPU seconds, whole bench | ≤ 15 min transistors | 1,709 | 1,709 | 1,738 |

The capture margins at ss all but vanish, because the drawn comparator decides a 2 mV input in 531 ps at ss
(kea_cmp's configuration) against the 250 ps of the plan (review F1); the 127 bits pass at every corner. The lane's
CPU time doubled with the extracted cells (51 transistors and their wiring in each of 14 comparators). With their
parallel fingers merged (Drawn cells, below) the lane at tt takes 967 CPU-s against 1,471 on signoff's own extraction,
with the same figures (`signoff sim signoff/kea_strobe.toml lane --corner tt`, two runs side by side on commit
ca31ed4, the second without `extracted`), still over the 900 s of the budget. At ss it takes 843 CPU-s against
1,573, with the same eye, energy and model gap, but with capture margins of 2.2 / 21.9 ps (A) and 2.9 / 3.6 ps (B)
against 2.7 / 32.1 and 2.6 / 5.9 ps (doc/failures.md, Lane).

![eye at the ADC input, tt](doc/plots/eye_adc_tt.png) ![channel loss](doc/plots/channel_loss.png)

### The model around the logic, bench `model`

Noise assumed at each decision: 1.78 / 2.12 / 1.85 mV rms at kea_th's input (front end .noise, kT/C and 1 mV rms at
the comparator's input, not measured, referred through the T/H); jitter 1 ps rms a bench phase. DET_NORM is 16 for
this link. The μ, silent, PRBS31-without-start-word and CPU lines of this table are from the CI run on commit 1914f46,
before the drawn cells.

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| lock_ui_p100, worst of 32 phases (phases that did not count as locked) | ≤ 3000 | **20000 (31)** | **20000 (25)** | **20000 (32)** |
| lock_ui_m100 | ≤ 3000 | **20000 (29)** | **20000 (26)** | **20000 (29)** |
| errors_p300 / bits_p300 (PRBS31, self-seeded checker) | 0 / ≥ 10⁶ | 0 / 1,020,470 | 0 / 1,020,470 | 0 / 1,020,470 |
| errors_m300 / bits_m300 | 0 / ≥ 10⁶ | 0 / 1,020,466 | 0 / 1,020,466 | 0 / 1,020,466 |
| jitter_ui_rms at +100 ppm | ≤ 0.05 | 0.0289 | 0.0307 | 0.0261 |
| ber_log10, an estimate with the noise and jitter above (stretch) | ≤ −12 | −1473 | −1065 | −1298 |
| cal_fail (project row: the logic's CAL on the measured comparators) | = 0 | 0 | 0 | 0 |
| preset landing at the lane's word 0 (review R5) | ≤ 0.05 UI | **−0.072** | **−0.061** | **−0.067** |
| μ held at 0.5, 0 ppm: μ mean, errors / bits (review R7) | 0 errors | 0.501, 0 / 1,020,464 | 0.531, 0 / 1,020,464 | 0.515, 0 / 1,020,464 |
| μ sweep at 0 ppm: largest bias, peak to peak (review F2) | 0.01 target | 0.133, 0.242 UI | 0.151, 0.234 UI | 0.102, 0.180 UI |
| silent far end: locked while silent / after it starts (case C2) | never / locks | 0 / 1 | 0 / 1 | 0 / 1 |
| PRBS31 with no start word: errors / bits (case C3) | | 0 / 20,470 | **145 / 19,220** | 0 / 20,470 |
| CPU seconds, whole bench (blocks 191–197) | ≤ 5 min | 207 | 208 | 211 |

The sequencer declares lock within the row's time, but on this link the recovered phase then wanders more than 0.1 UI
from the eye centre as μ sweeps, with no symbol error, so the lock rows are missed: the ADC sees end codes on almost
every data sample (end_code_share above), and the detector's lock point moves with μ. The front end matched to the
channel (review F7) is the planned fix.

### The logic

| figure | run | value | bound |
|---|---|---|---|
| failures / cases of the logic's bench (rows rtl_failures, rtl_cases) | `make rtl` (CI) | 0 / 25 | 0 / ≥ 10 |
| planted CAL fault (tests/faults/cal_wrong_way.patch) | on a copy, `python3 benches/rtl/rtl.py` | 19 failures | caught |
| cells, Yosys and ABC on the typical library | `make synth` (CI) | 22,076 | ≤ 20,000 (**missed**) |
| worst setup / hold slack inside the logic, slow and fast libraries, 5 % derate | `make synth` (CI) | **−0.293** / +0.139 ns | ≥ 0 |
| setup slack of the comparator outputs into the first flip-flops | `make synth` (CI) | −0.161 ns | comparator repair (F1) |
| normal start, case link, worst of 32 phases at +100 / −100 ppm | `python3 tests/cases/run_sweeps.py` | 1,424 / 1,296 UI | 1,500 UI target |

tests/cases/README.md has the harness cases and loop sweeps, rtl/README.md the registers, formats and rules, and
benches/rtl/README.md the logic bench's cases.

### Blocks, one bench a block (schematic)

| block | figure (bench, corner) | value | target (architecture, "Blocks") |
|---|---|---|---|
| channel | SDD21 at 500 MHz, pads excluded (`channel`) | −14.008 dB | −14.0 ± 0.3 dB (project row channel_sdd21) |
| channel | pulse response against the FFT of S21 (`channel`) | 0.026 % of the peak | ≤ 2 % (project row channel_pulse_fft) |
| kea_term | differential resistance tt / ss / ff (`frontend`) | 100.0 / 110.8 / 90.4 Ω | 100 Ω ± 15 % |
| kea_term | S11 at 1 GHz with the pads, tt (`frontend`) | −24.4 dB | ≤ −10 dB |
| kea_bias | tail current tt / ss / ff (`frontend`) | 0.879 / 0.781 / 0.953 mA | ± 15 % |
| kea_ctle | peaking at 500 MHz, stage 1 / 2, tt (`frontend`) | 9.6 / 8.7 dB | ≥ 7 dB |
| kea_ctle | DC gain, stage 1 / 2, tt (`frontend`) | −2.1 / −2.2 dB | −3 … 0 dB |
| kea_ctle | DC gain, stage 1 / 2, ff 1.14 V 125 °C (`frontend`, CI) | **−3.21 / −3.19 dB** | project rows ctle*_dc_gain_hot_low |
| kea_ctle | supply current a stage, worst (ff) (`frontend`) | 1.98 mA | ≤ 2.0 mA |
| kea_th | track bandwidth tt / ss (`th`) | 3.52 / 2.42 GHz | ≥ 2 GHz at ss (review R3) |
| kea_th | track bandwidth ss 1.14 V −40 °C (`th`, CI) | **1.79 GHz** | project row th_track_bw_cold |
| kea_th | held-value error at the strobe tt / ss (`th`) | 0.052 / 0.266 mV | ≤ 2 mV (review R1) |
| kea_th | gain into 7 comparators tt / ss (`th`) | 0.774 / 0.766 | ≥ 0.8 (**missed**) |
| kea_th | kickback tt / ss (`th`) | 14.7 / 13.9 mV | ≤ 2 mV (**missed**) |
| kea_th | hold switch after the sampling edge tt / ss (`th`) | 54.0 / 50.5 ps | 50 ± 10 ps |
| kea_adc | 7 thresholds at kea_th's input, tt (`adc`, CI, drawn cells, ladder for g = 1.111) | −149.9, −99.1, −48.7, −2.4, +43.3, +90.1, +139.0 mV | within 2 mV (project row adc_threshold_error: **missed**, 11.0 mV) |
| kea_adc | full scale, tt (`adc`, CI) | 385 mVppd | 400 mVppd ± 10 % (project row adc_full_scale) |
| kea_ladder | string current, tt (`ladder`) | 0.335 mA | ≤ 0.4 mA |
| kea_ladder | kickback error at the strobe, tt (`ladder` / `adc`) | 0.49 / 0.78 mV | ≤ 1 mV (review R9) |
| kea_cmp | decision at 2 mV tt / ss / ff (`cmp`) | 370 / 490 / 262 ps | ≤ 250 ps at ss (**missed**) |
| kea_cmp | decision at 2 mV, ss 1.14 V −40 °C (`cmp`, CI) | **no decision** | project row cmp_decision_cold |
| kea_cmp | clock-to-q min (ff) / max (ss) (`cmp`) | 116 / 490 ps | printed |
| kea_cmp | energy a decision, tt (`cmp`) | 160 fJ | ≤ 60 fJ (**missed**) |
| kea_cmp | trim step, tt (`cmp`) | 5.06 mV, monotonic, −43.8 … +32.2 mV | ≈ 4.7 mV over ± 35 mV (upper end short) |
| kea_clkbuf | d (out to outd), both main phases and edges, tt / ss / ff (`clkbuf`) | 128–134 / 126–133 / 123–132 ps | 100 … 150 ps |
| kea_clkbuf_early | early lead after buffering tt / ss / ff (`clkbuf`) | 53.8 / 50.6 / 55.3 ps | 50 ± 10 ps |
| kea_clkbuf, kea_clkbuf_early | skew within each phase pair, tt / ss / ff (`clkbuf`) | 1.70 / 2.50 / 1.26 ps | ≤ 3 ps |
| kea_clkbuf, kea_clkbuf_early | energy, all four on the lane's loads, tt (`clkbuf`) | 2.46 pJ/bit | ≤ 2.5 (budget) |
| kea_clkbuf, kea_clkbuf_early | 20–80 % edges at out / outd, tt / ss / ff (`clkbuf`) | 66 / 66, 93 / 85, 51 / 52 ps | printed |

Block figures without "CI" are from `signoff sim signoff/kea_strobe.toml BENCH --corner C` on these cells, run when
each block was last changed. The crossings of the specification's range that the locked corners leave out (slow and
cold, fast and hot at low supply, passives against transistors) were run once with `make crossed`, outside CI:
doc/crossed_corners.md has every figure.

### The comparator's trim search, bench `comparator` (make cal)

One kea_cmp as it sits in the ADC, with `cal` high, runs the logic's CAL search (rtl/kea_cal.sv) in one
ngspice transient a mismatch sample. Its inputs see kea_th's held node in cal: the 300 fF sampling capacitor to
vcm, the bottom-plate switch (90 Ω) closed while the comparator precharges, 10 fF of route and 78 fF for the
other six comparators' inputs (13 fF each while they evaluate; their own kickback is left out). Its reference
pins sit on the ladder's vcm tap (5.875 U of string above it and 8.25 U below, 871 Ω, with its 10 pF). The
transient pauses after every decision, so the trim code and the DC input change between clock cycles while the
held node tracks.

- offset_raw_mv: bisection of the DC input at code 8, from ±80 mV in 11 decisions (0.08 mV).
- The search: the logic's four steps from code 8, and its fifth block at an end code. A step takes one decision
  at zero input after the previous decision, and a repeat after the opposite previous decision (with a
  ±200 mV cycle to force it where needed). Two different answers are a memory fault (review P1), counted in
  memory_faults. The first answer is the step's vote, since a noiseless block of N decisions returns one.
- offset_trimmed_mv: the magnitude of the bisected offset at the picked code.

A decision is one 1 GHz cycle, 30 to 33 of them a sample. `signoff sim signoff/kea_strobe.toml comparator
--corner tt --samples 100 -j 4` on the drawn kea_cmp with its reference-gate reservoirs (commit c1066db,
summarised by benches/cal_summary.py, the second half of `make cal`) printed:

| figure | row | value |
|---|---|---|
| offset_trimmed_mv, worst of 100 samples | ≤ 12 | **13.32** (sample 15, code 4); 21 samples over 12 |
| offset_raw_mv, sigma of 100 samples | ≤ 11.6 | **15.56** (mean −0.03, −26.7 … +33.3) |
| codes picked (code: samples) | | 2: 2, 4: 11, 5: 18, 6: 11, 7: 7, 8: 9, 9: 8, 10: 19, 11: 14, 13: 1 |
| fifth block run / end-code fail | | 0 / 0 |
| samples with a memory fault (steps) | 0 | **99 (126)** |
| bench_cpu_s a sample, mean / max | ≤ 5 (review P1) | **8.25 / 8.90** |

Both rows are missed, and the comparator's memory is why. Before the reservoirs (make cal on commit fa08b7e) the
reference gates in cal were held only by the 1 µm NMOS cal switches, the strobe pumped them by about 0.4 V, and the
threshold at code 8 moved by ±12.9 mV with the last decision: 26.68 mV worst trimmed, σ 27.1 mV, memory faults in
97 samples. With the reservoirs what remains is the comparator's own hysteresis (−4.1 mV on the cmp bench at tt,
review F1), and the samples over 12 mV end on its pattern (11.7 to 13.3 mV). A copy of the bench with `cal` held
low, run before the reservoirs (a diagnostic run of the same 100 samples, not kept in the tree), gave 6.45 mV worst
trimmed and a sigma of 9.94 mV.

With the parallel fingers merged (Drawn cells, below) each merged transistor draws one mismatch sample for its m
fingers, with the spread of their average, so the same 100 seeds make other comparators. `signoff sim
signoff/kea_strobe.toml comparator --corner tt --samples 100 -j 1` on commit ca31ed4 gave 13.32 mV worst trimmed
with 18 samples over 12 mV, a raw sigma of 16.84 mV (−30.0 … +30.0), memory faults in 99 samples (140 steps), and
4.43 CPU-s a sample on average, 6.60 at most, one sample at a time.
### Drawn cells, `make layout`

kea_th and kea_cmp are drawn in Magic by layout/draw.tcl from the kit's device generators, with the paint and
vias written out in the script. kea_th's transistors stand in one column, with Metal2 straps to one Metal3 track a
net, and its two cap_cmim beside the bottom-plate switches. kea_cmp (revision 2, with its trim bank and the
reference gates' reservoirs) is placed by hand in rows, with its xb half the mirror image of its xa half. The input
pairs and the tail switch share one diffusion, with the PMOS trim varactors beside them in their own n-well, the
latch NMOS sits over the signal inputs' drains, and the PMOS row (precharge, latch PMOS, set and hold PMOS, cal
switches) and the NMOS row (clear stacks, reservoirs, cal switches) follow above. Metal2 runs across the rows and
Metal3 along them. Each cell has its own configuration
(signoff/kea_th.toml, signoff/kea_cmp.toml) with its locked row, and signoff/kea_strobe.toml simulates both
extracted netlists in every bench (the th bench's figures name which cells were extracted).

`make layout` then extracts both drawings in Magic (layout/extract.tcl: capacitance only, the cell flattened, its
internal nets named by the drawing script) and merges their parallel fingers (layout/merge_fingers.py) into
build/layout/kea_th.spice and kea_cmp.spice, which all three configurations simulate (`extracted`). Fingers merge
when they share model, gate, bulk, length, width and their pair of source and drain nets. A merged device is m copies
of one finger with the junctions shared among them, because the kit's model cuts a device's gate fringe by ng
(doc/failures.md, Layout). kea_th keeps 30 transistors of 99 fingers and kea_cmp 34 of 51.

| figure | kea_th | kea_cmp |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 errors |
| LVS, Magic and netgen | match (32 devices; 101 drawn, 32 simulated) | match (32 devices; 51 drawn, 34 simulated) |
| area (bounding box) | 7,906 µm² | 364 µm² |
| wiring capacitance, extracted (C only) | 485 fF | 50.9 fF |
| wiring on the critical nets | outp 33.3 fF, outn 27.9 fF | xa 5.19, xb 5.21, oa 4.18, ob 4.19 fF |
| row, tt / ss / ff | track_bw_ghz 3.29 / 2.27 / 5.18 (≥ 2.0, **met**) | decision_ps 376 / 531 / 269 (≤ 250, **missed**) |
| the same on the schematic without wire loads | | decision_ps 335 / 469 / 243 |
| trim range at tt, extracted (schematic) | | −50.0 … +36.7 mV in 5.78 mV steps (−56.9 … +40.8 mV in 6.51 mV) |
| gain through kea_th into its comparators, tt (th bench, both cells extracted) | 0.715 with the comparator drawn before revision 2 (0.776 on the schematics) | |
| layout fault planted, caught by | p-side capacitor's plates swapped: lvs | trim bit 1's varactor swapped onto xb: lvs |

The DRC, LVS, area, total wiring and row figures of both cells are from the CI run on commit 0af93f5
(`signoff run signoff/kea_th.toml` and `signoff/kea_cmp.toml` after `make layout`; kea_th's row there is
3.29 / 2.27 / 5.18 GHz, with revision 2 of kea_cmp as its comparators' load). The per-net wiring is summed from the
extracted netlists of the same drawings (commit 18efd99), the schematic decision times are from `signoff sim
signoff/kea_cmp.toml cmp --corner C --schematic`, and the gain through kea_th is from `signoff sim
signoff/kea_strobe.toml th --corner tt --at temp=25` on commit 426df45 (0.702 at tt in the model bench of the CI run).
The comparator misses its row on its schematic as well at tt and ss; the drawing adds 41 ps at tt, 62 ps at ss and
26 ps at ff (signoff/pending). On the merged netlists (`signoff run signoff/kea_th.toml` and `signoff/kea_cmp.toml`
on commit ca31ed4) LVS matches 32 devices in each cell, and the rows are those of signoff's own extraction of the
same drawings, 3.29 / 2.27 / 5.18 GHz and 380 / 534 / 272 ps (the cmp bench now takes its clock from the bench
phases). kea_th's held nodes still carry the wiring of its column. The pictures
doc/layout_kea_th.png and doc/layout_kea_cmp.png are generated by `make layout-png`.

![kea_th](doc/layout_kea_th.png) ![kea_cmp](doc/layout_kea_cmp.png)

## Commands

    make lane                 # the whole lane at one corner (CORNER=tt by default; CORNER=ss, CORNER=ff)
    signoff run signoff/kea_strobe.toml   # the test command: every check (also `make test`; CI runs it)

Both install the benches' Python packages first (requirements.txt, once a clone). `make model CORNER=…` runs the
model bench, `make rtl` the logic's bench, `make synth` the logic's synthesis and timing, `make rx-cases` the harness
cases, `make crossed` the crossed corners, and `make channel|frontend|cmp|th|adc|clkbuf|ladder CORNER=…` one block
bench. `make cal` runs the trim bench over the 100 mismatch samples at tt on two cores (about 4.5 minutes) and
prints a summary, `make cal-cases` regenerates the logic's CAL cases from it (tests/cases/README.md), and
`make cal-test` runs the trim bench's short tests. `make layout` draws kea_th and kea_cmp in Magic into
build/layout/, extracts them and merges their fingers, after the merge's short tests (`make layout-test`); CI runs
it before signoff. `make layout-png` makes the pictures doc/layout_kea_th.png and doc/layout_kea_cmp.png from the
drawings. `make budget` is not built yet and says so.

## What the project needs

- **signoff**, the project's sign-off tool (on PATH on the project's machines). Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.
  signoff/kea_strobe.limits.toml is the specification's locked copy; signoff/kea_strobe.toml adds the cells and benches.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models), Verilator 5, Icarus Verilog (the reset
  test), Yosys (read_slang) and OpenROAD's `openroad` and `sta` with the kit's standard-cell libraries under
  `$FLOW_HOME` (make synth), Magic and KLayout (make layout, the layout pictures), Python 3 with numpy, scipy and
  matplotlib (requirements.txt).

## Layout of the repository

circuits/ one leaf cell a file (kea_term, kea_bias, kea_ctle, kea_th, kea_cmp, kea_ladder, kea_clkbuf,
kea_clkbuf_early) and the parents kea_frontend, kea_adc, kea_lane, which decks `.include`; benches/ the command benches (Python driving
ngspice), the channel (generated by benches/fit_channel.py), the Verilator harness of kea_rx (benches/rx/) and a
behavioural comparator for development (benches/behav/), the model's block measurements (benches/modelblocks.py)
and the logic's bench (benches/rtl/); rtl/ the logic, one module a file (rtl/README.md: formats, registers, rules);
model/ the real-number link model and its runner (model/README.md); flow/ the logic's synthesis and timing;
tests/cases/ the TX, code and parameter generators, the logic's generated-link cases and its CAL cases from the
trim bench (gen_cal_cases.py, cal_samples.txt) and the finger merge's netlists (fingers/); tests/ the short tests of
the lane and trim benches' own measurements and of the finger merge (test_lane.py, test_comparator.py,
test_merge_fingers.py); tests/faults/ the planted bugs; layout/ the drawing script of kea_th and kea_cmp, their
extraction, the finger merge and the pictures' generator; signoff/ the configurations (the lane's, and kea_th's and kea_cmp's as
drawn), the locked limits and the pending list; doc/ the design review table
(design_review.rst), design failures (failures.md), the crossed corners, the lane's step study and plots.
