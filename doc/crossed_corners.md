# Crossed corners

The three locked corners pair slow transistors with heat, the low supply and wcs passives (ss), and fast transistors
with cold, the high supply and bcs passives (ff). The specification's range (1.2 V ±5 %, −40 to 125 °C, the kit's
process and passive corners) also holds the crossings below, where a block can stop working although it passes at tt,
ss and ff. We ran each block's shortest bench once at each crossing, outside CI. The locked corners are unchanged.

| crossing | transistors | VDD | temperature | res, cap (hbt) |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 125 °C | bcs |
| ss_rc_bcs | ss | 1.14 V | 125 °C | bcs |
| ff_rc_wcs | ff | 1.26 V | −40 °C | wcs |

## How the runs are made

`make crossed` (`JOBS=2` runs two benches side by side) calls benches/crossed.py. It writes
build/crossed/kea_strobe_crossed.toml, which includes signoff/kea_strobe.toml whole and adds the four crossings as
corners of their own, checks it with `signoff validate`, and runs every bench at every crossing as

    signoff sim build/crossed/kea_strobe_crossed.toml BENCH -j 1 --corner CROSSING --out build/crossed/BENCH.CROSSING

The generated configuration is never committed and never placed under signoff/, so CI does not run it and the locked
limits stay untouched. tt runs as well, as the reference of the tail current. `python3 benches/crossed.py --table`
prints the table again from the last logs. For temperature and supply alone, `signoff sim signoff/kea_strobe.toml
clkbuf --corner ss --at temp=-40` writes the same header as ss_cold and printed the same figures; the passive corners
need a corner of their own.

Benches run: frontend (kea_term, kea_bias, kea_ctle), cmp (kea_cmp), th (kea_th with its seven comparators, the
ladder and the four clock buffers), clkbuf (kea_clkbuf) and ladder (kea_ladder). The channel has no kit device and
was not run. The lane (15 CPU-minutes a corner) was not run. The adc bench was run once, at ss_cold, because the cmp
bench showed the comparator's reference weight falling there.

Note that kea_cmp contains only MOS devices, so its figures at ss_rc_bcs and ff_rc_wcs equal those at ss and ff.

## Results

`make crossed` on this commit (every bench and corner; the frontend, clkbuf and ladder figures equal those of the run
before the mends, whose circuits they do not include):

The frontend rows come from `python3 benches/crossed.py --benches frontend` on commit b0b3da6, the front end
matched to the channel and the ADC (tapped termination, constant-gm half in kea_bias); the other rows are older.

The table was made on the trial sizes of the two mends below (kea_th's input switch at 140 µm, kea_cmp's latch PMOS
at 1.5 µm), which were put back. On the cells as committed, kea_cmp does not decide at ss_cold and kea_th tracks at
1.79 GHz there; every other figure of the table that is not kea_th's or kea_cmp's is unchanged by that.

