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
│ kea_term ─► kea_ctle ─► kea_ctle2 ┬─► kea_th A (clk0, clk0_e)    ─► 7 × kea_cmp ─► qa[6:0]│
│ tap at 0.4   stage 1    stage 2   └─► kea_th B (clk180, clk180_e) ─► 7 × kea_cmp ─► qb[6:0]│
│ kea_bias ─► tails      kea_ladder: 7 thresholds 0, ±54, ±109, ±163 mV ─► 14 × kea_cmp     │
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

Every figure in this section was printed by the CI run of `bash .ci/run` on a clean clone of commit aa070ec
(exit 0, SIGNOFF OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 2,910 s wall on 8 cores), unless its
line names another run. The benches simulate kea_th and kea_cmp extracted from their drawings
(capacitance only, parallel fingers merged) and the other leaf cells as schematics with estimated wire loads: the
column "from" says "extracted" for such a netlist, "schematic" where no drawn cell is in the bench, and "model" for
the real-number model around the unmodified logic. A figure in bold misses its bound, and every such row stands in
[signoff/pending](signoff/pending) with its reason and its attempts, as does every part not built yet.

| row or figure | bench | from | bound | tt | ss | ff |
|---|---|---|---|---|---|---|
| prbs_errors of prbs_bits, PRBS7 after the start-of-frame word, five launches of the far end | `lane` | extracted | 0 of ≥ 127 | 0 of 635 | 0 of 635 | 0 of 635 |
| eye_height at kea_th's input, worst of the five launches (its ADC clock phase) | `lane` | extracted | ≥ 100 mVppd | 288.9 (0.815 UI) | 291.3 (0.475 UI) | 241.0 (0.795 UI) |
| eye_width, worst of the five launches | `lane` | extracted | ≥ 0.5 UI | 0.910 | 0.875 | 0.910 |
| energy, kea_lane with its clock buffers, at the lane's own launch | `lane` | extracted | ≤ 25 pJ/bit at tt | 9.15 | 8.21 | 10.37 |
| model_agreement on eye height, the largest gap of the five launches (the model's eye there, its phase) | `lane` | extracted, model | ≤ 20 % | 3.24 (298.6 mVppd, 0.755 UI) | 4.26 (299.3, 0.795 UI) | 4.08 (251.7, 0.775 UI) |
| the model's eye at kea_th's input, worst of 20 ADC clock phases (without the track start) | `lane` | model | printed | 262.9 (326.6) | 279.1 (339.0) | 251.8 (299.1) |
| capture setup / hold, A and B, worst of the five launches (review R2) | `lane` | extracted | ≥ 100 ps (target) | 418 / 297, 369 / 289 | 404 / 238, 370 / 175 | 221 / **24**, 452 / 349 |
| data samples at code ±7, the lane's own launch (printed, no row) | `lane` | extracted | | 0.77 | 0.46 | 0.10 |
| lock_p100 / lock_m100, worst of 32 phases | `model` | model | ≤ 3,000 UI | 1,360 / 1,552 | 1,424 / 1,552 | 2,256 / 1,936 |
| the same with the held pulse × 0.79 (lock_*_low) | `model` | model | ≤ 3,000 UI | 1,936 / 1,808 | 1,872 / 1,680 | **20,000 / 20,000** (3 / 1 phases) |
| the same with the held pulse × 1.26 (lock_*_high) | `model` | model | ≤ 3,000 UI | 1,744 / 1,680 | 1,488 / 1,680 | 1,616 / 1,552 |
| errors_p300 / bits_p300, errors_m300 / bits_m300 | `model` | model | 0 / ≥ 10⁶ | 0 / 1,020,470, 0 / 1,020,466 | the same | the same |
| jitter, recovered phase at +100 ppm | `model` | model | ≤ 0.05 UI rms | 0.0037 | 0.0072 | 0.0053 |
| noise and jitter the model assumes at each decision | `model` | extracted | printed | 1.22 mV, 1 ps | 1.42 mV, 1 ps | 1.10 mV, 1 ps |
| ber_estimate on the decision variable (stretch) | `model` | model | ≤ −12 | −1,366.8 | −1,913.3 | −2,144.2 |
| cal_fail, the logic's CAL on the measured comparators | `model` | model | 0 | 0 | 0 | 0 |
| run_ratio, long run over the ADC's outer threshold (212.4 / 212.9 / 210.0 mV over 162.5 / 146.5 / 184.5 mV) | `model` | schematic, extracted | 1.1 … 1.5 | 1.31 | 1.45 | 1.14 |
| run_level, a long run at kea_th's input (crossings: ss 1.14 V −40 °C, ff 1.14 V 125 °C) | `frontend` | schematic | 179 … 251 mV (crossings 169 … 266) | 212.4 | 212.9 (240.8) | 210.0 (177.1) |
| ctle2_compression, 1010 at 500 MHz at the run level against a tenth (crossings) | `frontend` | extracted | ≤ 0.5 dB | 0.207 | 0.154 (0.375) | 0.209 (0.097) |
| CTLE supply current, the larger stage (crossings) | `frontend` | schematic | ≤ 2.0 mA | 1.35 | 1.32 (1.02) | 1.45 (1.72) |
| held pulse: main cursor, first pre- / post-cursor | `model` | extracted | post-cursor within ± 10 % (target) | 189.8 mV, +1.9 / −3.0 % | 199.5 mV, +2.6 / −2.3 % | 174.6 mV, +1.6 / −0.8 % |
| stage 2's curve S·tanh(x/S) at kea_th's input, S | `model` | extracted | printed | 669 mV | 779 mV | 631 mV |
| adc_full_scale | `adc` | extracted | 360 … 440 mVppd | 434.4 | 393.2 | **494.7** |
| adc_threshold_error against each threshold's share of full scale | `adc` | extracted | ≤ 2 mV at tt | **3.03** | | |
| model_thr_gap, the model's seven thresholds against the adc bench's | `adc` | extracted | ≤ 2 mV | 1.49 | **2.52** | **2.10** |
| kea_cmp decision on 2 mV at mid code (kea_cmp's row; ss −40 °C: 434 ps) | `cmp` | extracted | ≤ 250 ps | **326** | **476** | 233 |
| cmp_decision_eval, the same inside the evaluate phase | `cmp` | extracted | ≤ 450 ps | 326 | **476** | 233 |
| cmp_hysteresis (ss −40 °C: 0.16 mV) | `cmp` | extracted | ≤ 1 mV | 0 | 0.39 | 0 |
| cmp_ref_weight (ss −40 °C: 0.997) | `cmp` | extracted | 0.95 … 1.05 | 0.982 | 0.990 | 0.979 |
| cmp_trim_cover, the trim's reach either side of code 8 (ss −40 °C: 35.1 mV) | `cmp` | extracted | ≥ 35 mV | 54.4 | 50.7 | 61.9 |
| kea_cmp noise at its input / energy a decision | `cmp` | extracted | printed | 0.51 mV / 209 fJ | 0.63 mV / 187 fJ | 0.43 mV / 237 fJ |
| kea_th track bandwidth into 7 comparators (kea_th's row; ss 1.14 V −40 °C: **1.69 GHz**, th_track_bw_cold) | `th` | extracted | ≥ 2.0 GHz | 3.29 | 2.27 | 5.18 |
| offset_trimmed, worst of the 100 mismatch samples | `comparator` | extracted | ≤ 12 mV | **21.91** (22 over 12) | | |
| offset_sigma before trim | `comparator` | extracted | ≤ 11.6 mV | **15.65** | | |
| rtl_failures / rtl_cases | `rtl` | RTL | 0 / ≥ 10 | 0 / 27 | | |
| synth_cells, Yosys and ABC on the typical library | `synth` | netlist | ≤ 20,000 | **32,914** | | |
| synth setup / hold slack, slow and fast libraries, 5 % derate | `synth` | netlist | ≥ 0 ns | +0.126 / +0.139 | | |
| channel SDD21 at 500 MHz / pulse against FFT | `channel` | bench trace | −14 ± 0.3 dB / ≤ 2 % | −14.008 / 0.026 % | | |
| DRC and LVS of kea_th and kea_cmp | drawn cells | layout | 0 errors, match | 0, match (32 and 44 devices) | | |
| CPU seconds: lane / model (its block measurements) / adc / frontend / cmp | | | ≤ 900 / 120 / 600 (budgets) | **3,559** / 623 (**609**) / **699** / 123 / 168 | **3,555** / 628 (**614**) / **688** / 121 / 189 | **3,740** / 796 (**784**) / **849** / 123 / 172 |
| CPU seconds: trim bench a sample, mean / max; rtl; synth | | | ≤ 5 a sample | **8.2 / 10.5**; 67; 53 | | |

The lane carries PRBS7 error-free through the channel at every launch and corner with the presets from the model. The
model meets lock_p100 and lock_m100 at every corner, and the ±2 dB lock rows at tt and ss. A long run now settles at 1.14
to 1.45 times the ADC's outer threshold at kea_th's input, about 5 dB above the earlier front end, which put the
data samples on the ±100 mV thresholds (review E1). Now 77 % of the lane's data samples at tt fall on the end codes.
Stage 1 (kea_ctle) has a 75 Ω common-mode resistor and 672 Ω loads, and stage 2 is a cell of its own (kea_ctle2)
with 0.66 mA tails and 571 Ω loads, sized for the current into the ADC's sampling capacitors on a 1010 at the run level.
The lane runs at five launches of the far end, its own phase of the ADC clock (0.475 UI) and 0.755 to 0.815 UI,
where each T/H's track start pulls kea_ctle2's output near the eye's centre and closes the eye at ff by 14 %. The
model applies stage 2's measured curve and carries the track starts at the lane's clock phase, fitted from
kea_lane with its clocks running and held, so its eye agrees with the transistors' within 4.3 % at every launch
and corner. Over 20 phases of the clock the model's eye is lowest at phases the lane does not run at tt and ss
(signoff/pending, lane_phase_cover). Its thresholds come from a servo through the T/H with both interleaves'
comparators deciding, as in the lane, and agree with the adc bench's within 1.49 mV at tt and within 2.52 and
2.10 mV at ss and ff.

At ff the ADC's full scale (494.7 mVppd, beyond its 440 mVppd bound) puts the long run at 1.14 times its outer
threshold, so with the front end 2 dB low 3 and 1 of 32 phases do not lock there. The lock window of `make
lock-window` spans −3.5 … +4.0 dB at tt, −4.0 … 0 dB at ss and −1.0 … +4.0 dB at ff (model/README.md). The other
rows in bold belong to the comparator (its trimmed offset, its raw sigma and its decision at ss), kea_th's track
bandwidth at ss −40 °C, the ADC's thresholds and the logic's size; signoff/pending gives each reason and the attempts in doc/failures.md.

The planted faults are patches that signoff applies to a copy, each opening with a line that says it is a
deliberate test bug. All four were caught in the CI run on aa070ec:

| fault | where | caught by |
|---|---|---|
| CAL's trim search steps the wrong way (tests/faults/cal_wrong_way.patch) | logic | rtl_failures (the logic's bench) |
| kea_cmp's fixed half at twice its units, in its netlist and drawing (tests/faults/cmp_fixed_half_oversized.patch) | circuit | cmp_trim_cover (the cmp bench) |
| kea_th's p-side sampling capacitor with its plates swapped (tests/faults/th_mim_plates_swapped.patch) | layout | lvs (kea_th's configuration) |
| kea_cmp's trim bit 1 varactor drawn on xa (tests/faults/cmp_trim_on_xa.patch) | layout | lvs (kea_cmp's configuration) |

