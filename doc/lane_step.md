# Transient step, tolerance and window of the lane

The transistor deck of the lane bench runs `tran 10p TSTOP 0 10p` with `.options method=gear reltol=1e-3 klu` in the
deck itself, saves only the 21 vectors it writes, and simulates 190 bits. The global `reltol=1e-4` of the [spice]
options stays in force for every other bench. KLU and the saved vectors change the cost, not the method: in a 30 ns
cut of the tt deck they gave the same time points and the same codes as the default solver with every vector saved.

## Window

The pattern is the preamble (24 bits), the SOF word (8) and PRBS7 (127), followed by idle bits. The last PRBS7 bit
reaches kea_th 11.6 ns after its launch (channel_frontend_delay_ns at every corner), and the bench fails unless at
least 16 code lines follow it. With 190 bits, 18 lines followed it at tt, ss and ff in the lane runs of `signoff sim` on f1d5771. With
188 bits 16 lines follow, the first of them 0.6 ns after the last bit, and at ss with kea_cmp revision 4 only 15
followed, so the bench stopped. We went back to 190 bits. A shorter run would need a shorter flush of the logic,
which we did not study.

The first bit leaves the TX at 1 ns, and the channel delay before the preamble reaches kea_th is part of the
physical window, so we kept both.

## How the settings were compared

We ran the transistor lane alone for each setting with `benches/lane_step.py run` on commit fad9566. Each run uses
the bench's own deck and measurements (benches/lane.py) with all trim codes at 8 and the corner's model sections as
signoff loads them. The leaf cells are the netlist that signoff hands to the lane and model benches (the drawn
kea_th and kea_cmp with merged fingers, copied from the cells.spice of the model run of `signoff sim` at tt on f1d5771 into
build/study/cells_drawn.spice). A run gives:

- the codes, qa at every clk_adc fall and qb at every rise (187 lines at 190 bits, 185 at 188),
- the setup and hold margins of both interleaves at those edges,
- the eye at kea_th's input and the lane's energy over the PRBS window,
- the share of end codes among the data samples of the PRBS window.

We then ran the logic's preset start on each run's codes (`benches/rx/run_rx.sh +codes=codes_lane.txt
+mode=preset +check_len=127`) with the presets of the `signoff sim` lane run on f1d5771 at tt (phase 11459674, integral
26878, parity 0). The model's eye does not depend on the lane's step, so the model gap moves only with the transistor eye. With
the model's eye of those runs (167.9 mV at tt, 182.1 mV at ss) we give the gap for each run.

    python3 benches/lane_step.py run ref_tt --corner tt --step 5p --max 5p --options "method=gear reltol=1e-4" --bits 190 --netlist build/study/cells_drawn.spice
    python3 benches/lane_step.py run ks10_tt --corner tt --step 10p --max 10p --options "method=gear reltol=1e-3 klu" --bits 188 --netlist build/study/cells_drawn.spice
    python3 benches/lane_step.py run k20_tt --corner tt --step 10p --max 20p --options "method=gear reltol=1e-3 klu" --bits 188 --netlist build/study/cells_drawn.spice
    python3 benches/lane_step.py table ref_tt ks10_tt k20_tt

The CPU seconds are ngspice's user and system time. Other benches ran on the machine at the same time (8 to 12 busy
processes on 8 cores), so they read higher than on an idle machine and differ between runs by the load.

## Runs at tt

Code lines are compared with the reference run `ref_tt` (5 ps, reltol 1e-4), line by line over the 185 lines that
both lengths hold.

| run | tran step / max | options | bits | CPU s | points | lines differing | setup / hold A (ps) | setup / hold B (ps) | eye (mV) | eye (UI) | energy (pJ/bit) | end codes | PRBS errors / bits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref_tt | 5p / 5p | gear, reltol 1e-4 | 190 | 1409 | 56003 | reference | 411 / 274 | 337 / 295 | 143.4 | 0.90 | 7.73 | 0.000 | 0 / 127 |
| ks10_tt | 10p / 10p | gear, reltol 1e-3, KLU | 188 | 917 | 36283 | 11 of 185 | 328 / 274 | 369 / 294 | 142.3 | 0.90 | 7.74 | 0.000 | 0 / 127 |
| k20_tt | 10p / 20p | gear, reltol 1e-3, KLU | 188 | 741 | 29272 | 19 of 185 | 401 / 272 | 364 / 291 | 139.8 | 0.90 | 7.74 | 0.000 | 0 / 127 |