| bench | figure | target | tt | ss_cold | ff_hot_low | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|---|
| frontend | term_ohm | 85 … 115 ohm | 99.93 | 108.5 | 91.62 | 91.62 | 108.5 |
| frontend | s11_max_db | <= -10 dB | -29.13 | -25.27 | -25.21 | -25.23 | -25.24 |
| frontend | tail_ma | tt ± 15 % | 0.4253 (+0.0 %) | **0.3172 (-25.4 %)** | **0.5696 (+33.9 %)** | **0.5409 (+27.2 %)** | **0.3533 (-16.9 %)** |
| frontend | startup_vs_op_pct | starts (0 %) | -9.081e-06 | -7.153e-06 | 2.22e-14 | 1.767e-05 | 2.45e-05 |
| frontend | run_level_mv | 95 … 140 mV | 116.8 | 130.5 | 98.93 | 108.9 | 128.1 |
| frontend | cascade_dc_db | (printed) | -8.95 | -8.345 | -9.927 | -9.136 | -8.539 |
| frontend | cascade_500m_db | (printed) | 2.02 | 3.791 | -0.496 | 0.1524 | 3.638 |
| frontend | ctle_ma | <= 2.0 mA | 0.8613 | 0.649 | 1.139 | 1.082 | 0.7495 |
| frontend | noise_mv_rms | <= 2.0 mV | 0.5074 | 0.4849 | 0.5161 | 0.5403 | 0.4833 |
| frontend | out_cm_v | (T/H input 0.7-0.9 V) | 0.8245 | 0.8323 | 0.7011 | 0.7258 | **0.9046** |
| frontend | eye_height_mv | >= 150 mVppd | 169.1 | 198.9 | **127.4** | **138.6** | 195 |
| frontend | eye_width_ui | >= 0.7 UI | 0.9 | 0.88 | 0.9 | 0.89 | 0.88 |
| cmp | decision_ps | <= 250 ps | **359.8** | **568.3** | **317.5** | **499.4** | **262.1** |
| cmp | clk_to_q_min_ps | (printed) | 152.5 | 190.7 | 146.5 | 203.4 | 119.4 |
| cmp | hysteresis_mv | abs <= 1 mV | **-2.812** | **8.125** | **-4.375** | **2.188** | **-3.438** |
| cmp | offset_mid_mv | (printed) | 0.07812 | 0.07812 | 0.07812 | 0.07812 | 0.07812 |
| cmp | cal_offset_mv | (printed) | 0.07812 | 0.07812 | 0.07812 | 0.07812 | -0.07812 |
| cmp | ref_gain | (printed) | 0.777 | 0.5306 | 0.8946 | 0.8554 | 0.7635 |
| cmp | trim_monotonic | 1 | 1 | **0** | 1 | 1 | 1 |
| cmp | trim_step_mv | ~4.7 mV | 5 | 2.698 | 8.344 | 5.448 | 5.365 |
| cmp | trim_range_lo_mv | <= -35 mV | -43.28 | **-21.41** | -72.34 | -46.88 | -46.72 |
| cmp | trim_range_hi_mv | >= +35 mV | **31.72** | **19.06** | 52.81 | **34.84** | **33.75** |
| cmp | energy_fj | <= 60 fJ | **165.5** | **125** | **173.8** | **142.2** | **192.5** |
| cmp | kickback_mv | (held-node model) | 27.54 | 27.85 | 28.24 | 24.3 | 30.19 |
| th | track_bw_ghz | >= 2.0 GHz | 4.459 | 2.199 | 6.896 | 3.558 | 6.058 |
| th | r_switch_ohm | (printed) | 39.01 | 62.34 | 26.16 | 48.96 | 28.41 |
| th | r_bottom_ohm | (printed) | 60.11 | 125.1 | 43.69 | 87.32 | 38.49 |
| th | held_error_mv | <= 2 mV | 0.02536 | 0.07054 | 0.06419 | 0.6173 | 0.009779 |
| th | gain | >= 0.8 | **0.7748** | **0.7233** | **0.752** | **0.746** | **0.7909** |
| th | memory_pct | (printed) | 0.02501 | 6.007 | -0.04926 | 0.3619 | -0.002863 |
| th | kickback_mv | <= 2 mV | **9.831** | **17.88** | **5.19** | **8.43** | **9.632** |
| th | strobe_after_sample_ps | (printed) | 180.4 | 191 | 168.7 | 165.4 | 193.2 |
| th | hold_after_sample_ps | 50 ± 10 ps | 41.55 | **38.09** | 41.77 | **36.46** | 45.15 |
| clkbuf | d_min_ps | >= 100 ps | 128 | 143 | 112.9 | 115.2 | 137.4 |
| clkbuf | d_max_ps | <= 150 ps | 130.2 | 144.7 | 119 | 122.1 | 139.8 |
| clkbuf | skew_ps | <= 3 ps | 0 | 0 | 0 | 0 | 0 |
| clkbuf | early_lead_ps | 50 ± 10 ps | 50 | 50 | 50 | 50 | 50 |
| clkbuf | early_lead_c180_ps | 50 ± 10 ps | 50 | 50 | 50 | 50 | 50 |
| clkbuf | cross_out_ps | (printed) | 1.79 | 1.89 | 2.99 | 0.16 | 0.67 |
| clkbuf | delay_out_ps | (printed) | 220.5 | 292.4 | 205 | 303.5 | 164.8 |
| clkbuf | energy_pj_bit | ~2.5 pJ/bit | 2.785 | 2.45 | 2.654 | 2.458 | 3.172 |
| ladder | full_scale_mvppd | 360 … 440 mVppd | 400 | 380 | 380 | 380 | 420 |
| ladder | tap_err_max_mv | <= 2 mV | 0.0006 | 0.0005 | 0.0005 | 0.0005 | 0.0006 |
| ladder | vcm_v | (printed) | 0.7009 | 0.6658 | 0.6658 | 0.6658 | 0.7359 |
| ladder | string_ma | <= 0.4 mA | 0.3353 | 0.2928 | 0.3471 | 0.3471 | 0.3237 |
| ladder | kick_err_mv | <= 1 mV | 0.4881 | 0.4464 | 0.5313 | 0.5313 | 0.4465 |