The second circuit fault is not built yet (signoff/pending).

kea_th and kea_cmp are drawn in Magic by layout/draw.tcl from the kit's device generators (`make layout`), extracted
with capacitance only and their parallel fingers merged (layout/merge_fingers.py). kea_th stands in one column of
transistors with Metal2 straps to a Metal3 track a net and its two MIM capacitors beside the bottom-plate switches
(7,906 µm²). kea_cmp revision 5 is placed by hand in rows, its xb half the mirror of its xa half (490 µm²).

![kea_th](doc/layout_kea_th.png) ![kea_cmp](doc/layout_kea_cmp.png) ![eye at the ADC input, tt](doc/plots/eye_adc_tt.png)
![eye at the ADC input, ff, launched 320 ps late](doc/plots/eye_adc_ff_late320.png)

The eyes were plotted by benches/plot_eye.py, at tt from a development run of the lane bench on 93ccbd0 at the lane's
own launch, whose figures equal those of that launch in the later runs, and at ff from the launch 320 ps late of the
development run on ead3f8f, the worst of its five launches. The channel's loss (doc/plots/channel_loss.png,
benches/plot_channel.py) is the bench trace's.
Older results, with the runs that printed them, are kept in doc/failures.md ("Results of earlier CI runs").

## Commands

    make lane                 # the whole lane at one corner (CORNER=tt by default; CORNER=ss, CORNER=ff)
    signoff run signoff/kea_strobe.toml   # the test command: every check (also `make test`; CI runs it)