- The model gap reads 17.1 % on ref_tt, 18.0 % on ks10_tt and 20.1 % on k20_tt.
- Neither setting gives exactly the reference's codes. Each differing line differs in one comparator of one
  interleave. In ks10_tt these are comparators 1 and 5 of A (7 lines), comparator 3 of B (3 lines) and comparator 1 of B
  (1 line). At tt A's
  samples sit at the data levels, close to the ±93 mV thresholds of comparators 1 and 5, and B's sit at the
  crossings, close to comparator 3's. A sample within a fraction of a millivolt of a threshold is decided by the
  integration error, so such lines move with any change of step.
- Comparator 3 of A, the data decision, is the same in every line of every run, and the preset start checked 127
  bits with no error on each run's codes.
- The 20 ps maximum step saves about 20 % of the CPU time and nearly doubles the changed lines (19 against 11), and
  it reads the eye 3.6 mV low. We kept the 10 ps maximum step.
- The margins move by up to 83 ps (setup A). A margin is the smallest over all lines, and it is set by the slowest
  decision, which is again a sample near a threshold.

The setting of ks10_tt differs from the bench's earlier one only in KLU and the saved vectors, so a similar number
of changed lines is to be expected from the earlier setting. That setting was not run against this reference.

## Cost of the solver and the saved vectors

A 30 ns cut of the tt deck of the `signoff sim` lane run on f1d5771 (the same deck with `tran 10p 30n 0 10p`),
six variants run two at a time on one machine load, gave these CPU seconds:

| variant | CPU s | points | codes against the first |
|---|---|---|---|
| default solver, every vector saved | 169.5 | 5961 | reference |
| KLU | 163.0 | 5961 | same 26 lines |
| 21 vectors saved | 163.2 | 5961 | same 26 lines, identical waveforms |
| KLU, 21 vectors saved | 154.9 | 5961 | same 26 lines |
| KLU, 21 vectors saved, 20 ps maximum step | 125.3 | 4832 | 1 of 26 lines differs |
| KLU, 21 vectors saved, trtol 14 | 142.2 | 5910 | same 26 lines |

The whole run then costs about 9 % less with KLU and the saved vectors, and 1 % less for the two bits dropped from
the window. A trtol of 14 was not tried on a whole run. KLU gave no singular-matrix warning in the first 2 ns of the
lane at ss and ff (ks10_tt's deck cut to 2 ns on those corners' model sections), where the operating point is
solved. The whole lane was not run at ff.

## Check at ss

We ran the chosen setting and a 5 ps, reltol 1e-4 reference at ss (the slowest corner) in the same way, and the
preset start with the presets of the `signoff sim` lane run on f1d5771 at ss (phase 263099995, integral 26912,
parity 1).

    python3 benches/lane_step.py run ref_ss --corner ss --step 5p --max 5p --options "method=gear reltol=1e-4" --bits 190 --netlist build/study/cells_drawn.spice
    python3 benches/lane_step.py run ks10_ss --corner ss --step 10p --max 10p --options "method=gear reltol=1e-3 klu" --bits 188 --netlist build/study/cells_drawn.spice
    python3 benches/lane_step.py table ref_ss ks10_ss

| run | tran step / max | options | bits | CPU s | points | lines differing | setup / hold A (ps) | setup / hold B (ps) | eye (mV) | eye (UI) | energy (pJ/bit) | end codes | PRBS errors / bits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref_ss | 5p / 5p | gear, reltol 1e-4 | 190 | 1354 | 55844 | reference | 595 / 222 | 420 / 234 | 164.9 | 0.93 | 6.83 | 0.000 | 0 / 127 |
| ks10_ss | 10p / 10p | gear, reltol 1e-3, KLU | 188 | 820 | 36252 | 2 of 185 | 595 / 222 | 424 / 234 | 164.4 | 0.93 | 6.83 | 0.000 | 0 / 127 |