Targets are those of the architecture's block table and the design review's bounds (R1 held error, R8 gain and
kickback, R9 ladder error, F1 decision and hysteresis). The eye targets (150 mVppd, 0.7 UI) are the design targets
above the rows, here taken at the front end's output. A figure in bold misses its target. Misses that the three locked
corners share (the comparator's decision time, energy and hysteresis, the T/H's gain and kickback, the upper trim
range, the hold edge at ss) stand in signoff/pending already and are not repeated below.

## What failed at the crossings

- **kea_cmp did not decide at ss_cold.** With a 2 mV input the latch stalled with oa and ob near 0.6 V through the
  whole evaluate phase, and the cmp bench stopped ("cycle 1: q did not move"). Vtn + |Vtp| comes close to 1.14 V
  there, so both halves of the cross-coupled pair are weak where oa and ob meet. A wider latch decided in 568 ps but
  was put back (below): open.
- **kea_th's track bandwidth was 1.79 GHz at ss_cold** against 2 GHz (input switch 109 Ω, bottom-plate switch 125 Ω a
  side). The th bench also found no operating point there, because interleave B's floating plates leak almost nothing
  cold; the th and adc benches now put 1 TΩ from every node to ground in their hold decks. A 140 µm input switch gave 2.20 GHz but was put back (below): open at 1.79 GHz.
- **kea_th's track memory at ss_cold was 6.0 % with the 140 µm trial** (3.7 % at 80 µm, under 1 % at the locked corners): the
  NAND that closes the wider input switch at the start of track is slow cold, so tracking starts later. There is no
  target on it, but it is inter-symbol interference at the held node (12 mV after a 200 mV sample). Open: the
  static device of that NAND's stack (XAn3) can widen without loading a clock pin; at 64 µm instead of 32 a trial run
  of the th bench at ss_cold gave 5.0 %, so it is not enough alone.
- **The comparator's reference weight is 0.53 at ss_cold** (0.78 at tt, 0.86 at ss), so the thresholds shrink there.
  The adc bench at ss_cold put the seven thresholds at −81.7, −49.9, −22.8, −6.2, −0.1, +25.1 and +65.7 mV, a full
  scale of 197 mVppd against 400 ± 10 %. The PMOS reference switches pass 0.6–0.8 V with their n-well on vdd, so cold
  they hardly conduct and the strobe's kick stays on the reference gates. Not mended: a well on each switch's source
  raised the weight to 0.73 at ss_cold but moves tt from 0.80 to 0.84 (a sweep of our own with a 1.5 ns evaluate
  window), about 5 % on every threshold, so it must come
  with a ladder rescaled on the adc bench at tt.
