# Real-number model of the link

kea_link.sv models the far end, the channel and the front end up to the comparator outputs, as real numbers in
SystemVerilog. The logic around it, kea_rx, runs unmodified. The model follows the architecture's equations.

    y(t)  = sum over n of a_n p(t - n UI)
    t_k   = k Ts / (1 + ppm) + phi0 + d_clk + j_k,    Ts = UI / 2
    v_k   = S tanh(g · 1000 y(t_k) / S)
    q_i,k = 1 when v_k + n_k > thr_i + trim_mv[code_i]

- a_n is +1 or −1 for bit n of the far end's pattern, and 0 while the far end is silent. Bit n is launched at
  n·UI. Before bit 0 the far end idles at a 0 (a_n = −1), as the bench's TX does.
- p is `held_v` of the parameter file: the pulse response of the TX, channel, pads, termination, both CTLE
  stages and the T/H's track response, referred to kea_th's input. It is linearly interpolated between its grid
  points, and it is zero outside them.
- Sample k is taken at t_k in far-end time (ps from the launch of bit 0). Even k are interleave A (adc_a), odd k
  interleave B (adc_b). Clock cycle (line) L of clk_adc carries samples 2L and 2L + 1. ppm > 0 means the ADC clock
  is faster than the far end. clk_adc itself stays at exactly 1 ns in simulation time, so the ppm lives only in
  t_k.
- S is `stage2_sat_mv` of the parameter file: the second CTLE stage's large-signal curve at kea_th's input,
  fitted at the corner from its 500 MHz compression at two drive levels. g is +held_scale (1 by default), the
  front end's gain against the one measured, used to find the lock window. The development files set S = 10⁶ mV,
  so their front end is linear.
- j_k is Gaussian with σ = `jitter_ps_rms`, and n_k is Gaussian with σ = `noise_mv_rms`. Each sample draws one
  of each, in that order, and n_k is shared by the sample's 7 comparators. The numbers come from a xorshift64
  generator with a Box–Muller transform written in the model, so Verilator and Icarus give the same samples (a
  20-line run of kea_link alone printed the same codes, sample times and held values in Icarus 13.0 and Verilator
  5.046).
- Comparator i of A uses thr_mv[i] and trim[4i+3:4i], and B's comparator i uses thr_mv[7+i] and
  trim[4(7+i)+3:4(7+i)]. With `cal` high, y is 0 and cal_off_mv[i] takes the place of thr_mv[i].
- A's code changes on the rising edge of clk_adc and is captured by kea_rx on the falling edge. B's code changes
  on the falling edge and is captured on the next rising edge.

## Ports

| port | dir | meaning |
|---|---|---|
| clk_adc | in | kea_rx's clk_adc (1 GHz) |
| trim[55:0] | in | kea_rx's trim output, 4 bits a comparator |
| cal | in | kea_rx's cal output |
| adc_a[6:0] | out | A's thermometer, bit i from comparator i |
| adc_b[6:0] | out | B's thermometer |

## Plusargs of the link

kea_model_tb's cases set the ppm, phi0 and the pattern themselves, so of these only +params, +seed and the
overrides of noise and jitter reach them. The others serve other testbenches.

| plusarg | default | meaning |
|---|---|---|
| +params=FILE | required | parameter file (below) |
| +seed=N | 1 | seed of the noise and jitter generator |
| +ppm=X | 0 | ADC clock offset in ppm |
| +phi0_ps=X | 0 | phi0: time of sample 0 (line 0's A sample), before d_clk, after the launch of bit 0 |
| +pattern=NAME | lane | lane, lane_long, prbs7 or prbs31 |
| +lane_prbs_bits=N | 127 | PRBS7 bits of the lane pattern before its idle |
| +silence_ui=N | 0 | far-end bits 0 … N−1 are silent; the pattern starts after them |
| +noise_mv_rms=X, +jitter_ps_rms=X | the file's | overrides, for development only |
| +held_scale=X | 1 | g: the held pulse times X ahead of stage 2's curve (the model bench's ±2 dB lock rows, make lock-window) |

Patterns:

