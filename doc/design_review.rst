Design review
=============

The plan was reviewed before any design work (R1–R9, with the second reading's cases C1–C3), again after the first
lane in transistors (F1–F10) and before the logic, model, layout and flow were built (P1–P4). The change of the
interpolator and detector was reviewed once more by a reader who had no part in it (I1–I8). The comparator's third
revision (finding F1) had its failing cases worked through it the same way (K1–K8); it was
not kept (K8), and the status of K1–K7 is that of revision 3. The trim bench and the first drawing of kea_cmp
added T1 and L1, and the lane's capture margins with the drawn comparator added M1. The review of the drawn cells added D1–D7 and the reading of the work that answers them N1–N5; those of the comparator (D3, D4, N3, N5) are answered in part by its revision 5, drawn. The review of the lock rows and the comparator's revision added E1–E5, and one reader's review of E1's fix V1–V5. The lane at other phases of its free-running ADC clock added A1. Each finding below is a failing case that a reviewer could show. The table gives
its severity, the fix (or the reason for none), the test or run that covers it and its status on the commit that last
changed this file. A figure in the status column names the run that printed it: ``signoff sim
signoff/kea_strobe.toml BENCH --corner C`` unless the column says otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 20 18

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
     - status
   * - R1
     - A's comparators and hold switch shared buffered clk180, so the StrongARMs integrated a held node still settling
       from vcm.
     - serious
     - Comparators clocked by kea_clkbuf's delayed output, about 120 ps after the hold.
     - ``th`` bench, held-value error at the strobe (``th.held_error_mv``, ≤ 2 mV at ss).
     - met: 0.015 mV at tt, 0.095 mV at ss (``th``, first-cut cells)
   * - R2
     - clk_adc captured A and started A's next decision on one edge, so a thermometer word could mix two samples.
     - serious
     - qa on the falling and qb on the rising edge of clk_adc, each inside its validity window; clk_adc lags the
       comparators' strobe by kea_clkdly's delay (M1).
     - ``lane`` bench, setup and hold of both interleaves (≥ 100 ps at every corner).
     - met with M1: setup/hold 665/252, 373/175 and 476/322 ps for A and 508/255, 395/161 and 274/323 ps for B at
       tt / ss / ff (``lane``, CI run on bd6de6a); 2.7/32 ps (A) and 2.6/5.9 ps (B) at ss and hold B 29 ps at ff
       without it (CI run on 0af93f5)
   * - R3
     - An NMOS bottom-plate switch to 0.80 V could not conduct at ss.
     - serious
     - CMOS bottom-plate switch to a separate 0.70 V ADC common mode.
     - ``th`` bench, track bandwidth and switch resistance at ss.
     - met: 3.52 GHz at tt, 2.42 GHz at ss (``th``)
   * - R4
     - Training and lock take thousands of UI, so the transistor lane never reached CHECK within its 127 bits.
     - serious
     - Preset start: phase, integral, parity and trim loaded at word 0, tracking gains, CHECK from word 0.
     - ``lane`` bench (``prbs_bits`` ≥ 127 at every corner); ``rtl`` bench case preset_start.
     - met: 0 errors in 127 bits at tt, ss and ff (``lane``, CI); ``rtl`` case preset_start passes
   * - R5
     - Presets from the model had the wrong ppm sign and a phase read long after the lane's word 0.
     - serious
     - One ppm convention (positive when the ADC clock is faster); Φ₀ = Φ(N) − F·N exported with parity; group delay
       and clock insertion delay in the model.
     - ``model`` bench case preset_landing (≤ 0.05 UI at word 0); lane on the model's presets.
     - presets and trim codes come from the model's export with the lane's timing, and the lane's 127 bits pass at every corner on them; the model's landing error at word 0 is 0.074, 0.066 and 0.059 UI at tt, ss and ff against 0.05 UI (open, preset_landing)
   * - R6
     - The trim search never tested its end code, so a +34 mV and a +50 mV comparator both end at code 0 untold.
     - serious
     - A fifth block at an end code; cal_fail with the index only when the output stays biased the same way.
     - ``rtl`` bench cases cal_p34, cal_p50, cal_m50, cal_out_of_range; fault cal_wrong_way.
     - met: the four CAL cases pass and the fault is caught (``make rtl``); the trim bench (``make cal``) runs the
       search with its fifth block on 100 samples at tt, where 3 end at code 15 and fail there; the planted
       out-of-range comparator waits for kea_cmp's drawing script
   * - R7
     - At μ = 0.5 the decision is an interpolant of three 3-bit codes and the vertical budget left 4 mV.
     - serious
     - Design targets above the rows (eye ≥ 150 mVppd, jitter ≤ 0.02 UI rms); margins at μ = 0 and 0.5 in the
       budget.
     - ``model`` bench case mu_hold (μ at 0.5, 0 ppm, 10⁶ bits); ``make budget``.
     - ``model`` case mu_hold: μ held at 0.50, 0 errors in 1,020,464 bits at tt (0.53 and 0.52 at ss and ff, also error-free); the budget is not built
   * - R8
     - Seven comparators loaded the floating hold node and shifted the thresholds.
     - serious
     - Cs 200–300 fF; T/H gain into its comparators measured and used by the ladder and the model.
     - ``adc`` bench (thresholds, gain, kickback); ``th`` bench.
     - thresholds measured through the T/H (``adc`` at tt); T/H gain 0.776 (below 0.8) and kickback 13.9 mV open
   * - R9
     - The ladder could not be both ≤ 100 µA and settled within a strobe.
     - serious
     - String ≤ 0.4 mA, ≥ 2 pF MIM a tap, threshold error at each strobe ≤ 1 mV.
     - ``ladder`` and ``adc`` benches (``kick_err_mv``, ``ladder_err_mv``).
     - met at tt: 0.49 mV (``ladder``), 0.78 mV (``adc``)
   * - C1
     - The ladder was scaled by 1/gain of the T/H instead of the gain.
     - serious
     - Taps spaced by 25 mV × the measured gain through kea_th and kea_cmp.
     - ``adc`` bench thresholds; project rows adc_full_scale and adc_threshold_error.
     - fixed in the ladder; thresholds within 8.5 mV at tt, full scale 390 mVppd; the residual is open (adc_threshold_error)
   * - C2
     - With no signal the integral does not move, so a lock rule on the integral alone locks a silent line.
     - serious
     - A minimum of symbol transitions to leave ACQUIRE, to declare lock and to keep it.
     - ``rtl`` bench case silent_line; ``model`` bench case silent.
     - met: ``rtl`` case silent_line and ``model`` case silent at tt, ss and ff (no lock while silent, lock once the far end starts)
   * - C3
     - A far end sending continuous PRBS31 cannot place the start-of-frame word, so the checker starts anywhere.
     - serious
     - The checker seeds itself from received bits once locked, rejects an all-zero seed and reseeds on errors.
     - ``rtl`` bench case prbs31_seed; ``model`` bench case prbs31_seed.
     - met: ``rtl`` case prbs31_seed (0 errors in 6,408 bits) and ``model`` case prbs31_seed (0 errors in 20,470 bits at every corner)
   * - F1
     - At ss a 2 mV input decides in 490 ps and the lane's capture margins fall to 25 ps (A) and 11 ps (B).
     - serious
     - A faster comparator with its integrating nodes restored in reset (with the layout of kea_cmp).
     - ``cmp`` bench decision and hysteresis at every corner; ``lane`` capture margins.
     - open: revision 2, which the project keeps, decides in 376 / 531 / 269 ps at tt / ss / ff as drawn
       (``signoff run signoff/kea_cmp.toml``, CI run on 0af93f5) and not at all at ss −40 °C. Revision 3 (cases K1–K8)
       decided in 297 / 410 / 225 ps at tt / ss / ff and 406 ps at ss −40 °C on its schematic (``cmp``, ss −40 °C with
       ``--at temp=-40``) but stopped the model's threshold servo at ss (K8) and was not kept; a double-tail variant
       and wider sizings were slower (doc/failures.md, kea_cmp)
   * - F2
     - The loop locked after 4,976 UI and its recovered phase was 0.045–0.047 UI rms, because its lock point moved with
       μ.
     - serious
     - Four-point piecewise-parabolic Farrow with one μ a word and precompensation in its taps, Gardner's detector on
       the interpolants, the loop gain normalised to a measured detector slope (kea_norm), a settled-window lock rule.
     - ``model`` bench rows lock, jitter and case mu_sweep; tests/cases sweeps.
     - partly met: jitter 0.0079, 0.0207 and 0.0118 UI rms at tt, ss and ff (row met, 0.02 target missed at ss);
       lock 1,680 / 1,936 UI at tt and 1,744 / 1,744 UI at ff, missed at ss (11 and 7 of 32 phases leave 0.1 UI after
       lock, doc/failures.md); μ sweep 0.117, 0.124 and 0.101 UI peak to peak (target 0.01, open) (``model``, CI
       run on aa4b03e)
   * - F3
     - kea_rx mapped to 49,901 cells, mostly multipliers wider than their operands.
     - serious
     - Exact product widths, products only at symbols.
     - ``make synth`` (bench ``synth``, figure cells ≤ 20,000).
     - missed: 22,076 cells (from 49,901); internal setup −0.293 ns at the slow library (``synth``, CI)
   * - F4
     - CI took 22–36 min before half the rows existed.
     - serious
     - Presets from the model (no training run), the lane's step and tolerance chosen against a reference run, CI
       ≤ 30 min.
     - Every bench prints its CPU seconds; .ci/run prints its wall time; doc/lane_step.md.
     - the lane bench takes 1,227 / 1,215 / 1,303 CPU-s at tt / ss / ff and CI 1,860 s wall on 8 cores (CI run
       on bd6de6a), with the drawn cells' parallel fingers merged (967 CPU-s at tt alone, against 1,471 on one device a
       finger); the adc bench takes 1,166 CPU-s; both and CI are still over their budgets (open)
   * - F5
     - kea_lane carries ideal dummy capacitors to balance the clock buffers.
     - moderate
     - The early phases get their own leaf, kea_clkbuf_early, without the delayed branch; both buffers are sized on
       the lane's loads, and kea_lane holds instances only.
     - ``clkbuf`` bench on the lane's loads (both kea_adc, the ladder, 10 fF of capture input on clk_adc), at tt,
       ss and ff.
     - met: early lead 53.8 / 50.6 / 55.3 ps, d 128–134 / 126–133 / 123–132 ps, skew 1.70 / 2.50 / 1.26 ps at tt /
       ss / ff, 2.46 pJ/bit at tt (``clkbuf``, commit a04389d); the lane's clock supply takes 2.48 pJ/bit of 9.79 at
       tt (``lane``); open: the outer ADC thresholds moved with the new buffers (clock_thresholds)
   * - F6
     - The bench clocks have no source impedance.
     - moderate
     - Each phase a PWL with 30 ps edges behind 100 Ω and 20 fF of route (benches/spicelib.py), with 1 ps rms of
       seeded jitter on every edge in the lane and clkbuf benches; the th, adc and model benches hold their input
       through each sampling edge and run without jitter.
     - ``lane`` deck (and ``clkbuf``, ``th``, ``adc``, ``model``).
     - met in those benches: ``lane`` 0 errors in 127 bits at tt (commit a04389d), ss (commit 18c4d11) and ff
       (commit 3ce9e34); the ``cmp`` bench, the trim bench and the model's comparator-alone decks now give each
       kea_cmp its own bench phase from the same source (``cmp`` at tt on the drawn cell: decision 380.4 ps against
       376.2 ps with the ideal pulse, hysteresis −2.66 mV; ``comparator`` at tt, 100 samples: worst trimmed 13.32 mV,
       19 over 12 mV, against 21 before)
   * - F7
     - The CTLE over-equalises and the ADC mostly sees end codes.
     - moderate
     - Peaking matched to the channel and the eye inside full scale (with the front-end rework).
     - ``frontend`` bench boost against the channel; ``lane`` figure end_code_share.
     - met on commit b0b3da6: end-code share 0 at tt, ss and ff (``lane``); the held pulse's first post-cursor
       −2.3, −3.9 and +2.5 % of its main cursor (``model``); the run level at kea_th's input 98.9–130.5 mV at the
       three corners and two crossings (``frontend``, project rows run_level*)
   * - F8
     - Project files spoke of issues instead of naming what is missing.
     - minor
     - Each open item names what is missing and why.
     - signoff/pending, README, this file.
     - done
   * - F9
     - ``make lane`` on a fresh machine lacked the Python packages.
     - minor
     - Every make target installs requirements.txt first, once (build/.requirements).
     - ``make lane`` on a clean clone.
     - done
   * - F10
     - Two review tables in two places.
     - minor
     - One table, this one.
     - This file.
     - done
   * - P1
     - 256-decision blocks in the SPICE trim bench cost 5–16 times its budget.
     - moderate
     - One decision a step in SPICE plus a repeat from the opposite decision; the majority of N is tested in the
       logic's bench.
     - ``rtl`` bench case cal_majority; the trim bench with the layout of kea_cmp.
     - met: ``rtl`` case cal_noise lands within one code of the right one; the SPICE trim bench (``make cal``) takes one
       decision a step and a repeat, 4.26 CPU-s a sample on average and 5.8 at most against 5 (open,
       comparator_bench_cpu), and finds memory faults in 97 of 100 samples (open, cmp_cal_memory)
   * - P2
     - The 1 GHz capture needed about 1.5 ns against 0.475 ns at the slow library.
     - serious
     - The clk_adc domain rebuilt from full-cycle paths.
     - ``make synth`` with OpenSTA at the slow and fast libraries, 5 % derate.
     - met for every path inside the logic: capture setup +0.202 ns, hold +0.139 ns (``synth``); the adc inputs meet
       with the capture delay of M1, setup +0.314 ns and hold +0.332 ns (``make synth``)
   * - P3
     - The out-of-trim comparator fault moved no row of the model.
     - moderate
     - The model runs the logic's CAL on the comparators it measured; project row cal_fail.
     - ``model`` bench figure cal_fail at every corner; the planted fault cmp_fixed_half_oversized (signoff/kea_strobe.toml).
     - met: ``model`` figure cal_fail = 0 at tt, ss and ff, the logic's CAL on the measured comparators. On a copy
       with the fault (kea_cmp's always-on fixed half at 32 units, netlist and drawing) the model bench printed
       cal_fail 1 with index 0 and all 14 comparators in the mask at tt and ff (cal offsets −75 … −152 mV and
       −166 … −248 mV at kea_th's input; ``signoff sim signoff/kea_strobe.toml model`` on the patched copy); the trim
       bench on 2 samples at tt (schematic) trimmed at code 15 with 20–35 mV left
   * - P4
     - The run-cost allowances added up to more than CI holds.
     - moderate
     - Block measurements ≤ 2 CPU-min inside the lane and model benches, configurations side by side.
     - CPU seconds printed by every bench; CI wall time.
     - the model bench takes 207–211 CPU-s a corner, its block measurements 3.1–3.6 CPU-min against 2 (open, model_block_cpu)
   * - I1
     - The sequencer's lock rule, on the four-point loop, declared lock after 3,000 UI from half the starting phases
       on the case link, and on a lane-like link declared it with the phase up to 0.22 UI off.
     - serious
     - A settled window of four quarter means of the integral with reset thresholds set for this loop (ACQ_THR 16384,
       LOCK_THR 12288), and a normal-start sweep in the cases.
     - tests/cases/run_sweeps.py (normal); ``model`` rows lock_p100 and lock_m100.
     - lock declared within 1,424/1,296 UI on the case link; on the corner's link the phase still leaves 0.1 UI after
       lock (lock rows open, doc/failures.md)
   * - I2
     - The gain sets the project shipped (reset values and the lane's) made the new loop slip cycles.
     - serious
     - Reset gains set for the new loop (kp 1/6, ki 2/12); the model and lane benches use them with the reset
       normalisation (DET_NORM 16 until kea_norm's first window, NORM_TARGET 800); the lane's own gain set is gone.
     - ``model`` rows errors and bits at ±300 ppm and jitter; ``rtl`` bench.
     - met at every corner (0 errors in 1,020,466–1,020,470 bits at ±300 ppm, tt, ss and ff)
   * - I3
     - With every sample an end code, the blind rule switched the decision-directed detector off and the lock rule
       then declared lock with no timing information.
     - serious
     - The detector as the requirements state it, on the interpolants, with no blind rule.
     - tests/cases/run_sweeps.py (edge link): no run with v_sum = 0 on every word.
     - fixed; on that link the phase still settles up to 0.19 UI off at 0 ppm, because no sample falls off an end
       code from most phases
   * - I4
     - The lane's training run ended before the tracking gains were reached.
     - moderate
     - The ideal-ADC training run is gone; the model's export fits the tracking words up to word 8,000.
     - ``lane`` bench (export from the model).
     - fixed
   * - I5
     - The budget was not recomputed for the new weights at μ = 0.5 (−0.125, 0.625, 0.625, −0.125): rounding noise
       13.0 mV rms, margin −5.5 mV at the 100 mVppd row limit.
     - moderate
     - The budget is computed by ``make budget``, which is not built yet.
     - ``make budget``.
     - open (budget)
   * - I6
     - The change removed the precompensation and made the detector decision-directed, where the requirements name
       both.
     - moderate
     - The detector is back to the requirements' form. The four-point interpolator takes the place of the
       precompensation, as the plan allows; the cases show precompensation moves no lock point
       (tests/cases/detector_curves.py).
     - rtl/README.md, "Interpolator".
     - detector fixed; the missing precompensation stays a deviation for the specification's owner
   * - I7
     - The integral hold let the lock rule pass on an integral of zero in the first words.
     - minor
     - ACQUIRE lasts at least 32 words, and the window restarts on entering TRACK.
     - ``rtl`` bench timeout and lock cases; run_sweeps.py (normal).
     - fixed
   * - I8
     - Noise on a silent line made transitions enough for the lock rule.
     - minor
     - Transitions counted on the levels with hysteresis through the ±50 mV thresholds.
     - ``rtl`` case silent_line; ``model`` case silent.
     - fixed
   * - K1
     - At 1.14 V the cross-coupled pair of revision 2 stalls with oa and ob near 0.6 V, where both halves sit near
       threshold: no decision at ss −40 °C, 490 ps at ss.
     - serious
     - Only the NMOS pair regenerates; PMOS loads, turned off by each output's own inverter, hold oa and ob up.
     - ``cmp`` at tt, ss, ff and ss −40 °C (q moves in every cycle, decision_ps).
     - decides at every corner; 250 ps missed (F1)
   * - K2
     - A load stronger than the NMOS pair holds oa and ob apart at a stable point with no decision (0.5 µm loads
       against 2 µm latch NMOS at ss).
     - serious
     - 0.3 µm loads, so gm(XM5) × r(load) stays above one.
     - ``cmp`` at every corner and ss −40 °C (the bench stops if q does not move).
     - met
   * - K3
     - Integrating nodes left at vdd − Vt carry the last decision (−4 to −5 mV of hysteresis), and the alternating
       ±2 mV of the bench then reads faster than the comparator is.
     - serious
     - xa and xb precharged to vdd and equalised; 2 µm output precharge.
     - ``cmp`` hysteresis_mv at every corner.
     - −2.2 / −0.6 / −2.5 mV at tt / ss / ff, −0.3 mV at ss −40 °C; 1 mV missed at tt and ff
   * - K4
     - With NMOS varactors a bit at 1 turns units off, so a fixed half of 8 on and 7 off (as for the PMOS bank)
       leaves code 8 unbalanced by one unit (7 mV).
     - moderate
     - Fixed half of 7 units on and 8 off, the bank's state at code 8.
     - ``cmp`` offset_mid_mv; the planted out-of-range fault changes this count.
     - met: 0.08 mV at tt, ss, ff
   * - K5
     - PMOS varactors on a node precharged to vdd invert only below vdd minus the PMOS threshold, so cold the trim shrinks
       (−27 … +21 mV at ss −40 °C).
     - moderate
     - NMOS varactors on xb, inverted while xb is above Vtn.
     - ``cmp`` trim_range at every corner and ss −40 °C.
     - ±45 mV or more at tt, ss, ff; ±26 mV at ss −40 °C
   * - K6
     - The strobe's kick stays on the reference gates behind weak cal switches, so the reference weighs 0.46 at
       ss −40 °C and 0.67 at tt; a MOS reservoir on the gates holds the last decision's kick instead.
     - moderate
     - 6 µm switch PMOS, no reservoir.
     - ``cmp`` ref_gain at every corner; ``adc`` thresholds.
     - 1.03 / 1.05 / 1.03 at tt / ss / ff, 0.96 at ss −40 °C
   * - K7
     - Precharged integrating nodes swing from vdd to 0 at every strobe and couple that swing into the floating
       held node through the input devices; neutralisers cross-coupled to xa and xb cancel the small-signal part
       but add gate load on the held node and fail at large overdrive.
     - serious
     - Neutralisers left out (20.5 mV with them at tt); the common-mode swing remains.
     - ``th`` kickback_mv and gain; ``cmp`` kickback_small_mv and kickback_cm_mv.
     - open: 15.8 / 12.6 mV through kea_th at tt / ss against 2 mV (13.9 / 13.0 mV with revision 2); T/H gain 0.788
   * - K8
     - Through kea_th at ss the held common mode sits 0.13–0.19 V above the references, and a comparator within a
       millivolt of its threshold is still undecided when its clock falls; the weak keeper leaves q mid-rail, and
       the model's threshold servo steps the wrong way.
     - serious
     - Revision 3 not kept: kea_cmp and kea_ladder are back at revision 2 (490 ps at ss, F1 open).
     - ``lane`` and ``model`` at ss (block measurements, servo of comparators 0, 3 and 6).
     - revision 3 stopped the lane bench at ss (comparator 3 beyond 31.5 mV); passed the lane (0 of 127, setup 319 /
       260 ps) and model (cal_fail 0) at tt
   * - T1
     - In cal, kea_cmp's reference gates are held only by 1 µm NMOS switches; the strobe pumps them by about 0.4 V
       with a share that follows the decision, so the trim search reads a ±12.9 mV memory of the last decision and
       51 of the 100 samples end above 12 mV (``make cal`` on fa08b7e: 26.68 mV worst).
     - serious
     - A 4 × 1 µm NMOS capacitor on each reference gate (XDn, XDp); the ladder refitted for the higher reference
       weight they give.
     - ``comparator`` over the 100 samples at tt (memory_faults, offset_trimmed_mv); ``adc`` thresholds.
     - open: worst trimmed 13.32 mV (26.68 before), σ 15.6 mV (27.1 before), and 99 of 100 samples still show a
       memory fault, now the comparator's own hysteresis (F1) (``signoff sim signoff/kea_strobe.toml comparator
       --corner tt --samples 100`` on the drawn cell)
   * - L1
     - kea_cmp drawn as a column of devices with every net on its own Metal3 track put 13 fF on oa/ob and 22 fF on
       xa/xb, against 1–1.6 fF planned: the extracted comparator decided 2 mV in 503 ps at tt against 308 ps on its
       schematic, and its trim range shrank to ±31 mV.
     - serious
     - The comparator redrawn in rows of abutting devices, mirror-symmetric halves, Metal2 across and Metal3 along.
     - ``signoff run signoff/kea_cmp.toml`` (drc, lvs, decision on the extracted cell); wiring per net from the
       extracted netlist.
     - xa/xb 5.2 fF, oa/ob 4.2 fF; decision 376 / 531 / 269 ps extracted against 335 / 469 / 243 ps on the
       schematic at tt / ss / ff; the 250 ps row stays open with F1
   * - M1
     - With clk_adc on A's strobe node c180d, each interleave was captured 500 ps after its own strobe, and the drawn
       comparator's decisions at ss straddled that edge: setup/hold 2.7/32 ps (A) and 2.6/5.9 ps (B) at ss, hold B
       29 ps at ff (``lane``, CI run on 0af93f5).
     - serious
     - kea_clkdly delays c180d into clk_adc by 381 / 527 / 278 ps at tt / ss / ff (``clkbuf``), so each interleave is
       captured 500 ps plus that delay after its strobe; the comparators stay on c180d. The flow's adc input delays
       are the clock-to-q less that delay.
     - ``lane`` setup and hold of both interleaves (≥ 100 ps at every corner); ``clkbuf`` capture delay; ``make
       synth`` adc class.
     - met: worst 161 ps (hold B at ss), 0 errors in 127 bits at every corner (``lane``, CI run on bd6de6a, figures
       in R2). The first
       sizing (247 / 350 / 179 ps) left hold A 20 ps at ss, where comparator 0 sat within a few mV of its threshold
       at the bench's idle level and once decided in 852 ps
   * - D1
     - The front end overdrove the ADC: the held pulse's first post-cursor was −36 % of its main cursor, 93, 49 and
       78 % of the data samples were end codes at tt, ss and ff, and the lock point moved 0.24 UI with μ.
     - serious
     - kea_term tapped at 20 of each side's 50 Ω (−8 dB ahead of the first stage), both CTLE stages at 0.42 mA a tail
       with their zero near 185 MHz, kea_bias half constant-gm; the loop gain normalised to its signal (N2).
     - ``lane`` end_code_share (project row ≤ 0.2) and the held pulse's cursors (``model`` and ``lane``); ``model``
       rows lock_p100 and lock_m100, case mu_sweep.
     - end codes met: none at tt, ss and ff (``lane``, CI run on aa4b03e); post-cursor −2.3, −3.9 and +2.5 %
       (``lane``, the same run);
       lock met at tt (1,680 / 1,936 UI) and ff (1,744 / 1,744 UI), missed at ss (11 and 7 of 32 phases), four
       attempts in doc/failures.md (Model)
   * - D2
     - The interpolator had no precompensation, which the specification names.
     - serious
     - The filter [−c, 1 + 2c, −c] folded into the interpolator's taps, quadratic in μ, c = k/16 with k in PRECOMP
       (reset 2); CTRL[5] selects the plain parabola.
     - ``model`` case mu_sweep both ways; ``rtl`` case farrow_taps.
     - met: μ sweep 0.117 / 0.141, 0.124 / 0.133 and 0.101 / 0.104 UI peak to peak with and without it at tt, ss and
       ff (``model``, CI run on aa4b03e); farrow_taps passes (``rtl``)
   * - D3
     - Revision 3 of the comparator was set aside because the model's threshold servo read a metastable latch at the
       clock's fall.
     - serious
     - The servo reading the decision where kea_rx captures it, and revision 3 (or better) drawn.
     - ``cmp`` hysteresis at every corner and ss −40 °C; the trim bench's memory faults; ``model`` at ss;
       ``make servo-test`` (a late decision, one unresolved at the capture edge, one that turns after an early read).
     - partly met: every threshold search reads q and qb at the capture edge and retries an unresolved decision.
       Revision 5 (revision 4's output stage on 4 µm inputs) is drawn in place of revision 2, with san's column
       moved away from oa: 0, +0.39 and 0 mV of hysteresis at tt, ss and ff and +0.16 mV at ss −40 °C (``cmp``,
       CI run on f77ef69), so the rows cmp_hysteresis and cmp_hysteresis_cold are met, and the trim bench finds a memory fault
       in 5 of 100 samples. Without the memory the drawn cell takes 476 ps at ss against the 450 ps evaluate phase
       (signoff/pending cmp_decision_eval)
   * - D4
     - The references sit below the held common mode, so the reference weight is 0.78 at tt and 0.53 at ss −40 °C
       and one ladder cannot place the thresholds at every corner.
     - serious
     - A reference weight of 1 at every corner (the comparator's revision, N5).
     - ``adc`` thresholds; ``model`` thresholds at tt, ss and ff.
     - partly met: revision 5 as drawn weighs its references 0.982, 0.990 and 0.980 at tt, ss and ff and 0.997 at
       ss −40 °C (``cmp``), and the adc bench puts the thresholds within 2.77 mV of their share of full scale at tt
       (11.2 mV with revision 2), where the drawn cell's +2 mV offset is most of the error; the full scale is 395.4,
       436.5 and 498.3 mVppd at ss, tt and ff, so ff stays out (``adc``, CI run on f77ef69; N5)
   * - D5
     - The BER estimate was taken on the analog waveform, not on the decisions.
     - moderate
     - The ``ber`` case scores each symbol's interpolant of 3-bit codes against the noise through the taps in force
       (σ·√ΣW²); the waveform figure is kept as ber_log10_waveform.
     - ``model`` row ber_estimate (stretch).
     - met: −127.7, −126.0 and −13.5 at tt, ss and ff (``model``, CI run on aa4b03e)
   * - D6
     - The comparator's noise is assumed (1 mV rms).
     - moderate
     - Measured on the ``cmp`` bench from .noise over the integration time.
     - ``cmp`` noise figure at every corner; ``make cmp-noise-test`` (a seeded trrandom source of known rms).
     - met: noise_mv_rms from .noise over the integration time, 0.51 / 0.63 / 0.43 mV at tt / ss / ff on revision 5
       as drawn (``cmp``, CI run on f77ef69; 0.58 / 0.80 / 0.45 mV on revision 2), and the model takes it; the reference
       gates' noise is left out (signoff/pending cmp_noise_reference_gates)
   * - D7
     - CI took 1,264 to 2,036 s, over its aim, with the flow still to come.
     - moderate
     - The comparator fault aimed at the cmp bench's trim reach (cmp_trim_cover), so the fault stage reruns the
       short cmp bench in place of the model; the lane on KLU with the 190-bit window, chosen against a reference
       run (doc/lane_step.md).
     - .ci/run's wall time; each bench's CPU seconds.
     - open: CI 4,092 s wall on ee28133 (2,829 s on f77ef69; the figures after it are of f77ef69): the comparator fault's stage took 691 s, the block
       measurements 439–543 CPU-s a corner, the trim bench 21.0 CPU-s a sample, the lane 1,631–1,735 CPU-s a corner
       and the adc bench 926–1,071 CPU-s at each of three corners, over their budgets (signoff/pending). The adc
       bench's 5 ps step (branch citime) is not landed
   * - N1
     - A CTLE window of −3 … 0 dB a stage puts a long run past the outer threshold, so end codes stay above half the
       data samples.
     - serious
     - The window moved to the run level at kea_th's input, 95–140 mV at every corner and crossing, reached by the
       tapped termination.
     - ``frontend`` project rows run_level, run_level_cold and run_level_hot_low (in place of ctle*_dc_gain_hot_low).
     - replaced by E1: the 95–140 mV window put the data samples on the ±100 mV thresholds (116.8, 117.7 and
       115.3 mV at tt, ss and ff, ``frontend``, commit b0b3da6)
   * - N2
     - A mean \|y\| does not normalise a Gardner detector, whose product is quadratic in amplitude and follows the
       crossings' slope.
     - serious
     - kea_norm: the norm from the symbols' swing times the parabola's slope at the mid slots, measured over 32 words
       once the tracking gains are asked for and then kept; during acquisition a norm from the ADC levels.
     - tests/cases/run_sweeps.py (case, lane and edge links, one setting); ``model`` lock at ±3 dB of held_v.
     - partly met: every normal start on the three links locks at ±100 ppm with no checker error; +3 dB locks every
       phase at tt, ss and ff, −3 dB fails at all three (doc/failures.md, Model)
   * - N3
     - Revision 3's trim spans only ±26 mV at ss −40 °C.
     - serious
     - A trim range row at ss −40 °C and the bank sized there.
     - ``cmp`` trim range at ss −40 °C.
     - met: revision 5 as drawn trims monotonically over ±35.1 mV at ss −40 °C (row cmp_trim_cover_cold) and 54.4,
       50.7 and 61.9 mV at tt, ss and ff (``cmp``, CI run on f77ef69)
   * - N4
     - A precompensation FIR ahead of the interpolator rounds its correction away on 3-bit codes or turns the slots'
       picks into multipliers, and a strong one wraps y in 6 bits.
     - serious
     - The FIR folded into the per-word taps, each slot picking its four products from the word's multiples; widths
       from Σ\|W\|·7, so \|y\| ≤ 30 half levels at k = 3.
     - ``rtl`` case farrow_taps (end codes 1010… at μ = 0.5, k = 3); ``make synth``.
     - met in function: y within −30 … +30, no wrap (``rtl``); the interpolator maps to 14,211 cells and kea_rx to
       32,914 against 20,000 (project row synth_cells, missed), setup slack +0.126 ns (``synth``)
   * - N5
     - The ladder's vcm tap also biases the T/H's bottom plates, so re-centring the ladder moves the held common mode
       with it.
     - serious
     - Separate taps for the T/H's common mode and the references' centre, or less common-mode kickback.
     - The comparator's reference weight at every corner; ``adc`` thresholds.
     - partly met: the references are centred on their own tap at the held common mode (0.771 VDD) with vcm kept at
       0.70 V for the T/H; with revision 5 the full scale still spreads 1.30 times from ss to ff as drawn, as the
       gain through the T/H into the comparators moves with temperature and devices (doc/failures.md, kea_ladder
       and the ADC's thresholds); open (signoff/pending adc_full_scale)
   * - E1
     - The front end's level puts the PRBS7 data samples on the ADC's ±100 mV thresholds (81–111 mV at tt against
       −97.3 and +103.0 mV), so a sample's code flips with the pattern and 7 and 12 of 32 phases fail to lock at tt.
     - serious
     - The front end about 5 dB up, a long run 1.1–1.5 times the ADC's outer threshold at every corner, stage 2
       linear there; end_code_share no longer a row (the lane prints it), as the end codes did not break the loop.
     - ``model`` rows lock_p100, lock_m100 and run_ratio at tt, ss and ff; the lane's rows with the new front end.
     - partly met: lock_p100 and lock_m100 met at tt, ss and ff (1,360 / 1,552, 1,424 / 1,552 and 2,256 / 1,936 UI),
       run_ratio 1.31, 1.45 and 1.14, the lane error-free at every corner with eyes of 282–293 mVppd (``model`` and
       ``lane``, CI run on ee28133); the −2 dB lock rows miss at ff, where the ADC's full scale is 494.7 mVppd
       (signoff/pending lock_p100_low)
   * - E2
     - In cal the refn-side gate reaches refp through a 1 µm NMOS that barely conducts at 0.771 VDD, so each
       sample's threshold in cal differs from its threshold in operation.
     - serious
     - Both reference gates reach one node in cal through the switches that serve them in operation.
     - ``comparator`` rows offset_trimmed and offset_sigma over the 100 samples, offsets read in operation.
     - open: 21.91 mV worst trimmed, 22 samples over 12 mV (``comparator``, CI run on f77ef69); not built yet
   * - E3
     - Nothing says which devices set the raw offset (σ 15.65 mV against 11.6 mV).
     - moderate
     - A breakdown with mismatch on one pair at a time over the same seeds, then area where it pays.
     - The breakdown printed by the trim bench; row offset_sigma.
     - open: not built yet
   * - E4
     - The README reads as a change log, with one figure in two tables from two runs.
     - moderate
     - One table of results from the latest CI run, each figure naming it; the history in doc/failures.md.
     - Reading the README against that CI run's log.
     - met: the README's results are one table of the CI run on ee28133; the earlier sections are in
       doc/failures.md ("Results of earlier CI runs")
   * - V1
     - With a linear model a 1 dB compression of the eye breaks model_agreement (18.7 % of 20 % at tt).
     - serious
     - The model applies stage 2's measured curve, S·tanh(x/S) fitted at the corner from two drive levels, and
       stage 2's compression is held to ≤ 0.5 dB.
     - ``lane`` row model_agreement at tt, ss and ff.
     - met: S = 669, 779 and 631 mV fitted at tt, ss and ff (``model``, CI run on ee28133); model_gap_pct over five
       launches in A1
   * - V2
     - Lock rows at ±3 dB sit on the edges of the measured lock window.
     - moderate
     - Rows at ±2 dB (held pulse × 0.79 and × 1.26, the model's +held_scale); ±3 dB kept as a target
       (signoff/pending norm_gain_range); the window's edges on a 0.5 dB grid by ``make lock-window``.
     - ``model`` rows lock_p100_low, lock_m100_low, lock_p100_high and lock_m100_high at tt, ss and ff.
     - partly met: the four ±2 dB rows met at tt and ss; at ff × 1.26 met and × 0.79 missed (3 and 1 phases). The
       window spans −3.5 … +4.0, −4.0 … 0 and −1.0 … +4.0 dB at tt, ss and ff (model/README.md)
   * - V3
     - A level window in millivolts cannot hold the crossings and the lock window together.
     - moderate
     - The level held as its ratio to the ADC's outer threshold at the same corner; the crossings within 2 dB of
       tt's level.
     - ``model`` row run_ratio; ``frontend`` rows run_level_cold and run_level_hot_low.
     - met: run_ratio 1.31, 1.45 and 1.14 (``model``); 240.8 mV at ss −40 °C and 177.1 mV at ff 1.14 V 125 °C
       against 212.4 mV at tt, within 169–266 mV (``frontend``, CI run on ee28133)
   * - V4
     - Stage 2 nearly runs out of tail current charging its load on 1010 at ss −40 °C.
     - serious
     - Stage 2 sized for its real capacitive load within 2.0 mA a stage.
     - ``frontend`` compression at 500 MHz on 1010 at the run level against one tenth of it, the extracted kea_th
       cells as its load, at tt, ss, ff and both crossings (rows ctle2_compression*).
     - met: stage 2 as kea_ctle2 at 0.66 mA a tail compresses 0.207, 0.154 and 0.209 dB at tt, ss and ff, 0.375 dB
       at ss −40 °C and 0.097 dB at ff 1.14 V 125 °C, its supply at most 1.72 mA (``frontend``, CI run on ee28133)
   * - V5
     - The model's thresholds are not the ADC's (full scales 401.3, 390.7 and 452.0 against 436.5, 395.4 and 498.3
       mVppd at tt, ss and ff).
     - serious
     - The servo through the T/H runs with interleave B's comparators and the capture flops' loads, as in the
       lane, and the adc bench probes its outer comparators last; the cause (B's comparators left out of the servo)
       is in doc/failures.md (Model, block measurements).
     - ``adc`` row model_thr_gap: the adc bench runs the model's search beside its own and prints both sets.
     - partly met: 1.49 mV at tt, 2.52 and 2.10 mV at ss and ff (``adc``, CI run on ee28133); full scales 434.4 /
       433.3, 393.2 / 390.7 and 494.7 / 491.9 mVppd by the adc bench and the model
   * - E5
     - No circuit fault moves a row of the model.
     - moderate
     - The comparator fault, or another slip in kea_cmp, aimed at cal_fail_tt with a size that every bench still
       measures.
     - A [[fault]] entry with fails = "spec:cal_fail_tt", caught.
     - open: the comparator fault is aimed at cmp_trim_cover (caught in the CI run on f77ef69)
   * - A1
     - At 0.78 UI at ff the model's eye was 23.5 % over the lane's; track starts close it.
     - serious
     - The model's eye carries the track start.
     - ``lane``, five launches.
     - met: ≤ 4.3 % (CI run on aa070ec)