- **kea_cmp's trim at ss_cold** spans −21.4 … +19.1 mV in steps of 2.7 mV and is not monotonic in the bench, against
  ±35 mV, and its hysteresis is +8.1 mV. The bench reads q 490 ps after the strobe, and at ss_cold 111 of its 180
  bisection decisions were still resolving then, so the trim and hysteresis figures there are partly the bench's
  reading time. Open.
- **The CTLE's DC gain was −3.2 dB at ff_hot_low** (both stages) against −3 … 0 dB, in the front end before it was
  matched to the channel. That window no longer exists: the run level at kea_th's input holds the front end's gain
  instead, and it lies within 98.9–130.5 mV at every crossing against 95 … 140 mV.
- **The tail current moves with temperature by design** (−25.4 % at ss_cold, +33.9 % at ff_hot_low against tt). Half
  of kea_bias's current is a beta multiplier's, in proportion to kT/(q·R), so that the pair's gm·R and with it the run
  level hold over temperature. Over the three locked corners the tail stays within 0.425–0.440 mA. The output common
  mode spans 0.70–0.90 V, and the eye at the front end's output falls to 127 mVppd at ff_hot_low, under the 150 mVppd
  design target, with the run level near the window's floor.
- **kea_cmp's trim step is 8.3 mV at ff_hot_low** (range −72 … +53 mV), against about 4.7 mV. The range still covers
  ±35 mV; the residual after trim grows to half a step, 4.2 mV, inside the 12 mV row. Open.

Everything else met its target at every crossing: the termination (91.6–108.5 Ω), S11, start-up, CTLE current
(1.14 mA at worst), noise, the T/H's held error, the clock buffers' d (112.9–144.7 ps), skew
and early lead, and the ladder (full scale 380–420 mVppd, string 0.35 mA at most, kickback error 0.53 mV at most).

## Mends and the locked corners

kea_th: the input switch PMOS (XMip, XMip2) went from 80 to 140 µm, and was then put back to 80 µm: the wider switch
moved the thresholds through the T/H away from the ladder's sizing (the model bench's threshold search at tt failed on
comparator 0, and at ff the outer thresholds fell from ±179.5 to about ±128 mV), so the cold track bandwidth of
1.79 GHz stays open. The table below is the 140 µm trial. A wider bottom-plate switch did as much per µm,
but its gate loads the early phases and pulled the hold edge 2.7 ps closer to the sampling edge at tt (to 40.0 ps, the
edge of the 50 ± 10 ps bound), so it stays at 42 µm. kea_cmp: the latch PMOS (XM7, XM8) went from 1 to 1.5 µm and
the output precharge (XMr1, XMr2) from 2 to 2.5 µm (the wider latch alone, 2 µm, left the threshold 21 mV apart after
a 1 and after a 0 at ss). It was put back too: at ss and ff the model bench's threshold search through the T/H no
longer found comparator 0 within 31.5 mV of −150 mV. Both tables below are of the trials, and both cold failures stay
open as project rows (th_track_bw_cold, cmp_decision_cold).

kea_th (bench th), before → after:

| figure | target | tt | ss | ff | ss_cold |
|---|---|---|---|---|---|
| track_bw_ghz | ≥ 2.0 GHz | 3.52 → 4.46 | 2.42 → 3.01 | 5.58 → 7.14 | **1.79** → 2.20 |
| r_switch_ohm | (R3) | 68.1 → 39.0 | 85.6 → 49.0 | 49.3 → 28.4 | 109.1 → 62.3 |
| held_error_mv | ≤ 2 mV | 0.015 → 0.025 | 0.095 → 0.375 | 0.011 → 0.019 | 0.060 → 0.071 |
| gain | ≥ 0.8 | **0.776 → 0.775** | **0.777 → 0.775** | **0.758 → 0.756** | **0.742 → 0.723** |
| memory_pct | (printed) | 0.060 → 0.025 | 0.965 → 0.891 | 0.002 → −0.005 | 3.67 → 6.01 |
| kickback_mv | ≤ 2 mV | **13.9 → 9.8** | **13.0 → 8.8** | **13.7 → 10.9** | **18.8 → 17.9** |
| hold_after_sample_ps | 50 ± 10 ps | 42.5 → 41.6 | **37.0 → 36.5** | 46.4 → 45.2 | **38.6 → 38.1** |

