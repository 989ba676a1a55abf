# kea-strobe

kea-strobe is a 1 GBd NRZ receiver slice for an accelerator's host link, in IHP SG13G2 1.2 V CMOS. It takes the
pads to 8-symbol words at 125 MHz: a kit-resistor termination, two source-degenerated CTLE stages, a two-way
interleaved 3-bit flash ADC at 2 GS/s (bottom-plate T/H, StrongARM comparators with a 4-bit trim each, an rppd
reference ladder), and all-digital timing recovery in SystemVerilog (a four-point piecewise-parabolic Farrow
interpolator with precompensation folded into its taps, Gardner detector with its gain normalised to a measured
slope, PI loop and phase integrator, modulo-2 strobe, elastic buffer, PRBS7/31 checker, training sequencer with
offset calibration). There is no VCO and no phase interpolator: the bench supplies four 1 GHz
phases and the logic interpolates. A real-number model of the link runs the same logic for training and long runs.

```
 TX (bench) ─► channel (bench) ─► padp/padn
 800 mVppd, 50 Ω/side    14 dB at 500 MHz, coupled RLGC ladder + T line, 200 fF pad+ESD each end
┌──────────────── kea_lane (transistors, circuits/) ───────────────────────────────────────┐
│ kea_term ─► kea_ctle ─► kea_ctle ─┬─► kea_th A (clk0, clk0_e)    ─► 7 × kea_cmp ─► qa[6:0]│
│ tap at 0.4   stage 1    stage 2   └─► kea_th B (clk180, clk180_e) ─► 7 × kea_cmp ─► qb[6:0]│
│ kea_bias ─► tails      kea_ladder: 7 thresholds 0, ±50, ±100, ±150 mV ─► 14 × kea_cmp     │
│ 2 × kea_clkbuf, 2 × kea_clkbuf_early, kea_clkdly: phases ─► T/H, comparators, clk_adc     │
└──────────────────────────────────────────────────────────────────────────────────────────┘
┌──────────────── kea_rx (SystemVerilog, rtl/) ────────────────────────────────────────────┐
│ capture + 1:8 deserialiser ─► therm→binary ─► Farrow ─► Gardner ─► PI loop ───────────┐ │
│                                   μ, strobe ◄── phase integrator, modulo-2 strobe ◄────┘ │
│ symbols (7/8/9 a word) ─► elastic buffer ─► rx_data, rx_count; PRBS checker; registers  │
│ sequencer: RESET ─► CAL (trim[55:0], cal) ─► ACQUIRE ─► TRACK ─► LOCKED ─► CHECK        │
└──────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

The lane, model, logic and front-end figures below were printed by the CI run of `bash .ci/run` on a clean clone of
commit aa4b03e (exit 0, SIGNOFF OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 1,936 s wall on 8 cores);
the same figures, CPU seconds aside, came from `signoff sim` of the lane and model benches on the merge commit
f1d5771. The other figures are from the CI run on commit bd6de6a, unless a line names another run.
In that run every bench simulates kea_th and kea_cmp extracted from their drawings (capacitance only, parallel
fingers merged) and the other leaf cells as schematics with estimated wire loads; "model" figures come from the real-number model around the
unmodified logic. Rows that are not met, and every part not built yet, stand in
[signoff/pending](signoff/pending) with their reasons.

### Changes in the CI run on f77ef69

kea_cmp revision 5 is drawn in place of revision 2. It keeps revision 3's NMOS-only latch with precharged and
equalised integrating nodes, drives q and qb two inverters behind oa and ob, and has 4 × 0.25 µm inputs on an
8 µm tail, a bank of 0.5 µm NMOS varactors, 12 µm reference switches with MIM reservoirs, and a half trim unit on xa
that is on only outside cal, so that kea_cal's search leaves a residue centred on zero. kea_ladder centres the
references on their own tap at the held common mode (0.771 VDD) with vcm kept at 0.70 V for kea_th, and its tap
step is 17/64 U. The adc bench reads its thresholds after three warm-up samples, and the trim bench reads the raw
and trimmed offsets in operation (cal low) while the search runs in cal. The CI run of `bash .ci/run` on a clean
clone of commit f77ef69 (exit 0, SIGNOFF OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 2,829 s wall on 8 cores) printed:

| figure | bound | tt | ss | ff |
|---|---|---|---|---|
| kea_cmp decision at 2 mV (`cmp`, drawn; ss −40 °C: 434 ps) | ≤ 450 ps | 326 ps | **476 ps** | 233 ps |
| kea_cmp hysteresis (`cmp`, drawn; ss −40 °C: +0.16 mV) | ≤ 1 mV | 0 mV | +0.39 mV | 0 mV |
| kea_cmp reference weight (`cmp`, drawn; ss −40 °C: 0.997) | 0.95–1.05 | 0.982 | 0.990 | 0.979 |
| kea_cmp trim reach either side (`cmp`, drawn; ss −40 °C: 35.1 mV) | ≥ 35 mV | 54.4 mV | 50.7 mV | 61.9 mV |
| kea_cmp offset at code 8 / energy a decision (`cmp`, drawn) | printed | +2.05 mV / 209 fJ | +1.99 mV / 187 fJ | +2.17 mV / 237 fJ |
| kea_cmp noise at its input (`cmp`, drawn) | printed | 0.509 mV | 0.635 mV | 0.432 mV |
| adc full scale (`adc`) | 360–440 mVppd | 436.5 | 395.4 | **498.3** |
| adc_threshold_error (`adc`) | ≤ 2 mV | **2.77** | (4.42) | (2.43) |
| lock_ui_p100 (`model`) | ≤ 3000 | **20000** (7 phases) | **20000** (3 phases) | 1,872 |
| lock_ui_m100 (`model`) | ≤ 3000 | **20000** (12 phases) | **20000** (3 phases) | 1,744 |
| cal_fail, errors at ±300 ppm (`model`) | 0 | 0, 0 | 0, 0 | 0, 0 |
| ber_log10 on the decision variable (stretch) | ≤ −12 | −357.5 | −235.8 | −120.2 |
| lane: PRBS errors of 127, model gap (`lane`) | 0, ≤ 20 % | 0, 18.72 % | 0, 12.28 % | 0, 1.36 % |
| lane: capture margins setup / hold, A and B (`lane`) | ≥ 100 ps (review R2) | 537 / 309, 443 / 322 ps | 500 / 261, 598 / 249 ps | 526 / 361, 500 / 369 ps |
| lane energy (`lane`) | ≤ 25 pJ/bit | 8.48 pJ/bit | | |
| offset_trimmed, worst of 100 samples (`comparator`) | ≤ 12 mV | **21.91** (22 over 12) | | |
| offset_sigma (`comparator`) | ≤ 11.6 mV | **15.65** | | |
| trim bench memory faults | printed | 5 of 100 samples | | |
| CPU seconds: lane / model (blocks) / adc / trim bench a sample | | 1,631 / 477 (452) / 967 / 21.0 | 1,735 / 579 (543) / 1,071 | 1,686 / 460 (439) / 926 |

The planted comparator fault now holds twice the fixed half (four times put code 8 beyond the cmp bench's ±480 mV
search at ff, where a crash is no catch) and is caught by cmp_trim_cover at every corner.

kea_cmp revision 5 is drawn in 490 µm² (44 devices after the merge of parallel fingers), DRC clean and LVS matched
(`signoff run signoff/kea_cmp.toml` in the same run). Its first drawing kept 4.5 mV of memory at ss from san's
coupling to oa; with san's column moved, the memory is gone and the decision at ss takes 476 ps (doc/failures.md,
Layout). With revision 5's schematic the lane at tt once held q and qb near mid-supply through a capture edge after a
near-threshold decision (signoff/pending lane_unresolved_decision).

### Changes in the CI run on ead39d0

Since that run every bench that searches a comparator threshold reads q and qb where kea_rx captures them, at
clk_adc's fall, and retries a decision that is still unresolved there (`make servo-test`); the model takes kea_cmp's
input-referred noise from .noise over its integration time (benches/cmpnoise.py, checked against a seeded source by
`make cmp-noise-test`) in place of an assumed 1 mV rms. The CI run of `bash .ci/run` on a clean clone of commit
ead39d0 (exit 0, SIGNOFF OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 2,523 s wall on 8 cores)
printed the figures below where they differ from the tables that follow. The lane's figures did not move (prbs 0 of
127, model gap 17.97 / 10.76 / 1.37 %, energy 7.72 pJ/bit at tt).

| figure | bound | tt | ss | ff |
|---|---|---|---|---|
| kea_cmp noise at its input (`cmp`, drawn) | printed | 0.578 mV | 0.799 mV | 0.454 mV |
| noise at each decision, at kea_th's input (`model`) | printed | 1.07 mV | 1.76 mV | 0.91 mV |
| lock_ui_p100 (`model`) | ≤ 3000 | 1,616 | **20000** (12 phases) | 1,680 |
| lock_ui_m100 (`model`) | ≤ 3000 | **20000** (phase 11) | **20000** | 1,552 |
| ber_log10 on the decision variable (stretch) | ≤ −12 | −334.7 | −188.3 | −38.8 |
| kea_cmp hysteresis read at the capture edge (kea_cmp's configuration) | ≤ 1 mV | −3.28 mV | −5.31 mV | −3.13 mV |
| offset_trimmed, worst of 100 samples (`comparator`) | ≤ 12 mV | **15.74** (17 over 12) | | |
| offset_sigma (`comparator`) | ≤ 11.6 mV | **17.20** | | |
| trim bench memory faults | printed | 5 of 100 samples | | |
| adc_threshold_error (`adc`) | ≤ 2 mV | **11.23** | | |
| CPU seconds: lane / model (blocks) / adc / trim bench a sample | | 1,434 / 424 (393) / 1,284 / 15.2 | 1,398 / 412 (387) | 1,534 / 406 (377) |

Comparator revision 4 and a ladder with the references at the held common mode were built and drawn on branch rev4
and not landed: the comparator met its own hysteresis, speed, reference-weight and trim rows, and the model met
both lock rows at every corner with it, but its larger input pair takes much of the held difference, so the model's
BER at ff fails (doc/failures.md, kea_cmp).

### The lane in transistors (drawn kea_th and kea_cmp extracted), bench `lane`

The lane starts from the phase, integral, strobe parity and trim codes that the logic found on the model at the
same corner (training on the model's link, export to the lane's word 0).

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| prbs_errors (PRBS7 after the start-of-frame word) | = 0 | 0 | 0 | 0 |
| prbs_bits | ≥ 127 | 127 | 127 | 127 |
| eye_height_mv at kea_th's input | ≥ 100 | 142.3 | 164.4 | 141.5 |
| eye_width_ui | ≥ 0.5 | 0.895 | 0.925 | 0.870 |
| energy_pj_bit (kea_lane, clock buffers included) | ≤ 25 at tt | 7.72 | 6.83 | 8.84 |
| energy_clock_pj_bit (the clock buffers' supply, kea_clkdly included, in the line above) | printed | 2.80 | 2.43 | 3.22 |
| model_gap_pct (model 167.9 / 182.1 / 139.6 mVppd) | ≤ 20 | 17.97 | 10.76 | 1.37 |
| end_code_share (data samples at ±7) | ≤ 0.2 (project row) | 0 | 0 | 0 |
| held pulse: main cursor mV, first pre- / post-cursor % of it | post-cursor ± 10 % (target) | 97.2, +1.1 / −2.3 | 103.8, +1.7 / −3.9 | 88.4, +0.9 / +2.5 |
| setup_a_ps / hold_a_ps (qa at clk_adc's fall; review R2) | ≥ 100 (R2) | 333 / 274 | 595 / 222 | 462 / 339 |
| setup_b_ps / hold_b_ps (qb at clk_adc's rise) | ≥ 100 (R2) | 355 / 293 | 424 / 234 | 428 / 346 |
| CPU seconds, whole bench | ≤ 15 min transistors | **1,233** | **1,209** | **1,350** |

The front end is matched to the channel and to the ADC. kea_term takes the first CTLE stage's input from a tap at 20
of each side's 50 Ω (−8 dB), and the two stages, at 0.42 mA a tail, lift the cascade from −9 dB at DC to about +2 dB at
500 MHz, so channel and front end together are flat to 500 MHz within 3 dB and 8.5 to 8.8 dB down at 1 GHz. A long
run settles at 115 to 118 mV at kea_th's input (98.9 to 130.5 mV at the crossings, `frontend`), inside the ±150 mV
outer thresholds. Before this rework the cascade boosted 18 dB, 93, 49 and 78 % of the data samples were end codes
and the lane took 9.94 pJ/bit at tt (CI run on bd6de6a).

The model's eye at tt stands 18 % above the transistors', close to the row's 20 %. In the transistor eye each T/H's
track start pulls stage 2's output by about 40 mV for 0.1 UI after every sampling edge (the notches of the plot
below), and the model's linear load has no such dip (signoff/pending, lane_th_kickback). The capture margins rest on
kea_clkdly, which lags clk_adc behind the comparators' strobe by 381 / 527 / 278 ps at tt / ss / ff (`clkbuf`),
because the drawn comparator decides a 2 mV input in 534 ps at ss against the 250 ps of the plan (review F1). The
lane is over its 15 CPU-minutes, and in CI eight benches share the cores.

![eye at the ADC input, tt](doc/plots/eye_adc_tt.png) ![channel loss](doc/plots/channel_loss.png)

### The model around the logic, bench `model`

Noise assumed at each decision: 1.76 / 2.18 / 1.86 mV rms at kea_th's input (front end .noise, kT/C and 1 mV rms at
the comparator's input, not measured, referred through the T/H); jitter 1 ps rms a bench phase. The logic runs with
its reset settings: precompensation k = 2, and the loop gain normalised by kea_norm to the detector slope it measures.

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| lock_ui_p100, worst of 32 phases (phases that did not count as locked) | ≤ 3000 | 1,680 (0) | **20000 (11)** | 1,744 (0) |
| lock_ui_m100 | ≤ 3000 | 1,936 (0) | **20000 (7)** | 1,744 (0) |
| errors_p300 / bits_p300 (PRBS31, self-seeded checker) | 0 / ≥ 10⁶ | 0 / 1,020,470 | 0 / 1,020,470 | 0 / 1,020,470 |
| errors_m300 / bits_m300 | 0 / ≥ 10⁶ | 0 / 1,020,466 | 0 / 1,020,466 | 0 / 1,020,466 |
| jitter_ui_rms at +100 ppm | ≤ 0.05 | 0.0079 | 0.0207 | 0.0118 |
| ber_log10 on the decision variable, an estimate with the noise and jitter above (stretch) | ≤ −12 | −127.7 | −126.0 | −13.5 |
| ber_log10_waveform, the analog waveform at the recovered phase (the earlier estimate) | printed | −409 | −310 | −240 |
| cal_fail (project rows cal_fail and cal_fail_tt: the logic's CAL on the measured comparators) | = 0 | 0 | 0 | 0 |
| preset landing at the lane's word 0 (review R5) | ≤ 0.05 UI | +0.017 | +0.026 | +0.007 |
| μ held at 0.5, 0 ppm: μ mean, errors / bits (review R7) | 0 errors | 0.514, 0 / 1,020,464 | 0.532, 0 / 1,020,464 | 0.552, 0 / 1,020,464 |
| μ sweep at 0 ppm, peak to peak, with / without precompensation (review D2) | 0.01 target | 0.117 / 0.141 UI | 0.124 / 0.133 UI | 0.101 / 0.104 UI |
| silent far end: locked while silent / after it starts (case C2) | never / locks | 0 / 1 | 0 / 1 | 0 / 1 |
| PRBS31 with no start word: errors / bits (case C3) | | 0 / 20,470 | 0 / 20,470 | 0 / 20,470 |
| CPU seconds, whole bench (block measurements in it) | ≤ 5 min | 266 (235) | 264 (232) | 269 (245) |

The lock rows are met at tt and ff and missed at ss, where 11 and 7 of the 32 phases lock but then let the phase
cross 0.1 UI, with no symbol or checker error. At ss the outer thresholds sit at ±171.5 mV at kea_th's input against
±139.5 mV at tt (the comparator's reference weight moves with the corner, review D4), so the held signal reaches fewer
codes and the lock point moves more with μ. A word trace shows the failing phases crossing 0.1 UI while the integral
still rings from frequency acquisition in TRACK, and again as the kept norm replaces the acquisition norm. Four
attempts are recorded in doc/failures.md (Model). The held pulse 3 dB larger locks every phase at every corner,
and 3 dB smaller fails at all three (signoff/pending, norm_gain_range).

### The logic

| figure | run | value | bound |
|---|---|---|---|
| failures / cases of the logic's bench (rows rtl_failures, rtl_cases) | `make rtl` (CI) | 0 / 27 | 0 / ≥ 10 |
| planted CAL fault (tests/faults/cal_wrong_way.patch) | on a copy, `python3 benches/rtl/rtl.py` | 22 failures | caught |
| cells, Yosys and ABC on the typical library | `make synth` (CI) | 32,914 | ≤ 20,000 (**missed**) |
| of which the interpolator with its precompensation / kea_norm | `make synth` (CI) | 14,211 / 2,607 | |
| worst setup / hold slack inside the logic, slow and fast libraries, 5 % derate | `make synth` (CI) | +0.126 / +0.139 ns | ≥ 0 |
| setup / hold slack of the comparator outputs into the first flip-flops, with kea_clkdly's delay | `make synth` (CI) | +0.314 / +0.332 ns | printed |
| harness cases on ideal links (tests/cases/README.md) | `python3 tests/cases/run_cases.py` | 60 cases, 0 misses | listed misses |

tests/cases/README.md has the harness cases and loop sweeps, rtl/README.md the registers, formats and rules, and
benches/rtl/README.md the logic bench's cases.

### Planted faults

Each is a patch that signoff applies to a copy of the project, whose first lines say it is a deliberate test bug.
All four were caught in the CI run.

| fault | where | caught by |
|---|---|---|
| CAL's trim search steps the wrong way (tests/faults/cal_wrong_way.patch) | logic | rtl_failures (the logic's bench) |
| kea_cmp's fixed half at twice its units, in its netlist and its drawing (tests/faults/cmp_fixed_half_oversized.patch) | circuit | cmp_trim_cover (the cmp bench): the trim reaches −102 … −105 mV at tt, ss and ff, as every code leaves the comparator above zero (development runs of a patched copy of commit 69aa0f5, before the memory fix); caught in the CI run on f77ef69 |
| kea_th's p-side sampling capacitor with its plates swapped (tests/faults/th_mim_plates_swapped.patch) | layout | lvs (kea_th's configuration) |
| kea_cmp's trim bit 1 varactor drawn on xa, swapped with xa's matching fixed unit (tests/faults/cmp_trim_on_xa.patch) | layout | lvs (kea_cmp's configuration) |

The second circuit fault of the specification is not built yet (signoff/pending). With revision 2 of kea_cmp the
oversized fixed half held four times its units and was aimed at cal_fail on the model; with revision 5 four times
put code 8 beyond the cmp bench's ±480 mV search at ff, where the bench stops and a crash is no catch, so the patch
holds twice the units and is aimed at the trim reach.

### Blocks, one bench a block (schematic)

| block | figure (bench, corner) | value | target (architecture, "Blocks") |
|---|---|---|---|
| channel | SDD21 at 500 MHz, pads excluded (`channel`) | −14.008 dB | −14.0 ± 0.3 dB (project row channel_sdd21) |
| channel | pulse response against the FFT of S21 (`channel`) | 0.026 % of the peak | ≤ 2 % (project row channel_pulse_fft) |
| kea_term | differential resistance tt / ss / ff (`frontend`, b0b3da6) | 99.9 / 109.2 / 91.5 Ω | 100 Ω ± 15 % |
| kea_term | S11 at 1 GHz with the pads, tt (`frontend`, b0b3da6) | −28.7 dB | ≤ −10 dB |
| kea_term | tap at 20 of each side's 50 Ω, tt (`frontend`, b0b3da6) | −7.96 dB | fixed attenuation ahead of the CTLE |
| kea_bias | tail current tt / ss / ff (`frontend`, b0b3da6) | 0.425 / 0.433 / 0.440 mA | ± 15 % |
| kea_ctle | DC gain and peaking at 500 MHz, stage 1 / 2, tt (`frontend`, b0b3da6) | −0.48 / −0.51 dB, 6.0 / 5.0 dB | channel and CTLE flat to 500 MHz |
| kea_ctle | supply current a stage, worst (ff) (`frontend`, b0b3da6) | 0.93 mA | ≤ 2.0 mA |
| front end | cascade from the pads at DC / 500 MHz / 1 GHz, tt (`frontend`, b0b3da6) | −8.95 / +2.02 / +2.69 dB | near −8 dB at DC |
| front end | channel and front end at 500 MHz / 1 GHz against DC, tt / ss / ff (`frontend`, b0b3da6) | −1.5 / −8.5, −0.7 / −8.6, −2.7 / −8.8 dB | flat to 500 MHz, rolling off above |
| front end | run level at kea_th's input, tt / ss / ff / ss −40 °C / ff 1.14 V 125 °C (`frontend`, CI) | 116.8 / 117.7 / 115.3 / 130.5 / 98.9 mV | 95 … 140 mV (project rows run_level, run_level_cold, run_level_hot_low) |
| front end | held pulse: main cursor, first pre- and post-cursor, tt / ss / ff (`model`, b0b3da6) | 97.2 mV, +1.1 %, −2.3 %; 103.8 mV, +1.7 %, −3.9 %; 88.4 mV, +0.9 %, +2.5 % | post-cursor within ± 10 % |
| kea_th | track bandwidth tt / ss (`th`) | 3.52 / 2.42 GHz | ≥ 2 GHz at ss (review R3) |
| kea_th | track bandwidth ss 1.14 V −40 °C (`th`, CI, drawn cells extracted) | **1.69 GHz** | project row th_track_bw_cold |
| kea_th | held-value error at the strobe tt / ss (`th`) | 0.052 / 0.266 mV | ≤ 2 mV (review R1) |
| kea_th | gain into 7 comparators tt / ss (`th`) | 0.774 / 0.766 | ≥ 0.8 (**missed**) |
| kea_th | kickback tt / ss (`th`) | 14.7 / 13.9 mV | ≤ 2 mV (**missed**) |
| kea_th | hold switch after the sampling edge tt / ss (`th`) | 54.0 / 50.5 ps | 50 ± 10 ps |
| kea_adc | 7 thresholds at kea_th's input, tt (`adc`, CI, drawn cells, ladder for g = 1.111) | −149.9, −99.1, −48.7, −2.4, +43.3, +90.1, +139.0 mV | within 2 mV (project row adc_threshold_error: **missed**, 11.0 mV) |
| kea_adc | full scale, tt (`adc`, CI) | 385 mVppd | 400 mVppd ± 10 % (project row adc_full_scale) |
| kea_ladder | string current, tt (`ladder`) | 0.335 mA | ≤ 0.4 mA |
| kea_ladder | kickback error at the strobe, tt (`ladder` / `adc`) | 0.49 / 0.78 mV | ≤ 1 mV (review R9) |
| kea_cmp | decision at 2 mV tt / ss / ff (`cmp`, kea_cmp's configuration, CI, drawn) | 380 / 534 / 272 ps | ≤ 250 ps (**missed**) |
| kea_cmp | decision at 2 mV, ss 1.14 V −40 °C (`cmp`, CI) | **no decision** | project row cmp_decision_cold |
| kea_cmp | clock-to-q min (ff) / max (ss) (`cmp`, kea_cmp's configuration, CI, drawn) | 115 / 534 ps | printed (flow/kea_rx.sdc: 111 / 531 ps, the run before the bench clock) |
| kea_cmp | energy a decision, tt / ss / ff (`cmp`, CI, drawn) | 149 / 128 / 172 fJ | ≤ 60 fJ (**missed**) |
| kea_cmp | trim step and range, tt / ss / ff (`cmp`, CI, drawn) | 5.77 / 6.07 / 6.20 mV, monotonic; −49.8 … +36.7, −52.3 … +38.8, −54.1 … +38.9 mV | ± 35 mV at every corner |
| kea_cmp | hysteresis at code 8, tt / ss / ff (`cmp`, CI, drawn) | −2.66 / +6.09 / −3.13 mV | ≤ 1 mV (**missed**) |
| kea_clkbuf | d (out to outd), both main phases and edges, tt / ss / ff (`clkbuf`) | 128–134 / 126–133 / 123–132 ps | 100 … 150 ps |
| kea_clkbuf_early | early lead after buffering tt / ss / ff (`clkbuf`) | 53.8 / 50.6 / 55.3 ps | 50 ± 10 ps |
| kea_clkbuf, kea_clkbuf_early | skew within each phase pair, tt / ss / ff (`clkbuf`) | 1.70 / 2.50 / 1.26 ps | ≤ 3 ps |
| kea_clkbuf, kea_clkbuf_early | energy, all four on the lane's loads, tt (`clkbuf`) | 2.46 pJ/bit | ≤ 2.5 (budget) |
| kea_clkbuf, kea_clkbuf_early | 20–80 % edges at out / outd, tt / ss / ff (`clkbuf`) | 66 / 66, 93 / 85, 51 / 52 ps | printed |
| kea_clkdly | capture delay c180d to clk_adc, rise / fall, tt / ss / ff (`clkbuf`) | 381 / 381, 539 / 516, 276 / 279 ps | printed (review R2) |
| kea_clkdly | energy on clk_adc's 10 fF, tt (`clkbuf`) | 0.099 pJ/bit | printed |
| kea_clkdly | 20–80 % edge at clk_adc, tt / ss / ff (`clkbuf`) | 76 / 115 / 57 ps | printed |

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

A decision is one 1 GHz cycle, 30 to 33 of them a sample, and the clock is a bench phase behind 100 Ω. The CI run
on the drawn kea_cmp with its reference-gate reservoirs and its fingers merged printed (summarised by
benches/cal_summary.py, the second half of `make cal`):

| figure | row | value |
|---|---|---|
| offset_trimmed_mv, worst of 100 samples | ≤ 12 | **13.32** (sample 1, code 2); 18 samples over 12 |
| offset_raw_mv, sigma of 100 samples | ≤ 11.6 | **16.84** (mean −0.41, −30.0 … +30.0) |
| codes picked (code: samples) | | 2: 5, 3: 1, 4: 8, 5: 17, 6: 8, 7: 6, 8: 7, 9: 7, 10: 13, 11: 22, 12: 3, 13: 2, 14: 1 |
| fifth block run / end-code fail | | 0 / 0 |
| samples with a memory fault (steps) | 0 | **99 (140)** |
| bench_cpu_s a sample, mean / max | ≤ 5 (review P1) | **5.21 / 6.30** |

Both rows are missed, and the comparator's memory is why. Before the reservoirs (make cal on commit fa08b7e) the
reference gates in cal were held only by the 1 µm NMOS cal switches, the strobe pumped them by about 0.4 V, and the
threshold at code 8 moved by ±12.9 mV with the last decision: 26.68 mV worst trimmed, σ 27.1 mV, memory faults in
97 samples. With the reservoirs what remains is the comparator's own hysteresis (−2.66 mV on the cmp bench at tt,
review F1), and the samples over 12 mV end on its pattern. On Magic's netlist of one device a finger the same run
gave 13.32 mV worst, 19 samples over 12 mV and a sigma of 15.48 mV (commit fcfec9c): the kit draws one width and
length deviation for a device of m copies, so the merged netlist's sigma is somewhat pessimistic. A copy of the bench with `cal` held
low, run before the reservoirs (a diagnostic run of the same 100 samples, not kept in the tree), gave 6.45 mV worst
trimmed and a sigma of 9.94 mV.
### Drawn cells, `make layout`

kea_th and kea_cmp are drawn in Magic by layout/draw.tcl from the kit's device generators, with the paint and
vias written out in the script. kea_th's transistors stand in one column, with Metal2 straps to one Metal3 track a
net, and its two cap_cmim beside the bottom-plate switches. kea_cmp (revision 5) is placed by hand in rows, with
its xb half the mirror image of its xa half. Each pair of 4 µm inputs shares one drain column beside the 8 µm tail,
xa and xb rise on Metal2 to the latch NMOS, the 0.5 µm trim varactors stand up to four to a finger with the cal half
units innermost, and the PMOS row (precharge, loads, inverters, reference switches) and the output stage follow
above, with the reference gates' MIM reservoirs over the outer ends. san and sbn rise on their own Metal3 columns
away from oa and ob. Metal2 runs across the rows and Metal3 along them. `make layout` then extracts both cells itself (layout/extract.tcl: Magic, capacitance only, the
cell flattened) and merges parallel fingers into one device of m copies (layout/merge_fingers.py, with its tests in
`make layout-test`), which cut the lane's run time by a third with the same figures. Each cell has its own
configuration (signoff/kea_th.toml, signoff/kea_cmp.toml) with its locked row, and every configuration simulates
that netlist (`extracted`), which signoff's LVS matches against the schematic.

| figure | kea_th | kea_cmp |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 errors |
| LVS, Magic and netgen | match (32 devices; 101 fingers drawn) | match (44 devices after the merge) |
| area (bounding box) | 7,906 µm² | 490 µm² |
| wiring capacitance, extracted (C only) | 485 fF | not summed for revision 5 (revision 2: 50.9 fF) |
| wiring on the critical nets | outp 33.3 fF, outn 27.9 fF | xa 5.59, xb 5.55, oa 4.82, ob 4.88 fF (first drawing of revision 5) |
| row, tt / ss / ff | track_bw_ghz 3.29 / 2.27 / 5.18 (≥ 2.0, **met**) | decision_ps 326 / 476 / 233 (≤ 250, **missed**) |
| the same on the schematic without wire loads | | decision_ps 272 / 391 / 201 |
| trim reach either side at tt, extracted | | 54.4 mV in 7.52 mV steps |
| gain through kea_th into its comparators, tt / ss / ff (model bench, both cells extracted) | 0.720 / 0.707 / 0.701 (0.781 on the schematics) | |
| layout fault planted, caught by | p-side capacitor's plates swapped: lvs | trim bit 1's varactor swapped onto xa: lvs |

kea_th's figures are from the CI run on commit bd6de6a; kea_cmp's DRC, LVS, area, row and gain figures are from the
CI run on f77ef69 (`signoff run signoff/kea_cmp.toml` after `make layout`, and the model bench), its per-net wiring
from the extracted netlist of revision 5's first drawing (before san's column moved), and its schematic decision
times from `signoff sim signoff/kea_strobe.toml cmp --schematic` on the schematic. kea_th's held nodes still carry the wiring of its column. The pictures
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
`make cal-test`, `make lane-test` and `make frontend-test` run the short tests of the trim, lane and front-end benches' own measurements (CI runs all three). `make layout` draws kea_th and kea_cmp in Magic into
build/layout/ and extracts them there with their fingers merged (CI runs it before signoff), and `make layout-png` makes the pictures doc/layout_kea_th.png and
doc/layout_kea_cmp.png from them. `make budget` is not built yet and says so.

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
trim bench (gen_cal_cases.py, cal_samples.txt); tests/ the short tests of the lane and trim benches' own
measurements (test_lane.py, test_comparator.py); tests/faults/ the planted bugs; layout/ the drawing script of kea_th
and kea_cmp and the pictures' generator; signoff/ the configurations (the lane's, and kea_th's and kea_cmp's as
drawn), the locked limits and the pending list; doc/ the design review table
(design_review.rst), design failures (failures.md), the crossed corners, the lane's step study and plots.
