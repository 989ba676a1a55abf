# Transient step and tolerance of the lane

The transistor deck of the lane bench runs `tran 10p TSTOP 0 10p` with `.options method=gear reltol=1e-3` in the
deck itself. The global `reltol=1e-4` of the [spice] options stays in force for every other bench. At tt this setting
gives the same codes as a reference run with a 2 ps step and reltol 1e-5, and it costs about half the CPU time of the
earlier setting (5 ps maximum step, reltol 1e-4).

## How the settings were compared

We ran the transistor lane alone for each setting with `benches/lane_step.py`. Each run uses the bench's own deck and
measurements (benches/lane.py) on the cells of circuits/ as of commit 600de16, with all trim codes at 8, the 230-bit
pattern of that time and the corner's model sections as signoff loads them. A run gives:

- the codes, qa at every clk_adc fall and qb at every rise (227 lines from the first fall after 3 ns),
- the setup and hold margins of both interleaves at those edges,
- the eye at kea_th's input and the lane's energy over the PRBS window,
- the share of end codes among the data samples of the PRBS window.

The CPU seconds are ngspice's user and system time. The machine carried 9 to 10 busy processes on 8 cores during
the study, so they read higher than on an idle machine. The earlier setting took 13 to 18 CPU-minutes a corner
before, and 23.6 here.

    python3 benches/lane_step.py run ref --corner tt --step 2p --max 2p --options "method=gear reltol=1e-5"
    python3 benches/lane_step.py run today --corner tt --step 10p --max 5p --options "method=gear reltol=1e-4"
    python3 benches/lane_step.py run g10r3 --corner tt --step 10p --max 10p --options "method=gear reltol=1e-3"
    python3 benches/lane_step.py run g20r3 --corner tt --step 20p --max 20p --options "method=gear reltol=1e-3"
    python3 benches/lane_step.py run ss_today --corner ss --step 10p --max 5p --options "method=gear reltol=1e-4"
    python3 benches/lane_step.py run ss_g10r3 --corner ss --step 10p --max 10p --options "method=gear reltol=1e-3"
    python3 benches/lane_step.py table ref today g10r3 g20r3
    python3 benches/lane_step.py table ss_today ss_g10r3

## Runs at tt

Code lines are compared with the reference run `ref`.

| run | tran step / max | options | CPU s | points | lines differing | setup / hold A (ps) | setup / hold B (ps) | eye (mV) | eye (UI) | energy (pJ/bit) | end codes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | 2p / 2p | gear, reltol 1e-5 | 3107 | 124512 | reference | 309 / 628 | 213 / 639 | 348.1 | 0.91 | 11.40 | 1.000 |
| today | 10p / 5p | gear, reltol 1e-4 | 1417 | 53235 | 0 of 227 | 309 / 628 | 214 / 639 | 347.4 | 0.91 | 11.40 | 1.000 |
| g10r3 | 10p / 10p | gear, reltol 1e-3 | 762 | 28532 | 0 of 227 | 309 / 627 | 213 / 638 | 343.7 | 0.91 | 11.40 | 1.000 |
| g20r3 | 20p / 20p | gear, reltol 1e-3 | 799 | 22223 | 0 of 227 | 311 / 626 | 215 / 636 | 342.7 | 0.91 | 11.40 | 1.000 |

- Every setting gives exactly the reference's codes. The margins agree within 2 ps and the energy within 0.01
  pJ/bit.
- The eye reads 4.4 mV (1.3 %) low at a 10 ps step, because the waveform is folded on a coarser time grid. That is
  small against the 100 mV row and the 20 % of the model's agreement.
- At reltol 1e-3 the maximum step sets almost every step (69 % of the steps are exactly 10 ps). A 20 ps maximum
  takes 22 % fewer points but more Newton iterations a point, so it costs no less.

## Check at ss

At ss there is no reference run, since one would take about an hour of CPU. The chosen setting is compared with the
earlier one.

| run | tran step / max | options | CPU s | points | lines differing | setup / hold A (ps) | setup / hold B (ps) | eye (mV) | eye (UI) | energy (pJ/bit) | end codes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_today | 10p / 5p | gear, reltol 1e-4 | 1416 | 51640 | base | 25 / 7 | 11 / 27 | 353.9 | 0.86 | 9.63 | 0.827 |
| ss_g10r3 | 10p / 10p | gear, reltol 1e-3 | 883 | 28532 | 5 of 227 | 17 / 10 | 10 / 28 | 351.5 | 0.86 | 9.64 | 0.827 |

The five lines that differ each differ in one comparator (comparator 1 of A on lines 51 and 75, comparator 1 of B
on lines 57 and 64, comparator 5 of B on line 126). These are comparators with the input near their threshold,
which decide late at ss (490 ps at 2 mV in the cmp bench). Their outputs change within the 7 to 25 ps capture margin
of ss, so a few picoseconds of integration error move them across the capture edge. The codes at ss therefore
depend on the step while the capture margin misses its 100 ps (design review R2). A faster comparator is the fix,
not a finer step. The eye, its width, the energy and the end-code share at ss agree as at tt.

## Choice and cost

We chose a 10 ps maximum step and reltol 1e-3, both in the lane deck's own `.tran` and `.options` lines. With it
the transistor run took 762 CPU-s at tt and 883 CPU-s at ss for 230 bits on the loaded machine.

The pattern was also shortened from 230 to 190 bits. The last PRBS7 bit reaches kea_th 11.5 ns after its launch, and
a preset start on an ideal-link file passes with 160 code lines and gives an error with 150. The bench now fails
unless at least 16 code lines follow the last PRBS7 bit at kea_th, and 190 bits leave about 19.

The whole bench at the three corners, `signoff sim signoff/kea_strobe.toml lane --corner C` on commit d484ecf,
run side by side on the loaded machine, printed these CPU seconds a stage (190 bits):

| stage | tt | ss | ff |
|---|---|---|---|
| block measurements (modelblocks, ngspice) | 205 | 210 | 218 |
| model export (Verilator) | 0.3 | 56 (with the model's build) | 0.2 |
| transistor lane (ngspice) | 681 | 674 | 796 |
| RTL preset start (Verilator) | 0.02 | 0.02 | 0.02 |
| total | 886 | 941 | 1014 |

The transistor lane stays within its 15 CPU-minutes at every corner. The block measurements take 3.4 to 3.6
CPU-minutes against their allowance of 2.