kea_cmp (bench cmp), before → after:

| figure | target | tt | ss | ff | ss_cold |
|---|---|---|---|---|---|
| decision_ps | ≤ 250 ps | **370.4 → 359.8** | **489.7 → 499.4** | **262.1 → 262.1** | no decision → **568.4** |
| clk_to_q_min_ps | (printed) | 147.7 → 152.5 | 195.0 → 203.4 | 116.0 → 119.4 | → 190.7 |
| hysteresis_mv | abs ≤ 1 mV | **−1.56 → −2.81** | **−3.44 → +2.19** | **−3.44 → −3.44** | → **+8.13** |
| energy_fj | ≤ 60 fJ | **160.3 → 165.6** | **135.6 → 142.2** | **186.8 → 192.5** | → **125.0** |
| ref_gain | (printed) | 0.771 → 0.777 | 0.850 → 0.855 | 0.757 → 0.763 | → 0.531 |
| trim_step_mv | ≈ 4.7 mV | 5.06 → 5.00 | 5.52 → 5.45 | 5.44 → 5.36 | → **2.70**, not monotonic |
| trim_range_lo_mv / hi_mv | ±35 mV | −43.8 / **+32.2** → −43.3 / **+31.7** | −47.5 / +35.3 → −46.9 / **+34.8** | −47.3 / **+34.2** → −46.7 / **+33.8** | → **−21.4 / +19.1** |
| kickback_mv | (held-node model) | 27.7 → 27.5 | 24.0 → 24.3 | 30.4 → 30.2 | → 27.9 |
| clk_cap_ff | (printed) | 24.7 → 26.3 | 23.2 → 24.9 | 26.2 → 28.0 | → 24.6 |

The before figures at tt come from the first `make crossed` run (`signoff sim build/crossed/kea_strobe_crossed.toml
BENCH -j 1 --corner tt`), those at ss, ff and ss_cold from `signoff sim signoff/kea_strobe.toml BENCH -j 1 --corner C`
(and the crossed configuration for ss_cold) on a copy of the project before the mends; the after figures from
`signoff sim build/crossed/kea_strobe_crossed.toml BENCH -j 1 --corner C` on this commit. The th bench's hold decks
had no shunt in the before runs at tt, ss and ff.

One figure at a locked corner moved out of a target it met: the comparator's upper trim range at ss went from +35.3
to +34.8 mV (target +35 mV; the bisection's step is 0.16 mV). The upper range was short at tt (+32.2 mV) and ff
before, as signoff/pending lists (cmp_trim_range). Otherwise the comparator's hysteresis at tt grows from 1.6 to 2.8 mV
(target 1 mV, missed before), its decision at ss from 490 to 499 ps (target 250 ps, missed before), its energy by
3–4 % and its clock pin by 1.7 fF; its hysteresis at ss falls from 3.4 to 2.2 mV. The T/H's kickback falls by 3–4 mV
at every corner and its track bandwidth rises by a quarter. The wider input switch loads the second CTLE stage's
output with an estimated 20–30 fF more junction a side and interleave; the frontend bench still models the T/H as 300 fF and was
not rerun for it. The adc bench at tt (the project rows adc_full_scale and adc_threshold_error) was not rerun after
the mends, and the adc figures at ss_cold above come from the cell with a 2 µm latch PMOS and 2 µm precharge, before
the final sizes.
