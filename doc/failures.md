# Design failures

Each note: what failed, its cause, its fix. Newest at the end of each block.

## Channel (bench)
- **A delay-reduced ladder fit went unphysical.** Scaling only the ladder's plain L and C to a small share of the
  delay, with the full loss kept, gave 1–2 dB errors and negative plain C. Cause: the skin and dielectric branches
  carry capacitance and inductance tied to the loss, which swamped the reduced plain L and C. Fix: plain L and C fixed
  at 0.55 ns and 50 Ω; the branch values fitted directly to the trace's S21 in magnitude and phase.
- **Skin branches collapsed to nothing.** A six-branch fit drove branches to R ≈ 2e-7 Ω and L ≈ 1e-15 H. Cause: too
  many free branches for an unconstrained least-squares fit. Fix: four skin and four dielectric branches with a weak
  pull of each towards its physical start value.
- **`tran 1p` forced 1 ps steps.** Cause: ngspice caps the step at the print step. Fix: the maximum step is the fourth
  argument of `tran` (e.g. `tran 10p TSTOP 0 5p`); the lane and channel benches use it.

## kea_clkbuf
- **d from an inverter chain alone** spread 47–88 ps a stage over the corners and could not hold 100–150 ps. Fix: outd
  taken from a branch off the first inverter through an rppd–gate-capacitance delay, in parallel with a slower main
  path, so both paths slow together.
- **The first RC delay** had a MIM cap driven by a 1 µm inverter: the driver's resistance set the delay and d spread
  163–325 ps. Fix: driver resistance small against the rppd string, gate-oxide capacitance (−4 % at ss) instead of
  MIM (±10 %).
- **Rise/fall imbalance**: mixed stage fan-outs misaligned rising against falling edges by up to 4.3 ps at ss. Fix:
  stages paired with equal fan-out (≤ 1.8 ps).
- **Bench bug**: early_lead_ps first read −950 ps because edges were paired across the window boundary. Fix: each fall
  paired with the nearest earlier early-phase fall.

## kea_ladder
- **The kickback model without return charge** drew 14 × 5 fC every 500 ps as DC (140 µA) and drifted the string
  45 mV; a gate draws no DC. Fix: the bench gives the charge back at precharge.
- **Tap capacitors only to ground** left 0.82 mV differential error at the strobe for the mixed pattern (3.8 mV
  one-sided). Fix: 2 pF across each symmetric tap pair as well: 0.41 mV (1.74 mV one-sided).

## kea_rx (logic)
- **Basepoint at or before the interpolant** (μ in [0, 1)) made edges interpolate late, and the lock point was 0.2 UI
  off on a τ = 0.25 UI link; a centred basepoint (μ in [−½, ½)) was symmetric but jumped at μ = ±½, and those jumps
  set the lock point (up to 0.22 UI off, with cycle slips). Fix: the basepoint stays at or before the interpolant so
  the detector curve is continuous; the remaining bias (±0.05 UI as μ sweeps) is open (recovered jitter).
- **First loop gains** (acquisition 4/3, tracking 7/10) swung the integral to ±150–770 ppm during acquisition and
  tracking took thousands of words to bleed it off. Cause: damping too low for the detector gain, which depends on
  the amplitude and was 3× below the estimate. Fix: acquisition 3/1, tracking 6/7 (ζ ≈ 0.9 on the case link).
- **Preset extrapolated from the integral at word N** missed by 0.2 UI at word 0, because the integral wanders
  ±60 ppm while tracking. Fix: the harness fits the slot grid over the tracking words.
- **The wrong-parity preset case passed** on noise-free codes, because the one-pole eye is open for nearly a full UI.
  Fix to the case, not the design: seeded 10 mV noise; 16 of 20 such runs now fail as they should, 4 stay listed as
  misses in tests/cases/README.md.

## Front end (kea_term, kea_bias, kea_ctle)
- **Inline comments**: ngspice rejects ` * ` after a device line. Fix: ` $ ` before an inline comment.
- **First CTLE**: the tails (36/0.5 µm) were in triode under a 0.20 V source node (gds 2 mS), losing half the
  degeneration. Fix: a wider input pair (80 µm) lifts the source to 0.26 V; 288/1 µm tails give Vdsat 0.16 V.
- **First bias** (NMOS Vgs/R with a PMOS diode mirror) did not fit in 1.14 V: PMOS Vsg plus the NMOS Vgs left no room
  and it settled with a device in triode at the wrong current (−25/+34 %). Fix: sense on the PMOS side, with the
  tail-mirror NMOS diode as the load.
- **Start-up too strong**: it held the loop in a wrong state with the PMOS gate at 0.1 V. Fix: a weak 0.15/4 µm
  pull-down switched off by vbn.
- **Wide PMOS threshold**: a single-finger 40 µm PMOS showed Vth 0.52 V in the kit's model against 0.35 V at 4 µm.
  Fix: fingers of 4 µm or less.
- **Too much peaking**: Cs 2.4 pF gave a 19 dB cascade boost and overshoot. Fix: Cs 1.54 pF; the cascade still boosts
  16.7–19.0 dB against the channel's 12.3 dB (stage 2 at ff needs its 7 dB), so transitions reach about ±0.5 V at the
  ADC input.