- **lane**: 24 bits 1010… (first bit 1), the start-of-frame word 11110000, PRBS7 (x⁷ + x⁶ + 1, seed all
  ones, b = s[6] ^ s[5], s = {s[5:0], b}) for lane_prbs_bits bits, then idle 1010…
- **lane_long**: the same, with PRBS7 that never stops (the training pattern of the lane).
- **prbs7**, **prbs31**: continuous, with no start word (PRBS31: x³¹ + x²⁸ + 1, seed all ones, b = s[30] ^ s[27]).

## Control from a testbench

The model reads its plusargs at time 0, so a testbench waits 1 ps before it calls these. The instance name
below is `link`.

| task, function or variable | meaning |
|---|---|
| `link.set_line0(phi, next = 0)` | the far end restarts its pattern at bit 0, and the next rising edge of clk_adc begins line `next`; sample 0 (line 0's A sample) is at phi + d_clk. kea_model_tb calls `set_line0(phi, -7)` on the falling edge of clk_word before the write of kea_rx's run bit, so line 0 is the first line of word 0 (rtl/README.md, "Clocks, reset, word 0"), and it checks that word 0 holds lines 0…7. |
| `link.set_ppm(x)` | a new ADC clock offset from the next A sample on; the sample times stay continuous |
| `link.silent = 1` / `0` | far-end bits sent while it is set are silent (a_n = 0) |
| `link.set_pattern(name)`, or `link.pattern = name` | another pattern, from the next bit the far end sends |
| `link.sample_time(s)` | jitter-free far-end time (ps) of the fractional sample position s, counted from sample 0; valid after the last set_ppm |
| `link.symbol(n)` | a_n of a bit already sent, the last 16,384 bits are kept |
| `link.wave(t)` | noise-free held voltage (V) at far-end time t |
| `link.eye_centre_ps` | decision time after a bit's launch: the mean zero crossing of a noise-free PRBS7 waveform plus UI/2, taken within half a UI of the pulse's peak |
| `link.crossing_ps` | that mean crossing, modulo one UI |
| `link.line` | the current line (clk_adc cycle from line 0) |
| `link.ui_ps`, `link.noise_mv_rms`, `link.jitter_ps_rms`, `link.dclk_ps`, `link.thr_mv[i]`, `link.cal_off_mv[i]`, `link.trim_mv[c]` | the parameters in use |

## Parameter file

Plain text, one `key value [value ...]` a line, and `#` starts a comment. The model fails on an unknown key, a
missing key, a key given twice, a value that is not a number, and a line with too few or too many values.

| key | values | meaning |
|---|---|---|
| corner | 1 | tt, ss, ff, or a case name |
| ui_ps | 1 | far-end unit interval |
| pulse_dt_ps | 1 | grid step of the two pulse responses |
| pulse_t0_ps | 1 | time of the first entry after the launch of the symbol's leading edge |
| pulse_v | ≥ 2 | pulse response at kea_th's input (V), for one isolated +1 symbol |
| held_v | ≥ 2 | the same through the T/H's track response: what the comparators sample |
| thr_mv | 14 | thresholds at trim code 8, A's comparators 0…6 then B's |
| cal_off_mv | 14 | threshold of each comparator with cal high, at code 8 |
| trim_mv | 16 | threshold shift of code c against code 8 (trim_mv[8] = 0) |
| noise_mv_rms | 1 | Gaussian noise at each decision at kea_th's input: the front end's .noise, kT/C of Cs, and kea_cmp's own .noise over its integration time (benches/cmpnoise.py) referred by the threshold map |
| jitter_ps_rms | 1 | random jitter of a sampling instant |
| dclk_ps | 1 | delay from a bench early phase's falling edge to the T/H's sampling instant |
| th_gain, th_bw_ghz | 1 each | T/H gain and track bandwidth, for the record |
| stage2_sat_mv | 1 | S of stage 2's curve S tanh(x/S) at kea_th's input (mV), positive |

All voltages are referred to kea_th's input. The development files come from tests/cases/gen_params.py
(a one-pole link and a peaked CTLE-like link), and benches/modelblocks.py writes the files of the corners.

## Testbench and runner

kea_model_tb.sv connects kea_link to the unmodified kea_rx, writes kea_rx's registers through its register port
and measures. Every case starts kea_rx from reset, writes the registers, starts the model's line 0 at word 0, and
then sets the run bit.

The testbench knows the far end's true timing. For every NCO word it takes the word's phase s0, step offset e and
strobe parity from kea_rx (dut.s0, dut.e, dut.par, dut.nslots, sampled when the NCO takes the word). Symbol slot j
of word w sits at the sample position s = 16w + s0 + j(1 + e), and `link.sample_time(s)` gives its far-end time t.
With D the eye centre (`link.eye_centre_ps`), x = (t − D)/UI, the slot decides bit n = round(x), and its phase
error is x − n. The recovered symbols (dut.sym, dut.nsym) are matched word by word with these slots, in order,
and compared with a_n. The testbench stops with an error if a word's symbol count differs from its slot count or if
word 0 does not hold lines 0…7 of the model.

`model/run_model.sh +params=FILE [+case=NAME] [plusargs]` builds the model with Verilator into build/model/ when a
source has changed (runs side by side share the build under a lock), runs each case as its own process (all of
them by default) and prints every figure as a `name = value` line, then `cpu_s_CASE`, the case's user and system
CPU seconds. It exits non-zero when the build or a case fails to run (a fatal error, a malformed parameter file,
the alignment checks above). A figure that misses its limit is printed, and is not a failure of the runner.

| plusarg | default | meaning |
|---|---|---|
| +case=NAME | all | one case of the table below, or all |
| +seed=N | 1 | noise and jitter seed |
| +ppm=X | the case's | ADC clock offset; lock and ber run both signs when it is not given |
| +kp_acq=, +ki_acq=, +kp_trk=, +ki_trk= | the register reset values | loop gain shifts, each pair given together |
| +precomp=K | the register's reset value | precompensation strength k into PRECOMP (0x2B); 0 sets CTRL[5], the plain parabola |
| +train_words=N | 256 | ACQUIRE length in NCO words in training mode (mu_sweep) |
| +lock_thr=N, +min_trans=N | the register reset values | lock rule |
| +det_norm=N | the register reset value | DET_NORM (0x28), the norm until kea_rx's first measurement |
| +norm_target=N | the register reset value | NORM_TARGET (0x29); 0 keeps DET_NORM throughout |
| +bound_ui=N | 20000 | the longest wait for lock, in UI |
| +hold_ui=N | 2000 | UI a lock must hold (phase within 0.1 UI, no wrong symbol) to count |
| +bits=N | 1000000 | bits of the ber and mu_hold cases |
| +jitter_ui=N | 100000 | UI of the jitter case |
| +silent_ui=N | 10000 | silent UI of the silent case |
| +t_tx0_ps=X, +t_a0_ps=X | 1000, 3000 | export: launch of bit 0 in the lane deck's time, and the bench clk0_e falling edge whose sample is the lane's code line 0 (before d_clk); phi0 = t_a0 − t_tx0 |
| +export_words=N | 8000 | export: the NCO word whose grid is exported (N of the fit); 3,000 words left the fit short enough on the peaked link to miss word 0 by 0.27 UI |
| +preset_phase=, +preset_integral=, +preset_parity=, +preset_trimI= | from an export run | preset_landing on given presets |
| +out=PREFIX | none | lock: one file a sign, PREFIX_p100.txt, with each starting phase |
| +trace=FILE | none | a line for every NCO word: state, s0, integral, parity, slots, phase error, locked, the norm in force |

## Cases

| case | run | figures |
|---|---|---|
| cal | normal mode, 0 ppm, until ACQUIRE | cal_done, cal_fail, trim0…trim13, cal_residualI_mv (cal_off + trim shift of the code found) |
| lock | normal mode, PRBS7, 32 phases phi0 = i/32 UI at +100 and −100 ppm | lock_ui_p100, lock_ui_m100 (worst of 32), lock_fails_*, one line a phase |
| ber | normal mode, PRBS31, ±300 ppm, +bits after lock | errors_p300, bits_p300, errors_m300, bits_m300 (kea_rx's checker), truth_errors_*, truth_bits_* (the testbench's), ber_log10_p300, ber_log10_m300, ber_log10 (the larger), and the noise, jitter and ADC step it assumes |
| jitter | normal mode, PRBS31, +100 ppm, 500 words after lock then +jitter_ui UI | jitter_ui_rms, jitter_phase_mean_ui, jitter_det_norm (the norm in force at the end), noise_mv_rms, jitter_ps_rms, ber_log10_waveform |
| export | normal mode, the lane's pattern with endless PRBS7 and the lane's timing | preset_phase, preset_integral, preset_parity, trim0…trim13, phase_rms_ui, export_phase_err_ui |
| preset_landing | export, then a preset start on the lane's pattern | preset_landing_ui, preset_landing_vs_train_ui, the checker's errors, bits and SOF |
| mu_hold | 0 ppm, PRBS31, phi0 set so that the symbol slots sit at μ = 0.5 | mu_hold_mu_mean, mu_hold_errors, mu_hold_bits |
| mu_sweep | training mode, 0 ppm, PRBS7, 16 phases over one UI, with the precompensation in force and then with CTRL[5] set | mu_sweep_I_mu, mu_sweep_I_bias_ui, mu_bias_max_ui, mu_bias_pp_ui, and the same as mu_uncomp_* |
| silent | normal mode, +100 ppm, silent far end for +silent_ui UI, then PRBS7 | silent_locked (during the silence), silent_then_locked, silent_lock_after_data_ui |
| prbs31_seed | normal mode, +100 ppm, PRBS31 with no start word, 20,000 UI after lock | prbs31_errors, prbs31_bits, prbs31_reseeds |

- **Lock** is counted from the first word in ACQUIRE to the rise of `locked`, in UI of the far end. It counts only
  when, from that rise on for +hold_ui UI, every symbol slot stays within 0.1 UI of the eye centre, no symbol is
  wrong, and kea_rx's checker has compared bits with no error. A phase with no such lock within +bound_ui UI prints
  −1, and then lock_ui is the bound, so the worst of 32 fails rather than leaving the phase out.
- **Jitter** is the rms of the symbol slots' phase error about its mean, over the symbols after the settling words;
  the mean, against the eye centre, is printed beside it.
- **ber_log10** (ber case) is log10 of the mean over the decisions after lock of Q(a_n·y/σ_y), taken on the decision
  variable: y is the symbol's interpolant of 3-bit codes as kea_farrow gives it, in mV (its ½-level count times
  half the mV of a level, a level being a twelfth of the span of each interleave's outer thresholds), and
  σ_y = σ·sqrt(Σ W_j²) with W_j the six taps in force for that word and σ² = noise² + (slope·jitter)², the slope of
  the held waveform at the slot's time. The rounding of
  the codes is in y, and the noise is carried through the taps. It is an estimate with the stated noise and jitter,
  not a count. The larger of the two signs is the row's figure.
- **ber_log10_waveform** (jitter case) is the earlier figure: the same mean of Q(a_n·v(t)/σ) on the noise-free held
  value v(t) at the slot's time, which leaves out the ADC and the interpolator.
- **Export** uses the rule of benches/rx/tb_rx.sv (rtl/README.md, "Preset export"): a least-squares fit of the
  slot grid over the words from 64 after the latest entry into TRACK to the export word, the phase at the first grid point
  at or after sample 0 of word 0, the strobe parity carried back, and the integral from the fitted slope, with the
  integral's own sign. The trim codes are kea_rx's trim output at the export word.
- **preset_landing_ui** is the mean phase error of word 0's symbol slots against the eye centre;
  preset_landing_vs_train_ui is the same minus the mean phase the loop held over the fit window.
- **mu_hold** runs 16 starting phases for 1,000 UI each after lock, because the loop may hold its slots at one μ
  over a range of phases, and then runs the bits from the phase whose symbol slots sat nearest μ = 0.5.

## What the model leaves out

- Pulses add up to stage 2's static curve: its compression is fitted at 500 MHz and applied to the held value, so
  the curve's dependence on frequency and the T/H's own nonlinearity are not modelled.
- The comparators decide at once and without memory. Decision time, hysteresis, metastability and the capture
  margins at clk_adc are not in the model (the lane bench measures them).
- Both interleaves sample exactly Ts apart: there is no skew between A and B and no duty-cycle error.
- Kickback and ladder settling enter only through the measured thresholds.
- The T/H's track start enters the held values only through the thresholds, which the servo finds with the clocks
  running, so the share that follows the data at a sampling edge is left out (`kick_a_at_sample_pct`, the
  response of the interleave's last track start at its next sampling edge). The model's eye at kea_th's input,
  which the lane bench compares with the transistors', carries the whole of it (benches/modelblocks.py, "kick").
- Noise is white, one value a sample shared by its 7 comparators, and it is applied with cal high too. Jitter is
  white, one value a sample, with no correlated or periodic part.
- pulse_v is read and kept for the record. The decisions use held_v.

## Runs on the corners' files

The front end is set against the ADC: a long run settles at 212.4, 212.9 and 210.0 mV at kea_th's input at tt, ss
and ff, 1.31, 1.45 and 1.14 times the outer threshold, and stage 2's curve has S = 669, 779 and 631 mV. The model
bench in the CI run on ee28133 (registers' reset values, seed 1) printed:

| figure | tt | ss | ff | limit or target |
|---|---|---|---|---|
| cal_fail | 0 | 0 | 0 | 0 |
| lock_ui_p100 / lock_ui_m100 (phases that did not lock and hold) | 1,360 / 1,552 UI (0 / 0) | 1,424 / 1,552 UI (0 / 0) | 2,256 / 1,936 UI (0 / 0) | ≤ 3,000 UI |
| the same, held pulse × 0.79 | 1,936 / 1,808 UI (0 / 0) | 1,872 / 1,680 UI (0 / 0) | 20,000 / 20,000 UI (3 / 1) | ≤ 3,000 UI |
| the same, held pulse × 1.26 | 1,744 / 1,680 UI (0 / 0) | 1,488 / 1,680 UI (0 / 0) | 1,616 / 1,552 UI (0 / 0) | ≤ 3,000 UI |
| errors / bits at +300 and −300 ppm | 0 / 1,020,470, 0 / 1,020,466 | the same | the same | 0 / ≥ 10⁶ |
| jitter_ui_rms | 0.0037 | 0.0072 | 0.0053 | ≤ 0.05 (target 0.02) |
| mu_bias_pp_ui, k = 2 | 0.041 | 0.039 | 0.062 | target 0.01 |
| ber_log10 (decision variable) | −1,366.8 | −1,913.3 | −2,144.2 | ≤ −12 (stretch) |

`model/lock_window.py` (the second half of `make lock-window`) ran the lock case from −4 to +4 dB of the front end's
gain in 0.5 dB steps, on the tt and ss files of development runs of the model bench on 93ccbd0 (the same files as
the CI run's, which printed the same figures) and on the CI run's ff file. Every phase locked within 3,000 UI at +100
and −100 ppm:

| corner | locks at | fails at (phases at +100 / −100 ppm) | window that holds 0 dB |
|---|---|---|---|
| tt | −3.5 … +4.0 dB | −4.0 dB (1 / 2) | −3.5 … +4.0 dB |
| ss | −4.0 … 0 and +1.0 … +3.5 dB | +0.5 dB (0 / 1), +4.0 dB (2 / 5) | −4.0 … 0 dB |
| ff | −1.0 … +4.0 dB | −4.0 … −1.5 dB (7 / 1, 4 / 3, 5 / 8, 5 / 5, 3 / 0, 0 / 1) | −1.0 … +4.0 dB |

At ff the ADC's full scale (494.7 mVppd on the adc bench) puts the long run at 1.14 times the outer threshold, so
the window's lower edge sits 2.5 to 3 dB higher there than at tt and ss.

## Runs on the earlier front end's files

The front end's files for tt, ss and ff (the matched front end of the fe branch, commit b0b3da6: kea_term tapped at
0.4, kea_ctle with 0.42 mA tails) put the held pulse's main cursor at 97 and 104 mV at tt and ss with a post-cursor
of 2 to 4 %. `model/run_model.sh +params=FILE` on each, with the registers' reset values (DET_NORM, NORM_TARGET and
PRECOMP included) and seed 1, printed:

| figure | tt | ss | ff | limit or target |
|---|---|---|---|---|
| cal_fail | 0 | 0 | 0 | 0 |
| lock_ui_p100 (phases that did not lock and hold) | 1,680 (0) | 20,000 (11) | 1,744 (0) | ≤ 3,000 UI |
| lock_ui_m100 | 1,936 (0) | 20,000 (7) | 1,744 (0) | ≤ 3,000 UI |
| errors_p300 / bits_p300 | 0 / 1,020,470 | 0 / 1,020,470 | 0 / 1,020,470 | 0 / ≥ 10⁶ |
| errors_m300 / bits_m300 | 0 / 1,020,466 | 0 / 1,020,466 | 0 / 1,020,466 | 0 / ≥ 10⁶ |
| jitter_ui_rms, phase mean | 0.0079, +0.022 | 0.0207, +0.032 | 0.0118, +0.011 | ≤ 0.05 (target 0.02) |
| norm kept in the jitter run | 59 | 255 | 188 | |
| mu_bias_pp_ui, k = 2 / plain parabola | 0.117 / 0.141 | 0.124 / 0.133 | 0.101 / 0.104 | target 0.05 |
| mu_bias_max_ui, k = 2 | 0.093 | 0.083 | 0.053 | |
| preset_landing_ui; checker errors, bits, SOF | +0.017; 0, 127, 1 | +0.026; 0, 127, 1 | +0.007; 0, 127, 1 | target 0.05 |
| ber_log10 (decision variable), waveform | −127.7, −409.2 | −126.0, −309.8 | −13.5, −240.0 | ≤ −12 (stretch) |
| mu_hold: μ, errors / bits | 0.514, 0 / 1,020,464 | 0.532, 0 / 1,020,464 | 0.552, 0 / 1,020,464 | error-free |
| silent: locked while silent, lock after the data | 0, 1,310 UI | 0, 1,438 UI | 0, 1,374 UI | never, then lock |
| prbs31_seed: errors / bits | 0 / 20,470 | 0 / 20,470 | 0 / 20,470 | |
| CPU seconds, all cases (build aside) | 34.3 | 31.4 | 28.1 | ≤ 180 |

Every phase that failed the lock rule had locked early and held its symbols and the checker; its slots left 0.1 UI
of the eye centre at the worst μ. The lock point moves 0.10 to 0.13 UI with μ on these files, against 0.05 to 0.09
on the scaled files below. The held signal uses little of the ADC there: an isolated bit peaks near 100 mV and a long
run settles near 116 mV, between the ±93 and ±140 mV thresholds, so no sample reaches the outer levels ±7 and a
crossing is interpolated from few codes. The kept norm of 255 at ss came from a start half a UI off, whose window
was taken while the slots still moved (doc/failures.md, kea_rx). With held_v scaled by 1.41 and 0.71 (±3 dB) the
lock case printed (phases that did not lock and hold, +100 / −100 ppm):

| held_v | tt | ss | ff |
|---|---|---|---|
| +3 dB | 1,744 / 1,680 UI (0 / 0) | 2,000 / 1,872 UI (0 / 0) | 1,744 / 1,488 UI (0 / 0) |
| −3 dB | 20,000 / 20,000 UI (3 / 2) | 20,000 / 20,000 UI (11 / 18) | 20,000 / 20,000 UI (5 / 7) |

At +3 dB the μ sweep fell to 0.063 and 0.069 UI peak to peak at tt and ss, and at −3 dB tt it rose to 0.135 UI.

**The scaled files.** Before the front end's files were there, the loop was developed on the model's own tt, ss and
ff files with every value of held_v times 0.45 (main cursor 115–141 mV, post-cursor −33 to −36 %). On this logic
they printed lock_ui_p100 1,616, 20,000 (7 phases) and 1,616 UI and lock_ui_m100 1,616, 20,000 (11) and 1,808 UI at
tt, ss and ff, no error at ±300 ppm over 1,020,466 bits or more, jitter 0.0066, 0.0038 and 0.0114 UI rms, μ sweep
0.046, 0.047 and 0.087 UI, preset landing +0.032, +0.056 and +0.012 UI, and ber_log10 −114.5, −115.5 and −4.7. The
ff estimate is low because some symbols' interpolants round to y = 0, which it scores as a decision at zero distance.
At ±3 dB the scaled files failed the lock rule in part at every corner (doc/failures.md, Model).

## Runs on the development links

The table in this section was printed on the logic before the precompensation and the gain normalisation, and
`make model-dev` was not run again on this logic.

`make model-dev` writes the two development parameter files and runs every case on each. The one-pole link runs
with the loop's reset gains, and the peaked link with the lane's gains (acquisition kp 4, ki 3, tracking kp 7,
ki 10). Both use the registers' reset values for everything else, DET_NORM = 64 included, and seed 1. The parameter
files carry thresholds with a seeded 6 mV offset a comparator, 2.3 mV of noise and 1 ps of jitter, and
d_clk = 129 ps. `make model-dev` on this RTL (6-word loop latency) printed:

| figure | one-pole (120 mV, τ = 0.5 UI) | peaked (±300 mV) | limit |
|---|---|---|---|
| cal_fail, codes | 0, 5 11 7 8 8 8 10 8 9 4 7 8 8 8 | 0, the same | cal_fail = 0 |
| lock_ui_p100 (phases that did not lock and hold) | 20000 (17 of 32) | 20000 (32 of 32) | ≤ 3000 UI |
| lock_ui_m100 | 20000 (7 of 32) | 20000 (32 of 32) | ≤ 3000 UI |
| errors_p300 / bits_p300 | 0 / 1,020,469 | 11 / 3,007 (the testbench: 94 of 1,020,038) | 0 / ≥ 10⁶ |
| errors_m300 / bits_m300 | 0 / 1,020,466 | no lock (locked_m300 = 0) | 0 / ≥ 10⁶ |
| jitter_ui_rms (+100 ppm, 10⁵ UI), phase mean | 0.0214, −0.028 | 0.0976, −0.021 | ≤ 0.05 UI |
| ber_log10 | −160.6 | −727.7 | ≤ −12 (stretch) |
| preset_landing_ui (against the eye centre) | +0.008 | −0.015 | ≤ 0.05 UI (review R5) |
| preset_landing_vs_train_ui | +0.018 | +0.004 | |
| mu_hold: μ, errors / bits | 0.137, 0 / 1,020,464 | 0.487, 0 / 1,020,464 | error-free |
| mu_bias_max_ui, mu_bias_pp_ui | 0.088, 0.156 | 0.148, 0.273 | (review F2) |
| silent: locked while silent, locked after | 0, 1 (1,193 UI after the data) | 0, 1 (1,704 UI) | never, then lock |
| prbs31_seed: errors / bits | 0 / 20,470 | 0 / 20,470 | |
| CPU seconds, all cases | 10.1 | 19.4 | ≤ 180 |

Every phase that failed the lock rule had locked and was locked at the end, with no wrong symbol and no checker
error; its symbol slots left the 0.1 UI band around the eye centre as μ moved (per-phase files from +out,
build/model/lock_*.txt). On the peaked link DET_NORM = 64 leaves the loop too wide for the link's detector gain:
the ber case at +300 ppm made 94 wrong decisions in 1,020,038 (11 in the 3,007 bits the checker counted), and at
−300 ppm it did not lock. benches/model.py wrote DET_NORM = 16 for the lane's link until kea_norm measured its own norm, and now keeps the reset settings; `make model-dev` never wrote it.
The Verilator build adds about 50 CPU seconds once, shared by every run until a source changes.

The cal runs with a comparator moved out of the trim range (`gen_params.py --bad N --bad-mv V`) and the mu_sweep on
ideal thresholds were not rerun on this RTL.

![model on the peaked link](../doc/plots/model_peaked.png)

The plot was made by `python3 model/plot_model.py --params build/model/peaked.txt --out doc/plots/model_peaked.png
-- +kp_acq=4 +ki_acq=3 +kp_trk=7 +ki_trk=10` on commits 230e6f6 and 99b169f, with the first-cut timing
loop, and has not been made again on this RTL. On the left, the symbol phase error of a normal-mode run at +100 ppm
follows the μ cycle of the interleaved samples (one cycle every 625 words). On the right, the mu_sweep case: the
lock point stays at one μ over several starting phases while its bias against the eye centre moves by 1/16 UI a
step.
