# Review table

Each finding of the design review of the plan (the project's "design review of the plan", 2026-12-19, R1–R9) and of
the second review of the plan (cases C1–C3, see doc/design_review.rst), with the test or run that answers it, where
its figure prints, and its status. "Met" means the figure printed by the named run meets the bound; the run is named so
that it can be repeated.

| finding | test or run | where it prints | status |
|---|---|---|---|
| R1 comparators fired as the hold began | `th` bench: held-value error at the comparator strobe, kea_th loaded by its 7 kea_cmp, clocked through kea_clkbuf | `th.held_error_mv` (≤ 2 mV at ss) | met: 0.015 mV at tt, 0.095 mV at ss (`signoff sim … th --corner tt/ss`) |
| R2 capture raced the next decision | `lane` bench: qa read at the falling, qb at the rising edge of clk_adc; setup and hold margins of both interleaves | `lane.setup_a_ps`, `lane.hold_a_ps`, `lane.setup_b_ps`, `lane.hold_b_ps` (≥ 100 ps) | met at tt (309/628, 214/639 ps) and ff (277/597, 203/604 ps); **missed at ss** (25/7, 11/27 ps): the comparator decides in 490 ps at ss (open, signoff/pending cmp_decision) (`signoff sim … lane --corner C`) |
| R3 the bottom-plate switch could not conduct | `th` bench: CMOS bottom-plate switch to the ladder's vcm; track bandwidth and switch resistances | `th.track_bw_ghz` (≥ 2 GHz at ss), `th.r_bottom_ohm`, `th.r_switch_ohm` | met: 3.52 GHz at tt, 2.42 GHz at ss; bottom-plate switch 60.1/87.3 Ω, input switch 68.1/85.6 Ω at tt/ss (`signoff sim … th`) |
| R4 the transistor lane could not reach CHECK | preset start in kea_rx; the lane bench loads the presets and checks 127 PRBS7 bits | `lane.prbs_bits` (≥ 127), `lane.sof_found`; preset cases (b) in tests/cases/README.md | met: 127 bits, 0 errors at tt, ss and ff (`signoff sim … lane`); 20 of 20 preset cases on the ideal link; the logic's own bench case comes next issue |
| R5 presets from the model had the wrong sign and a stale phase | one ppm convention (ADC faster is positive) in the lane bench's clocks, kea_rx and docs; the training export Φ0 = Φ(N) − F·N; preset landing error | tests/cases/README.md, column land_ui (≤ 0.05 UI); the model case comes with the model | the lane's clocks, kea_rx and rtl/README.md use one convention (ppm > 0: ADC faster); the ideal-link preset cases land within 0.041 UI (20 of 20); the model's case is next issue |
| R6 the trim search never tested its end code | RTL bench cases at +34, +50, −50 mV; the planted out-of-range comparator in the trim bench | — | next issue (the CAL search and the trim bench are not built) |
| R7 the vertical budget held only at μ = 0 | model case with μ held at 0.5; `make budget` | — | next issue (model and budget not built) |
| R8 seven comparators loaded the floating hold node | `adc` bench: ramp at the T/H input, 7 input-referred thresholds, gain, kickback | `adc.thr0_mv` … `adc.thr6_mv`, `adc.gain`, `adc.kickback_mv` | thresholds measured through the T/H at tt: −149.9 … +142.9 mV; T/H gain 0.776 (below 0.8, open); kickback 13.9 mV in the th bench at tt (open); ss/ff not run |
| R9 the ladder could not be both ≤ 100 µA and settled | `ladder` bench (kickback charge model on all 14 taps) and `adc` bench (real comparators) | `ladder.kick_err_mv`, `adc.ladder_err_mv` (≤ 1 mV) | met at tt: 0.49 mV (ladder bench, charge model), 0.78 mV (adc bench, real comparators); ladder bench at ss/ff on the first ladder: 0.38/0.44 mV |
| C1 the ladder scaled by 1/gain | ladder taps at 25 mV × gain of kea_th; `adc` bench checks the 7 thresholds at kea_th's input | `adc.thr*_mv`, `adc.full_scale_mvppd` | fixed in the ladder; thresholds within 8.5 mV, full scale 390 mVppd at tt; the residual is open (signoff/pending case_c1_ladder_gain) |
| C2 lock declared on a silent line | rule written into the sequencer's description (rtl/README.md); transition count in the lock rule | — | not built yet (full sequencer next issue); listed in signoff/pending |
| C3 the checker's start word cannot be timed by a real far end | rule written into the checker's description (rtl/README.md) | — | not built yet (self-seeding checker next issue); listed in signoff/pending |

Figures name the bench and corner that printed them; each is a `signoff sim signoff/kea_strobe.toml BENCH --corner C`
run on the cells of the commit that wrote this table (the lane's figures are the same runs as the README's table).
