# Transient settings of the block measurements and the adc bench

The block measurements (benches/modelblocks.py, run by the model and lane benches at every corner) and the adc bench
(benches/adc.py, tt) keep their transient settings in named constants:

| constant | decks | setting |
|---|---|---|
| `SERVO_TRAN` | clock path and the three threshold servos through kea_th | 1 ps step, 5 ps maximum, the header's reltol 1e-4 |
| `CMP_TRAN` | kea_cmp alone, one run a bisection step | 2 ps step, 5 ps maximum, the header's reltol 1e-4 |
| `TRAN` (adc bench) | staircase and bisection runs | 1 ps step, 5 ps maximum, the header's reltol 1e-4 |

The chain's `.ac` (2,000 points to 10 GHz, the 200 ns window of the pulse) and `.noise` (40 points a decade) are
unchanged. They cost 16 CPU-s of a block measurement.

## How the settings were compared

We ran each setting with `benches/lane_step.py blocks` or `benches/lane_step.py adc` on commit fad9566, on the
corner's model sections as signoff loads them and on the leaf cells that signoff hands to these benches (the drawn
kea_th and kea_cmp with merged fingers, build/study/cells_drawn.spice, copied from the model run of `signoff sim` at tt on f1d5771). The
block study runs one ngspice process at a time where the bench runs two, which changes no figure. The reference of
each is the setting the bench had before. The parameter file of bref_tt is identical, line for line, to that of
the model run of `signoff sim` at tt on f1d5771.

    python3 benches/lane_step.py blocks bref_tt --corner tt --netlist build/study/cells_drawn.spice
    python3 benches/lane_step.py blocks b10_tt --corner tt --netlist build/study/cells_drawn.spice --servo 10p 10p "reltol=1e-3" --cmp-tran 10p 10p "reltol=1e-3"
    python3 benches/lane_step.py blocks bs10_tt --corner tt --netlist build/study/cells_drawn.spice --servo 10p 10p "reltol=1e-3"
    python3 benches/lane_step.py adc aref_tt --corner tt --netlist build/study/cells_drawn.spice --tran 1p 2p ""
    python3 benches/lane_step.py adc a10_tt --corner tt --netlist build/study/cells_drawn.spice --tran 10p 10p "reltol=1e-3"
    python3 benches/lane_step.py adc a5_tt --corner tt --netlist build/study/cells_drawn.spice --tran 1p 5p ""
    python3 benches/lane_step.py compare bref_tt b10_tt bs10_tt
    python3 benches/lane_step.py compare aref_tt a10_tt a5_tt

The CPU seconds are those the benches print. Other benches ran on the machine at the same time, so they read higher
than on an idle machine.

## Block measurements at tt

The parameter file is what the model reads, so a setting must leave it as the reference's. We take 0.2 mV for the
thresholds, the cal offsets and the trim curve (the adc bench's bisection step, a tenth of the decision noise of
1.76 mV rms), 0.5 ps for d_clk and 0.1 % for the T/H's gain.

| quantity | bref_tt (servo 1p / 5p, reltol 1e-4; cmp 2p / 5p, 1e-4) | b10_tt (both 10p / 10p, reltol 1e-3) | bs10_tt (servo 10p / 10p, reltol 1e-3) |
|---|---|---|---|
| CPU s: chain, noise, servos, kea_cmp, all | 11.9, 4.2, 113.9, 86.4, 216.9 | 11.4, 4.7, 76.6, 73.1, 166.2 | 13.0, 4.9, 71.9, 97.6, 187.9 |
| held common mode (V) | 0.89691 | 0.89600 | 0.89600 |
| T/H gain | 0.70337 | 0.70217 | 0.70217 |
| d_clk (ps) | 240.746 | 240.706 | 240.706 |
| thresholds, largest difference (mV) | reference | 0.40 | 0.34 |
| cal offsets, largest difference (mV) | reference | 0.54 | 0.54 |
| trim curve (16 codes), largest difference (mV) | reference | 0.54 | 0.68 |
| thresholds of comparators 0, 3 and 6 (through the T/H) | −139.50, 0.50, 139.50 | the same | the same |

- The servo decks at 10 ps and reltol 1e-3 find the same thresholds for comparators 0, 3 and 6, but the held
  common mode they pass to the kea_cmp decks is 0.9 mV lower and the T/H's gain 0.17 % lower. The comparator
  thresholds, cal offsets and trim curve found from that common mode then move by up to 0.68 mV, beyond the
  tolerance, with the kea_cmp decks unchanged (bs10_tt).
- The kea_cmp decks barely respond to the step. A run of one bisection step (30 comparators, 0.7 ns) took 8.6 s, of
  which ngspice reports 2.4 s of subcircuit expansion and 5.6 s of transient analysis over 155 time points. A 5 ps
  step with a 10 ps maximum took 4.9 s of transient analysis, reltol 1e-3 took 5.5 s and trtol 14 took 6.8 s, all on
  the deck of the reference's first step.

We kept the block settings as they were. The block measurements stay at 200 to 250 CPU-s a corner against 120,
since ten bisection runs of kea_cmp and three servo runs of about 35 s each remain. What would cut them is fewer
ngspice runs, for example the bisection of kea_cmp in one ngspice session, which changes the searches themselves.
The runs at ss were not made, as no setting was chosen.

## The adc bench at tt

The bench ran eight transients of 8 to 22 ns each (the staircase and seven bisection rounds) at a 2 ps maximum step.
Its thresholds are bisected to 0.2 mV, so a setting must give every threshold within 0.2 mV of the reference.

| run | step / max | reltol | CPU s | thr0 .. thr6 (mV) | gain | kickback / raw (mV) | ladder error (mV) |
|---|---|---|---|---|---|---|---|
| aref_tt | 1p / 2p | 1e-4 | 1069 | −149.90, −99.12, −48.73, −2.44, 43.26, 90.14, 138.97 | 1.16239 | 0.391 / 17.50 | 0.514 |
| a10_tt | 10p / 10p | 1e-3 | 398 | −149.90, −98.93, −48.73, −2.44, 43.26, 89.75, 138.97 | 1.16339 | 0.400 / 17.12 | 0.513 |
| a5_tt | 1p / 5p | 1e-4 | 507 | −149.90, −99.12, −48.73, −2.44, 43.26, 90.14, 138.97 | 1.16239 | 0.392 / 17.47 | 0.514 |

- A 5 ps maximum step at reltol 1e-4 gives every threshold of the reference exactly, the same gain and full scale
  (385.16 mVppd), and the kickback figures within 0.04 mV. It halves the CPU time.
- At 10 ps and reltol 1e-3 the last bisection decisions of comparators 1 and 5 went the other way, which moved
  their thresholds by 0.20 and 0.39 mV, so we did not take it.

We chose the 5 ps maximum step (a5_tt): 507 CPU-s at tt against 1,069 for the reference on the same machine, and
1,153 in the CI run on aa4b03e. Other corners were not run, as the bench runs at tt only.