The two lines differ in comparator 3 of B, at the crossings. The margins agree within 4 ps, the eye within 0.5 mV
and the energy within 0.01 pJ/bit. The model gap reads 10.4 % on ref_ss and 10.8 % on ks10_ss. The preset start
checked 127 bits with no error on both, with the presets of tt as well.

## Revision 3 of kea_cmp

Revision 3 of kea_cmp (commit 97d860a) is to replace the drawn revision. We ran the chosen setting and the 5 ps,
reltol 1e-4 reference at tt with the schematics of circuits/ and revision 3's kea_cmp (build/study/kea_cmp_rev3.sp,
from `git show 97d860a:circuits/kea_cmp.sp`), and the preset start with the presets of tt as above.

    python3 benches/lane_step.py run r3ref_tt --corner tt --step 5p --max 5p --options "method=gear reltol=1e-4" --bits 190 --cmp build/study/kea_cmp_rev3.sp
    python3 benches/lane_step.py run r3ks10_tt --corner tt --step 10p --max 10p --options "method=gear reltol=1e-3 klu" --bits 188 --cmp build/study/kea_cmp_rev3.sp
    python3 benches/lane_step.py table r3ref_tt r3ks10_tt

| run | tran step / max | options | bits | CPU s | points | lines differing | setup / hold A (ps) | setup / hold B (ps) | eye (mV) | eye (UI) | energy (pJ/bit) | end codes | PRBS errors / bits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| r3ref_tt | 5p / 5p | gear, reltol 1e-4 | 190 | 1619 | 56490 | reference | 455 / 279 | 450 / 288 | 164.2 | 0.90 | 7.76 | 0.000 | 0 / 127 |
| r3ks10_tt | 10p / 10p | gear, reltol 1e-3, KLU | 188 | 915 | 36283 | 4 of 185 | 481 / 278 | 497 / 288 | 163.1 | 0.90 | 7.76 | 0.000 | 0 / 127 |

The four lines differ in one comparator each (comparator 5 of A in two, comparators 5 and 3 of B in one each).
Comparator 3 of A was the same in every line, the eye agrees within 1.1 mV and the energy within 0.01 pJ/bit, and
the preset start checked 127 bits with no error on both. The setting holds on revision 3 as it does on the drawn
revision 2. The model's eye was not measured on these cells, so no model gap is given. Revision 3 was not run at ss.

## Cost against the budget

The lane bench runs the block measurements (benches/modelblocks.py, unchanged, doc/bench_step.md) and then the
transistor deck. Before this change the CI run on aa4b03e printed 1,233, 1,209 and 1,350 CPU-s for the whole bench
at tt, ss and ff, and the `signoff sim` runs on f1d5771 printed 1,002, 962 and 1,019 CPU-s of ngspice for the transistor
deck at tt, ss and ff (252, 244 and 252 for the blocks).

| stage | tt | ss | ff |
|---|---|---|---|
| transistor deck, earlier setting (`signoff sim` on f1d5771) | 1,002 | 962 | 1,019 |
| transistor deck, this setting (ks10_tt, ks10_ss) | 917 | 820 | not run |
| block measurements, unchanged (bref_tt; `signoff sim` on f1d5771 at ss and ff) | 217 | 244 | 252 |

The study's runs and the earlier runs were made under different loads of the machine, so the rows compare only
roughly. In the cut of the tt deck, where the variants ran side by side, this setting saves about 9 % of the
transistor deck and the shorter window 1 % more. The transistor deck takes 820 to 920 CPU-s in the study's runs,
about its 15 CPU-minutes, and with the block measurements the lane takes about 1,050 to 1,250 CPU-s a corner, over
its 900 in all. A 20 ps maximum step would bring the transistor deck to about 750 CPU-s at tt, at the cost of the
changed code lines shown above.

## Earlier study

The setting before this one (10 ps maximum step, reltol 1e-3) was chosen on the cells of commit 600de16, when every
data sample at tt was an end code. There a 2 ps, reltol 1e-5 reference at tt gave exactly the codes of the 10 ps and
20 ps settings over 227 lines, and at ss 5 of 227 lines moved between a 5 ps, reltol 1e-4 run and the 10 ps one, each
in one comparator near its threshold. With the matched front end the same kind of change now appears at tt.
