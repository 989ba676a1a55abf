# Transient settings of the block measurements and the adc bench

The block measurements (benches/modelblocks.py, run by the model and lane benches at every corner) and the adc bench
(benches/adc.py, tt) keep their transient settings in named constants:

| constant | decks | setting |
|---|---|---|
| `SERVO_TRAN` | clock path and the three threshold servos through kea_th | SERVO_SETTING |
| `CMP_TRAN` | kea_cmp alone, one run a bisection step | 2 ps step, 5 ps maximum, the header's reltol 1e-4 |
| `TRAN` (adc bench) | staircase and bisection runs | 1 ps step, 5 ps maximum, the header's reltol 1e-4 |

The chain's `.ac` (2,000 points to 10 GHz, the 200 ns window of the pulse) and `.noise` (40 points a decade) are
unchanged. They cost 16 CPU-s of a block measurement.

## How the settings were compared

We ran each setting with `benches/lane_step.py blocks` or `benches/lane_step.py adc` on commit fad9566, on the
corner's model sections as signoff loads them and on the leaf cells that signoff hands to these benches (the drawn
kea_th and kea_cmp with merged fingers, build/study/cells_drawn.spice, copied from a model run on eada7d6). The
block study runs one ngspice process at a time where the bench runs two, which changes no figure. The reference of
each is the setting the bench had before.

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

BLOCKS_PLACEHOLDER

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