Both install the benches' Python packages first (requirements.txt, once a clone). `make model CORNER=…` runs the
model bench, `make rtl` the logic's bench, `make synth` the logic's synthesis and timing, `make rx-cases` the harness
cases, `make crossed` the crossed corners, and `make channel|frontend|cmp|th|adc|clkbuf|ladder CORNER=…` one block
bench. `make cal` runs the trim bench over the 100 mismatch samples at tt on two cores (about 4.5 minutes) and
prints a summary, `make cal-cases` regenerates the logic's CAL cases from it (tests/cases/README.md), and
`make cal-test`, `make lane-test`, `make frontend-test`, `make servo-test` and `make lock-window-test` run the short
tests of the benches' own measurements (CI runs them). `make lock-window` runs the model bench at tt, ss and ff and
then its lock case from −4 to +4 dB of the front end's gain in 0.5 dB steps (model/README.md has its results).
`make layout` draws kea_th and kea_cmp in Magic into build/layout/ and extracts them there with their fingers merged
(CI runs it before signoff), and `make layout-png` makes the pictures doc/layout_kea_th.png and doc/layout_kea_cmp.png
from them. `make budget` is not built yet and says so.

## What the project needs

- **signoff**, the project's sign-off tool (on PATH on the project's machines). Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.
  signoff/kea_strobe.limits.toml is the specification's locked copy; signoff/kea_strobe.toml adds the cells and benches.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models), Verilator 5, Icarus Verilog (the reset
  test), Yosys (read_slang) and OpenROAD's `openroad` and `sta` with the kit's standard-cell libraries under
  `$FLOW_HOME` (make synth), Magic and KLayout (make layout, the layout pictures), Python 3 with numpy, scipy and
  matplotlib (requirements.txt).

## Layout of the repository

circuits/ one leaf cell a file (kea_term, kea_bias, kea_ctle, kea_ctle2, kea_th, kea_cmp, kea_ladder, kea_clkbuf,
kea_clkbuf_early, kea_clkdly) and the parents kea_frontend, kea_adc, kea_lane, which decks `.include`; benches/ the command benches (Python driving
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
