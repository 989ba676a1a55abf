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
- **Planned loads, not the lane's.** The buffers were sized for 60 fF of switch gates and 66 fF of comparator clocks,
  and kea_lane balanced them with 0.5 pF of ideal dummies (about 0.7 pJ/bit). Measured as charge a cycle on the real
  loads at tt, the main phases carry 116 fF, the early phases 174 fF and the delayed copies 175 fF (186 fF with
  clk_adc), and without the dummies the T/H's hold switch closed only 37–43 ps after the sampling edge. Fix: the
  clkbuf bench drives both kea_adc and the ladder, the early phases got kea_clkbuf_early without the delayed branch,
  and every stage was sized again on those loads (2.46 pJ/bit at tt, from 2.79 on the planned loads).
- **A 0.25 µm input inverter in the early buffer** made the early lead corner-dependent (42 to 51 ps, against a 2 ps
  spread before). Cause: the narrow stage slowed down more at ss than the main path's stages. Fix: the input
  stays at 0.3 µm and the taper behind it is made slower instead.
- **d's rise against its fall.** The receiver after the RC moved d's rise against its fall by about 10 ps between P/N
  1.8 and 2.0 (cross_outd up to 11 ps at ff). Fix: P/N 1.9 (d 123–134 ps over rise, fall and corners).
- **The RC part of d falls at ss.** The first sizing assumed that the rppd delay grows at ss. In sweeps on capacitors of
  the real loads' charge, a resistor unit added 14.3 ps to d at tt, 11.7 ps at ss and 15.1 ps at ff, because the
  minimum rppd's end resistance falls with temperature (125 °C at ss).
  Fix: the inverter part of d is kept positive, so that it grows at ss and offsets the RC.
- **The model's threshold search stopped at ss** with the new buffers: comparators 0 and 6 of A sit at −192.5 and
  +192.5 mV at kea_th's input (−190.5 and +190.5 mV at ff, ±155 mV at tt; comparator 0 at −161 mV at ss with the old
  buffers), beyond the search's ±31.5 mV around ±150 mV. Swapping buffers in the model's servo deck put the cause in
  the main-phase buffers (the old ones with their dummies give −161 mV again), while their outd edge rate (85 or 108
  ps), outd high time (500 to 517 ps), strobe time (173 to 184 ps after the sample) and c0 edge rate did not move it.
  In every variant the decisions near the threshold are still open when the search reads q, which is the comparator's
  490 ps decision at ss (review F1). Fix to the bench: a search that ends one way runs once more a span further. The
  full scale at ss and ff stays open, and the adc bench at tt moved comparator 0 from −149.9 to −174.9 mV (worst
  threshold error 24.9 mV, from 8.5) while the other six moved by 9 mV or less; the cause is not found yet.
- **Jittered bench phases and the skew.** With 1 ps rms on every source edge, a skew read between buffered edges
  carries about 1.4 ps rms of the sources' own jitter. Fix: the clkbuf bench measures each buffered edge from its own
  source edge, whose time the clock writer returns.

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
- **Lock lost on a PRBS31 start.** With MIN_TRANS at 64 the sequencer dropped lock about 100 words after locking on a
  far end that had just started PRBS31, though the loop held. Cause: a PRBS31 generator started from all ones gives as
  few as 30 transitions in 256 bits over its first few thousand bits, and 64 even later. Fix: MIN_TRANS resets to 16,
  which a silent line still never reaches, because transitions are counted through the ±50 mV thresholds.
- **Gear shift at the wrong frequency.** With ACQ_THR at 16384 (61 ppm) the first-cut loop left ACQUIRE in the middle
  of a swing of its integral (233 ppm on a 100 ppm link) and then lost lock or made errors. Cause: in ACQUIRE the
  integral swings by tens of thousands of units, and a loose threshold takes a flat moment of a swing for a settled
  loop. Fix: ACQ_THR resets to 4096; the threshold has to be chosen again for each loop.
- **The first capture missed half-cycle paths at the slow library** (design review P2): the divider's count went
  through a decoder and 56 enable multiplexers into A's falling-edge word register, about 1.5 ns against 0.475 ns.
  Fix: the clk_adc domain was rebuilt from full-cycle paths. A one-hot ring replaced the count, the word registers
  load through latch-based clock gates enabled straight from the ring, and clk_word became its own register.
- **The ring's self-correction missed the cycle**: refilling the ring from a 7-input NOR of its bits, behind the
  hold multiplexer, gave 0.905 ns of logic against 0.80 ns (slow library, 5 % derate, slack −0.105 ns). Fix: no
  self-correction and no hold multiplexer. The ring is reset to cycle 0 by the clk_adc synchroniser's output, so
  every ring path is flop to flop.
- **Timing the unbuffered netlist** showed a 638-load reset net taking 7–14 ns, with slews of 9–18 ns. That was not the
  design. Fix: `make synth` builds buffer trees with OpenROAD's pre-placement repair_design before OpenSTA runs.
- **Precompensation did not move the μ-dependent bias.** With the 3-tap FIR ahead of the 3-point interpolator, k = 0,
  1 and 2 gave the same lock points to 0.001 UI, and the 4-point piecewise-parabolic interpolator still moved ±0.06 UI
  with μ. Cause: the bias is aliasing of the link's spectrum at 2 samples a UI (a 16-tap sinc interpolator on
  unquantised samples moved 0.048 UI, and 0.011 UI at 4 samples a UI), not interpolator droop. Fix: none in the
  interpolator; the tracking loop is narrower than the rate at which μ sweeps at 100 ppm. The precompensation was removed.
- **The gear shift to narrow gains left the phase 0.1–0.3 UI off** for thousands of words. Cause: the integral took in
  the phase pull-in (a phase step φ₀ leaves about φ₀·2²¹⁺ᵏᵖ⁻ᵏⁱ in it) and converged far more slowly than the gains
  narrowed. Fix: the integral is held for the first 32 words, ACQUIRE runs 128 words, and the tracking gains are reached
  one step every 128 words.
- **The Gardner detector with products locked 0.042 UI early** on the case link, so the μ-dependent bias took the phase
  past 0.1 UI and lock came after up to 5,900 UI. Cause: the products weight transitions by their swing, and after short
  runs the one-pole link crosses early. Fix: decisions in place of the symbol interpolants (+0.008 UI), which also
  removed the 9 products.
- **The detector locked to the sample grid on the lane-like link** (end codes on 79 % of the samples): a mid slot
  between −7 and +7 interpolates to zero half-way between the samples, whatever the crossing. Fix, in part: such slots
  are left out (blind); the bias is still ±0.10 UI there. Open: the front end's overshoot (design review F7).
- **Bench bug: the reset never reached kea_rx** in the first Icarus reset test. rst_n was 0 from its declaration, so
  no falling edge triggered the asynchronous resets, and every register stayed unknown. Fix: rst_n starts unknown and
  is asserted 100 ps in, as at power-up.
- **Bench bug: register writes lost in Verilator.** Releasing reg_we by a non-blocking assignment at the clk_word edge
  that should take the write dropped every write, because clk_word is made inside kea_rx and Verilator applied the
  testbench's update before the register block sampled. Fix: the rtl bench releases the port 1 ps after that edge.
- **No lock at ±1,000 ppm, and a slip at every ACQUIRE restart** (rtl bench, cases ebuf_p1000 and ebuf_m1000): the
  sequencer stayed in ACQUIRE for the whole run of 4,000 words, restarting every 512. At +1,000 ppm the integral, read
  every 64 words, wandered between about 790 and 1,210 ppm on the acquisition gains, far outside ACQ_THR (15 ppm).
  Each restart raises the loop's load, which reloads the NCO's phase and parity presets as well as the integral, so
  the recovered stream slips a few bits after each restart (2 and 50 broken PRBS7 bits in 2,000 words). Only
  `locked`, low throughout, tells, and the elastic buffer's own flags stayed clear. Fix: open; the specification's rows stop at ±300 ppm, where the
  bench locks and the stream is unbroken.
- **A good lock lost on the integral's swing** (logic bench, normal_start, lock_loss, ebuf_p300): with the new loop
  the sequencer locked after 72 words, while the acquisition gains (kp 1, ki 2) still swung the integral from −87 to
  +304 ppm on a 100 ppm link, and the loss watch took it back to ACQUIRE at LOSS_THR 24576 and 49152. Cause: the
  integral settles only as the gear steps narrow the gains, 640 words in. Fix: the loss watch leaves the integral
  out until the loop filter reports the tracking gains reached (`geared`), and counts only transitions before that.
- **Lock after 1,728 UI from one starting phase** (case link, +100 ppm, ACQ_MIN 64): a large pull-in kept ACQUIRE's
  window from passing until word 150, and TRACK's window came after it. Cause: ACQUIRE's settle test only delays a
  loop whose gear steps are fixed to the start of the run. Fix: ACQ_MIN 32, so ACQUIRE ends at the first window after
  the held integral and the lock decision rests on TRACK's window (worst 1,280 UI).
- **A quicker lock on a calmer integral came too early**: GAIN_ACQ ki 4 locked within 768 UI, but one phase at
  +100 ppm left 0.1 UI after `locked` (0.17 UI). Fix: ki 2 kept.
- **The blind rule switched the loop off on the edge link** (300 mV, τ = 0.1 UI, every sample an end code but those
  next to a crossing). With the decision-directed detector, v_sum was 0 on every tracking word from 22 of 32 starting
  phases at 0 ppm, the integral stayed at 0 and the phase stayed up to 0.38 UI off. Cause: leaving out the mid slots
  between opposite end codes left no term at all on such a link. Fix: the detector of the requirements,
  (y[k] − y[k−2])·y[k−1], with every mid slot counted; the error is now at most 0.19 UI, where the samples leave the
  crossing anywhere in the half-UI between them.
- **Gardner's form put the lock point 0.044 UI early on the case link again**, 0.096 UI at the worst μ, so at ±100 ppm
  lock within 0.1 UI took up to 5,985 UI and was not reached from 17 of 64 starting phases in 6,000 UI (728 UI with
  decisions). Cause: the products weight transitions by their swing. Fix: none in the detector, which is the one the
  requirements state; open.
- **The detector and interpolator were too large** for kea_rx's 20,000 cells: 4,922 and 8,037 cells with y in 1/8
  level, 9 products of 8 × 7 bits a word. Fix: y in ½ level (products of 6 × 5 bits), the Farrow on 3-bit codes with
  its sum in 1/128 level, and no blind flags: 2,809 and 6,434 cells. The loop figures moved by a few thousandths of a
  UI either way; the case link's μ-dependent bias went from 0.060 to 0.065 UI (open, with the bias itself).
- **Operands in ¼ level saved too little**: 3,655 and 6,502 cells, 2,724 fewer than at 1/8 level, and the loop figures
  moved about as much as at ½ level (case bias 0.064 UI). Fix: ½ level.
- **Three unsigned weights a slot made the Farrow larger.** Written as y = 2(c0·u[m] + w1·u[m+1]) − a·(u[m−1] + u[m+2])
  − 7, with c0 = 1 − w1 + 2a and three selections from the word's multiples, it mapped to 6,711 cells against 6,502 for
  two selections by |h1| and |h2| with the signs applied after. Fix: kept the sign-magnitude form.
- **Signed products summed in one expression made the detector larger** (4,359 and 4,416 cells against 3,733 on
  magnitudes, at ¼ level): Yosys built each product on its own. Fix: products on magnitudes, negative terms as ones'
  complements and their count added once (78 cells fewer).
- **The loop filter missed setup by 10.0 ns** at the slow library (`make synth`, det_norm to e). Cause: the product
  v_sum · DET_NORM, a shift and two saturating 40-bit sums in one word, and the synthesis maps every adder as a ripple
  chain of about 0.17 ns a bit. Fix: the shifted products are registered, and the second stage forms I − vi and
  I − vi − vp side by side. The loop latency grows to 5 words, and the worst normal start of 32 on the case link moved
  from 1,216 to 1,424 UI at −100 ppm (1,280 to 1,232 UI at +100 ppm).
- **The checker, the sequencer and CAL missed by 3 to 7 ns** once the loop filter met. Causes: the start-word hunt,
  the error count and the 32-bit counters in one word (checker), and the window's sum, difference, magnitude and
  threshold in one word, ahead of the state and CAL's start (sequencer). Fix: the checker matches every position at
  once, counts errors as a tree, registers its inputs and adds its counts a word later. The window is judged a word
  after the quarter ends, each bound as one carry-save sum.
- **A silent line left ACQUIRE** (logic bench, silent_line and timeout_acquire) once the transitions entered the
  window a word late. Cause: the window restart at the end of CAL took the last CAL word's transitions, which the
  trim steps make. Fix: a restart drops the count of the word before it.
- **kea_rx stays over 20,000 cells** (20,485). Taken: a · |h2| in the interpolator as two choices of four (−1,065
  cells in a run of that block alone), the signs and rounding folded into one sum, the checker's seed and state by
  shifters, one time-out comparator in the sequencer, CAL's vote from the sign. Tried and dropped: w1 · |h1| split
  the same way (+126), h1 and h2 from the odd levels' upper bits (+20), the window differences narrowed to 21 bits
  (+5), CAL's ones counted as a tree with one limit sum in the loop filter (+67 in the whole run), ABC with a 7 ns
  delay target (no change). ABC's area mapping moves a block by some tens of cells between near-equal forms.

- **The Gardner products missed the word's cycle.** With the detector in the requirements' form, the path from the
  interpolator's output through the nine products and their sum into the loop filter took about 10.3 ns at the slow
  library against 8 ns (`make synth`: −2.346 ns). Fix: the terms are registered and v_sum follows a word later
  (−0.312 ns left, in the loop filter's integral-to-step path; loop latency 6 words). A third register that summed the
  two shifted products ahead of the step moved the miss into the product stage (−4.571 ns) and was dropped.
- **The loop filter's step path still missed by 0.312 ns.** Clamping the two shifted product terms to 26 bits (beyond
  that the integral and the step saturate alike, so the clamp changes no output: 800,000 random words against the
  unclamped filter, none differed) cut the step's sums from 32 to 28 bits. Done after the shift in the first stage,
  it moved the miss there (−0.388 ns); done at the second stage's inputs, the filter met and the interpolator's
  a·|h2| path to y became the worst at −0.293 ns. Not kept: the interpolator needs its own stage, which adds a word
  of loop latency.
- **Icarus refused the registered terms.** `tm_q <= tm` on an unpacked array built in Verilator but not in Icarus 13,
  so the reset test of `make rtl` did not build. Fix: the terms are copied one by one.
- **The precompensation did not move the lock point's μ sweep on the model.** Folded into the interpolator
  ([−c, 1 + 2c, −c] ahead of the parabola, six taps quadratic in μ), c = 0, 1/16, 1/8 and 3/16 gave 0.043, 0.058,
  0.047 and 0.055 UI peak to peak at tt, 0.050, 0.047, 0.048 and 0.055 at ss, and 0.086, 0.089, 0.086 and 0.086 at ff
  (mu_sweep, scaled tt, ss and ff files, DET_NORM 16 fixed). A smoothing c of −1/8 gave 0.055, 0.070 and 0.098, and
  −1/4, which nulls Nyquist, left the detector without its mid-slot signal (0.55 UI). Cause: aliasing at 2 samples a
  UI, as with the 3-tap filter before. Kept: k = 2 (c = 1/8), as the specification names the precompensation.
- **The taps computed in the slots' cycle missed setup by 2.96 ns** at the slow library (`make synth`, μ to y through
  two products, the multiples, a selection and a five-term sum). A third interpolator stage met it, but the seventh
  word of loop latency made lock fail the 0.1 UI rule from 4 phases at tt (−100 ppm), 13 and 14 at ss and 1 at ff
  (model, scaled files). Fix: the taps are a table of μ and k built at elaboration.
- **The normalisation's sums as chains missed setup** by 3.28 ns (mid slots' slope, the word's slot count into 17
  conditional adds) and 0.77 ns (the detector's swing). Fix: trees, with the mid-slot mask decoded apart.
- **The first normalisation window rang the loop.** Taken from the start of ACQUIRE, it summed words still in the
  pipeline from CAL and set the norm to 255. With those words skipped, a start 0.5 UI off read the slope up to 8 times
  low (the mid slots sit in the eye), and acquisition at norm 40 to 52 hunted until ACQUIRE's time-out, 500 words.
  Fix: the acquisition norm comes from the ADC levels' differences, which do not depend on the phase.
- **The kept norm followed μ.** With the mid slots' inner difference \|d0\| alone, the kept norm ran from 11 to 24
  over 32 starting phases at tt. Fix: the parabola's slope d0 + t·g1 (11 to 16). Measured as TRACK began, it read
  low after a slow acquisition (50 at tt); it is now measured 32 words into the tracking gains.
- **A kept norm of 255 on the front end's ss file** (jitter case, 0.0207 UI rms). From a start half a UI off, ACQUIRE
  ended before the acquisition norm was set, and the kept window, taken while the slots still moved, read the slope
  many times low. Tried: ACQUIRE ending only once the acquisition norm is set, and a kept norm over 4 times it
  measured again (norm 37 and 0.0066 UI rms there), with the division step's shifter replaced by shifting registers
  to meet setup. The harness's normal starts then made checker errors (case link at −100 ppm, one run slipping with
  22 errors; edge link at +100 ppm, 9 errors) where they had made none, and the lock rows on the front end's files
  did not improve (ss 11 and 8 phases, tt one phase at −100 ppm). Not kept. Open.
- **The acquisition norm's scale has little room.** With the ACQUIRE gate above, which sets the acquisition norm a
  word later, two harness runs (case link, −100 ppm, 0.25 UI, train mode) wound the integral to about −1,060 ppm in
  ACQUIRE and then tracked at about −400 ppm with slips (676 wrong symbols after word 1000), at an acquisition norm of
  22 to 24 against a kept norm of 50 to 71. Raising the level estimate's scale from 2¹² to 2¹³ or 1.5 × 2¹² cleared
  all 238 train-mode runs of the harness, but on the model's scaled tt file the mu_hold case then wound the integral
  to about −6,600 ppm, locked there with slips and made 83,000 to 88,000 checker errors, and the relock after a
  silent line took up to 4,700 UI. Kept: 2¹² without the gate, where none of the 238 runs winds up. Open: the
  acquisition gains (kp 1, ki 2 with 6 words of latency) tolerate little error in the acquisition norm, and the level
  estimate spreads about 3 times against the detector's slope over these links.
- **kea_rx grew to 32,914 cells** (`make synth`, 22,076 before): interpolator 14,211 (6,317), normalisation 2,607,
  detector 3,294 (2,974). The four products a slot of the folded filter cost most of it. Moving the slots' pair sums
  from stage A's registers into stage B saved nothing (32,959 cells). Open, with the cells row.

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
- **CTLE DC gain −3.2 dB at ff, 1.14 V, 125 °C** (crossed corners, ff_hot_low), against −3 … 0 dB. Cause: the DC gain
  goes as x/(1 + x) with x = gm·Rs/2, and hot devices (less gm at the same tail current) with bcs resistors give the
  smallest x. Not mended in that design: a smaller
  Rs costs the same peaking that stage 2 needs at ss with bcs passives (7.1 dB), and a larger load moves the output
  common mode at the low supply. Superseded by the matched front end below, where a stage no longer has a DC gain
  window. The run level at kea_th's input holds that corner instead (row run_level_hot_low).
- **The CTLE over-equalised and overdrove the ADC** (review F7, D1): the cascade boosted 18.3 dB against the
  channel's 12.3 dB of slope, the held pulse's first post-cursor was −36 % of its main cursor, and 93 % of the data
  samples at tt were end codes. Cause: each stage was sized for at least 7 dB of peaking and −3 … 0 dB at DC, so a
  long run sat at ±200 mV, beyond the ±150 mV outer thresholds. Fix: the termination is tapped at 0.4 of each side
  (−8 dB, a resistor ratio), and each stage runs at 0.42 mA a tail with about 5 dB of peaking.
- **First cut of the matched front end** (tap at 0.5, 400 Ω loads, Rs 730 Ω, Cs 0.87 pF, 0.44 mA tails): the run level
  was 75 mV at tt, under 95. Cause: the pair gave 6.9 mS at 0.44 mA, not the 9 mS assumed, so each stage lost 3.4 dB at
  DC and the cascade sat at −12.9 dB. Fix: 550 Ω loads hung from a shared 163 Ω common-mode resistor (the output
  common mode stays near 0.8 V), an 80 µm pair and the tap at 0.4.
- **Cs 1.37 pF (30 µm square)**: the cascade matched the channel's slope at tt, but the held pulse's first post-cursor
  was −17 % (the stages' output poles and the T/H's track pole add to the roll-off), on a working .ac deck (not kept) that
  loads stage 2 with 300 fF a side. Fix: Cs 0.95 pF (25 µm square), −2.4 % at tt on that deck.
- **Cs 0.95 pF with the ADC's own load**: the model bench at tt (commit c608cd0) put the held pulse's first
  post-cursor at +7.0 % and its main cursor at 84 mV. Cause: both interleaves and their comparators load stage 2 more
  than 300 fF (its fitted pole at 338 MHz), and ff sat about 6 points above tt. Fix: Cs 1.19 pF (28 µm square), which
  gives −2.3, −3.9 and +2.5 % at tt, ss and ff (model bench, commit b0b3da6).
- **Run level over temperature with the old bias**: with kea_bias's flat Vsg/R current the run level was 146 mV at
  ss −40 °C and 90 mV at ff 1.14 V 125 °C (a working .ac deck of TX, channel and front end at those corners, not kept), a spread of
  1.62 against the window's 1.47. Cause: the pair's gm·R sets each stage's DC gain, and from cold wcs to hot bcs gm fell
  15 % and rppd 16 %, so each stage lost 1.7 dB. A larger gm·Rs/2 did not help (Rs 1 kΩ with a 160 µm pair,
  or 0.6 mA tails: the same 3.4 dB spread of the cascade). A PMOS reference device of 1 to 4 µm, meant to give Vsg a
  positive temperature coefficient, left nb at 0.01–0.1 V with MN2 out of saturation. Fix: a beta multiplier alone
  makes gm ∝ 1/R, but it overshot (gm·R cold at 0.74 of its hot value and a 2.6× current spread, on a pair's own
  deck). Half of each (the Vsg/R loop and the beta multiplier into the same mirror diode) gave a gm
  ratio of 0.84 cold to hot against 0.84 needed (a pair on its own deck), and the frontend bench puts the run level
  at 98.9–130.5 mV over the three corners and the two crossings (commit b0b3da6).
- **Stage 1 with all its drop on the loads** (no common-mode resistor, 877 Ω loads; stage 2 at 0.65 mA with a
  120 µm pair; development run /work/runs/fe_dev/t1): the run level came to 267–307 mV, 2 dB over the 212 mV aimed at,
  and at ff the held pulse's first post-cursor was +9.7 % and link_500m −4.5 dB. Cause: the larger loads and stage
  2's wider pair put stage 1's output pole lower, and the boost fell with it. Fix: a 75 Ω common-mode resistor with
  672 Ω loads.
- **The new stages on the old Cs** (development run /work/runs/fe_dev/t2): 218–222 mV at tt, ss and ff, but link_500m
  −3.9 dB and the first post-cursor +7.4 % at ff. Cause: the output poles moved down with the larger loads, and the
  Cs of 1.19 pF no longer made up for them. Fix: Cs 1.46 pF in stage 1 and 2.25 pF in stage 2 (zeros near 150 and
  145 MHz), which gives −3.0, −2.3 and −0.8 % at tt, ss and ff (/work/runs/fe_dev/t4).

## kea_cmp
- **Varactors wired as transistors** (first cut): `d g s` = (xa, tb, tb) made a conducting NMOS from the trim line to
  the integrating node, and the comparator barely regenerated. Fix: gate on the integrating node, source and drain on
  the trim line.
- **11 mV hysteresis from the NAND latch on oa/ob**: the latch's input capacitance depended on the stored state. Fix
  (first cut): one inverter on each of oa/ob; revision 2 puts the oa/ob-gated NMOS at the bottom of each NAND stack,
  so oa and ob see the same load whatever the latch holds.
- **Memory from a weak output precharge** (0.5 µm) left 5 mV of memory at tt. Fix: 1 µm, later 2 µm.
- **Transmission-gate dip on the reference gates**: the strobe's gate charge pulled the reference gates down by
  0.15–0.2 V through the switch; a +55 mV input then decided against a +127.5 mV reference. Fix: wider switches and,
  in revision 2, a 3 µm PMOS; the leftover is a reference weight of 0.76–0.85 (`cmp.ref_gain`).
- **Slow output stage**: NOR/NAND latches of 0.6 µm devices into 9 fF took 650–700 ps at ss. Fix: stronger stages;
  still 490 ps at ss in revision 2 (open: the architecture asks 250 ps).
- **Threshold bisection read q too early** at ss after a cold start. Fix: read q − qb at the end of the evaluate phase.
- **The lane was too slow to simulate**: with 60 transistors a comparator the 28 comparators made ~90 % of the lane's
  devices and the lane cost ~11 CPU-s per simulated ns (PSP evaluation dominates). Fix: revision 2 with 30
  transistors (trim varactors driven straight from the trim ports, one side only with a fixed mirrored half; cal by a
  PMOS/NMOS pair per reference gate).
- **False speed from a memory** (revision 2): without xa/xb precharge and with 1 µm oa/ob precharge the reset did not
  finish and the next decision leaned ~80 mV against the last, which made the alternating ±2 mV test look fast. Fix:
  2 µm precharge and a 2 µm xa–xb equaliser.
- **NMOS varactors on non-precharged integrating nodes** gave only ~2 mV a code (xa falls below Vt within ~40 ps).
  Fix: PMOS varactors with bulk on vdd, which invert as xa falls.
- **A MIM cap in place of the always-off varactor units** left a −35 mV mid offset (off-state varactor capacitance is
  not negligible). Fix: the fixed half uses the same varactor units, mirrored.
- **No decision at ss −40 °C, 1.14 V** (crossed corners, ss_cold): on ±2 mV the latch stalled with oa and ob near
  0.6 V through the whole evaluate phase, and the cmp bench stopped with "q did not move". Cause: Vtn + |Vtp| comes
  close to VDD there, so both halves of the cross-coupled pair are weak where oa and ob meet. First fix: latch PMOS
  1 → 1.5 µm and the precharge PMOS 2 → 2.5 µm with it (the wider latch alone, 2 µm, left the threshold 21 mV apart
  after a 1 and after a 0 at ss); it decided in 568 ps there. It also moved the thresholds through the T/H at ss and
  ff, which the ladder was sized for: the model bench's search found comparator 0 more than 31.5 mV from −150 mV at
  both. Put back to 1 and 2 µm, so the cold decision is open (project row cmp_decision_cold) until the comparator's
  repair, which must come with the ladder sized again on the adc bench.
- **Reference weight 0.54 at ss −40 °C** against 0.79 at tt (cmp bench, ref_gain), and the adc bench there gave a full
  scale of 197 mVppd (on the cell with a 2 µm latch PMOS and 2 µm precharge, before the final sizes). Cause: the PMOS reference switches pass 0.6–0.8 V with their n-well on vdd, so cold they hardly
  conduct and the strobe's kick stays on the reference gates. A well on each switch's source gave 0.73 there, but it
  moves tt from 0.80 to 0.84 (about 5 % on every threshold), so it must come with a ladder rescaled on the adc bench:
  open.
- **Revision 2 stalled at mid-rail at ss** (490 ps for 2 mV, `cmp` at ss; review F1). Cause: after the
  integrating nodes collapse, oa and ob settle together near 0.6 V, where both halves of the cross-coupled pair sit
  near threshold at 1.14 V. A bare pair of 1 µm inverters started 1 mV apart at mid-rail grows tenfold in 100 ps at
  ss (τ ≈ 43 ps) and in 187 ps at ss −40 °C; a cross-coupled NMOS pair held up by PMOS loads at 0.83 V grows
  tenfold in 68 ps at ss and 51 ps at ss −40 °C (transient of the pair alone, ss and ss −40 °C models). Fix: below.
- **First attempt, the same StrongARM with xa/xb precharged** (sweep of tail, input, latch NMOS and PMOS widths and
  a lighter set/reset latch, 36 sizings; design runs on the `cmp` bench's ±2 mV stimulus, not kept): 500 ps at best, and no
  decision at ss −40 °C in most sizings. Precharging adds an integration phase and the stall at mid-rail remains.
- **Second attempt, a double-tail comparator** (four-input first stage, PMOS-tailed latch reset low, NOR latch; design runs as above):
  536 ps at tt, 661 ps at ss, no decision at ss −40 °C, 40 mV of hysteresis at ss; 16 further sizings gave
  668–720 ps at ss. Cause: the latch's outputs rise together to about 0.5 V before they part, the same mid-rail
  point.
- **Third attempt (revision 3, not kept): only the NMOS pair regenerates.** PMOS loads with their gates on the
  outputs' own inverters hold oa and ob up while the NMOS pair parts them, and turn off on the side that falls.
  With xa/xb left at vdd − Vt it decided 2 mV in 361 ps at ss, but with −4 to −5 mV of hysteresis, which favours
  the bench's alternating ±2 mV and flatters the figure (the false speed met in revision 2). With xa/xb precharged
  and equalised the hysteresis is −0.6 mV at ss and the decision 410 ps at ss, 297 ps at tt, 225 ps at ff and
  406 ps at ss −40 °C (`cmp` at each corner, final sizes). Still short of 250 ps: see the next note.
- **The large-signal delay alone is near the 250 ps.** At ss a 200 mV input takes 221 ps (clk_to_q_min, final sizes) and
  a 32 mV input 323 ps (a design run with the neutralisers in); every inverter stage after the latch takes 50–60 ps there. So a
  preamplifier's gain would not bring 2 mV to 250 ps at ss; the decision row stays open (pending
  cmp_decision_cold, and the locked kea_cmp row once drawn).
- **Reference weight 0.37 with 6 µm inputs behind 3 µm switches** (0.67 at tt, 0.46 at ss −40 °C with 4 µm inputs).
  Cause: the strobe's kick on the reference gates through the cal switches. A 60 fF MOS reservoir on each gate
  gave 0.84 and 0.80, but kept the last decision's kick and added 1.2 mV of hysteresis. Fix: 6 µm switch PMOS and
  no reservoir: 1.03 at tt, 1.05 at ss, 0.96 at ss −40 °C (`cmp`, final sizes).
- **The set pull-up on oa makes a memory.** q's PMOS pull-up with its gate on oa loads oa differently after a 1 and
  after a 0 (about −3 mV of the hysteresis). Two inverters between oa and that gate removed it but cost 40–60 ps
  at ss; the pull-up stays on oa and −2.2 mV (tt) and −2.5 mV (ff) remain against 1 mV.
- **A current-steering trim did not track.** Small NMOS units from xb to the tail, switched by the trim lines,
  spanned ±55 mV at ss but more than ±80 mV at ss −40 °C, where the inputs are weak and the units' gates sit at
  vdd. Fix: varactors, whose step is a capacitance ratio.
- **PMOS varactors on a precharged node** spanned −27 … +21 mV at ss −40 °C: they invert only below vdd − |Vtp|.
  Fix: NMOS varactors on xb, inverted while the node is above Vtn; ±26 mV at ss −40 °C and ±45 mV or more at tt,
  ss and ff (`cmp`, final sizes).
- **A fixed half copied from the PMOS bank left 7 mV at code 8.** With NMOS varactors a bit at 1 turns its units
  off, so code 8 leaves 7 units on and 8 off on xb. Fix: the fixed half on xa is 7 on and 8 off.
- **Neutralisers raised the kickback through the T/H.** Devices of half the input width from each signal gate to
  the opposite integrating node cut the comparator's own decision kick from 5 to 0.6 mV (`cmp`, kickback_small_mv),
  but through kea_th with seven comparators the kickback rose to 20.5 mV at tt and the T/H's gain fell to 0.760
  (`th`; 15.8 mV and 0.788 without them). Cause: their gates add to the held node, and at large overdrive the
  neutraliser and the input device leave triode at different times, so the cancellation fails in the transient the
  th bench reads. Fix: neutralisers out. The kickback through kea_th stayed at 15.8 / 12.6 mV at tt / ss (13.9 /
  13.0 mV with revision 2): xa and xb swing from vdd to 0 at every strobe. Narrower inputs (2 and 3 µm) cut it but
  took 540 and 449 ps at ss.
- **Revision 3 stopped the model's threshold servo at ss, so it was not kept.** Through kea_th the held common mode
  is 0.83–0.89 V against the references' 0.70 V, and near its threshold comparator 3 was still undecided when its
  clock fell (q and qb at 0.62 and 0.71 V, lane bench at ss, blocks/servo3): its 2 mV decision takes 410 ps from
  ideal sources, 0.5 mV takes longer than the 500 ps evaluate phase, and the 0.3 µm keeper does not settle q before
  the servo reads it, so the search stepped the wrong way and ended 31.5 mV out. The lane at tt passed on it (0 of
  127 errors, setup 319 / 260 ps for A / B, model gap 8.8 %, 1160 CPU-s) and the model at tt gave cal_fail 0, but
  the lane and model benches at ss would stop. The cell and the ladder are back at revision 2; the revision 3
  netlist is in this branch's history (commit 1e91da9 and the ladder of 97d860a). A 0.6 µm keeper did not mend it
  (model bench at ss on a copy of the tree: comparator 0 then stopped the same way). In both runs the search stepped
  down after decisions read as 0 at the clock's fall, so the servo saw another q at its own update time; q's
  pull-ups, gated by oa and ob, both conduct while oa and ob dip together early in each evaluation, which may be
  the cause. Not analysed further.

- **Double-tail comparator too slow at 1.14 V** (a faster topology tried for review F1): the four inputs on their own
  tail with PMOS precharge of xa/xb, and a second stage of cross-coupled inverters on a clkb PMOS tail, reset by
  xa/xb-gated NMOS. On the cmp bench's timing deck (±2 mV at code 8, run outside the bench while designing) it decided
  in 550 ps at ss, 338 ps at tt and 618 ps at ss −40 °C, against 398–415 ps at ss for revision 3; inputs of 8 × 0.13 µm
  and a latch twice as wide gave 465 ps at ss. Cause: the second stage resolves with oa and ob near mid-rail, where
  the NMOS sees about 0.55 V against a Vtn of 0.47 V at ss 125 °C (higher cold), so its time constant was about 80 ps.
  Dropped: a latch that regenerates with its gates near vdd is the StrongARM's.
- **PMOS pairs on oa/ob** (revision 3 pushed, on the 8 × 0.13 µm inputs below before their precharge was widened):
  cross-coupled PMOS of 1 and 2 µm beside the switched loads gave 356 and 373 ps at ss against 339 ps without them (same
  timing deck), and in place of the loads 349 ps at ss and 458 ps at
  ss −40 °C. Their gate and drain load on oa outweighs their late help.
- **False speed from an incomplete reset, again**: with 16 µm inputs and no xa/xb precharge (only the equaliser) the
  alternating ±2 mV cycles decided in 154–170 ps at ss, while at tt the 2 mV cycles decided the wrong way and the cmp
  bench at ss stopped with "hysteresis search ran into its +-20 mV window" (a separate deck found −60 mV). Cause: xa
  and xb (about 60 fF each) recharge only through the latch NMOS, and ob recharges through xb. With 2 µm PMOS
  precharge the same cell took 312 ps at ss and 339 fJ, with −6.8 mV of hysteresis; precharge to vdd − Vtn through
  clkb-driven NMOS took 258 ps at ss (its memory not measured). Fix: every speed figure is read beside the hysteresis
  of the same cell.
- **Minimum-length inputs** (branch work, not kept in circuits/): 8 × 0.13 µm inputs, the same
  area as 4 × 0.25 µm, carry twice the current. With the 0.7 µm xa/xb precharge they left −6.3 mV of hysteresis at ss
  (separate deck), so the precharge is 1.4 µm and the equaliser 2 µm; the trim unit is 1 µm wide for range. On the cmp
  bench (`signoff sim signoff/kea_strobe.toml cmp --corner ss --at temp=125`, and `--corner tt --at temp=25`,
  `--corner ff`, `--corner ss` for ss −40 °C) it decides in 287, 373 and 225 ps at tt, ss and ff against revision 3's
  304, 415 and 230, at 213–275 fJ, with ±30–34 mV of trim and −0.9 to −1.6 mV of hysteresis; at ss −40 °C it is slower
  than revision 3 (448 against 412 ps, trim ±17 mV). It is not taken: it misses the trim range and, like revision 3
  (−2.2 and −2.5 mV at tt and ff), the hysteresis, and the 250 ps row stays out of reach of this StrongARM at ss by
  sizing alone.
- **Revision 3's hysteresis is the q and qb pull-ups on oa and ob.** Their gates on oa and ob turn on during the
  common-mode dip (oa and ob sink to about 0.67 V at ss before they part), and a PMOS whose drain sits at vdd loads its
  gate differently from one whose drain sits at 0 V. With those two gates fed through ideal buffers the hysteresis went
  from −2.3 to +0.1 mV at tt and the repeated +2 mV decisions took as long as the alternating ones (design deck
  with the `cmp` bench's stimulus, not kept); buffering the q and qb pull-downs on sa and sb changed nothing at tt.
  Read from oa and ob directly, revision 3's repeated +2 mV decisions at ss resolved 76 ps later than the alternating
  ones, so its 410 ps at ss was partly the memory's.
- **A balancing varactor on oa and ob did not track the corners.** A PMOS varactor of 0.7 µm on oa with source and
  drain on qb (and on ob, on q) took tt to −0.2 mV but ss to +2.4 and ss −40 °C to +1.6 mV, and 448 ps at ss (same
  deck). The pull-up's triode and saturated capacitances do not scale like one varactor's. Not kept.
- **An NMOS pass between the oa-gated pull-up and q** (gate sa) kept the pull-up's drain at vdd after either decision,
  but the pull-up then loaded oa at its full gate capacitance and q rose only to vdd − Vtn: 528 ps at ss (same deck).
  Not kept.
- **Two inverters between oa and the pull-up, on revision 3's 4 µm inputs**, removed the state from oa but took
  469–480 ps at ss (q rises one stage later than it falls), with +1.8 to +2.1 mV of hysteresis at ss −40 °C (same
  deck). Kept, with faster inputs: below.
- **The bench reads a slow decision as hysteresis.** At ss the hysteresis search narrows onto inputs whose output
  flip is still under way when q − qb is read, 490 ps after the strobe (q and qb both near 0.3 V in the last step).
  The threshold after a 1 and after a 0 then differ by about twice the input that resolves in 490 ps, so cells taking
  420–465 ps on 2 mV at ss showed +1.0 to +2.1 mV with no charge left on any node at the strobe (xa, xb, oa, ob,
  tail and the reference gates within 0.1 mV after a 1 and after a 0). Weaker keepers (0.15 × 0.5 µm) did not
  change it. Fix: a faster cell, 8 µm inputs on a 16 µm tail (about 400 ps at ss).
- **Wider trim units left the integrating nodes short of their precharge.** 1 µm units behind the 0.7 µm precharge
  gave −3.4 mV of hysteresis at ss and a wrong repeated +2 mV decision. Fix: the precharge grows with the bank
  (1.6 µm for the 1.7 µm units).
- **Trim range at ss −40 °C with wider inputs.** The step is a capacitance ratio against the inputs' current, so the
  8 µm inputs with 1.5 µm units spanned ±34.1 mV there. Fix: 1.7 µm units (±36.9 mV on the `cmp` bench). Inputs of
  8 × 0.2 µm with 1.6 µm units spanned only ±33 mV and were slower, so L stays 0.25 µm.
- **Reference weight above 1 at ss and tt with 12 µm switches** (1.059 at ss, 1.054 at tt; design deck). Wider
  switches raised it (16 µm: 1.074 at ss), narrower ones took ss −40 °C down (8 µm: 0.82). Fix: a 2 × 2 µm MIM
  reservoir on each reference gate, 1.027 at ss and 0.971 at ss −40 °C on the `cmp` bench; 20 fF took ss −40 °C to
  0.93 (design deck).
- **Revision 4 costs energy and kickback.** The 8 µm inputs, 16 µm tail and wider trim bank take 267–357 fJ a
  decision (revision 3: 149–178 fJ) and the bench's kickback into its held-node model is 52.6–61.3 mV (revision 3:
  39 mV at tt). Both rows were already unmet; the inputs' gate load on kea_th and the ladder's fit must be checked
  again on the th and adc benches with this cell.
- **Revision 4 on the trim bench misses offset_trimmed on its trim step.** Over the 100 samples at tt on the
  schematic (benches/comparator.py run once a seed, seeds 1–100 with the kit's mismatch libraries, two at a time;
  summary by benches/cal_summary.py) the worst trimmed offset is 16.7 mV and 12 samples end over 12 mV; memory faults
  fell to 19 samples (revision 2: 99). In the ADC's held-node setting the trim spans −93 … +102 mV at tt (sample 19,
  every code), about 13 mV a code against 8 mV on the `cmp` bench, and the search keeps a residue of up to one step.
  The 1.7 µm units were sized for ±35 mV at ss −40 °C on the `cmp` bench, so the two aims leave a 4-bit bank almost no
  room. Open.
- **The trim bench's first decision leans.** In 28 of those samples the raw bisection ends within 0.04 mV of zero:
  in the two read (samples 1 and 11) the run's first decision, at zero input from the operating point, was a 1 while
  later decisions at zero input were 0, so the bisection closed on zero. The offset_raw sigma of 10.9 mV therefore
  undercounts such samples. Cause not found; the settling of the
  held node and the reference gates over the first cycles is the suspect.
- **4 µm cal switches made the cal mode worse.** With XGnn and XGnp at 4 µm the same 100 samples gave memory faults
  in 41, a raw sigma of 15.3 mV and 13.3 mV worst trimmed. Without the reference reservoirs, samples 1–20 gave 2
  memory faults (5 with them) but trimmed offsets up to 16.8 mV. Neither kept.
- **Revision 4 was built and drawn but not landed: its inputs load the held node.** Revision 4 (branch rev4:
  revision 3's latch with the q and qb drivers two inverters behind oa and ob, 8 × 0.25 µm inputs, 1.7 µm NMOS trim
  varactors, 12 µm reference switches with 2 × 2 µm MIM reservoirs) met its own targets on the cmp bench: drawn, at
  the references' centre (0.925 V at tt), it decides 2 mV in 312, 227 and 392 ps at tt, ff and ss −40 °C with −0.31,
  −0.06 and −3.59 mV of hysteresis, a reference weight of 0.961, 0.958 and 0.985 and a trim reach of 80, 90 and
  52 mV (`signoff sim signoff/kea_strobe.toml cmp` on branch rev4). In the ADC it failed. Seven such input pairs on
  each held node take much of the held difference: the adc bench's references weigh 1.8–2.1 times the held
  difference, and the model's map puts one trim step at 40.7 mV at kea_th's input at ff. After CAL the model at ff
  then errs on 4 % of symbols (42,491 of 1,035,868 at +300 ppm, so bits_p300 is 2,040), with the references centred
  on their own tap at the held common mode and a tap step of U/6. At tt the lane's model gap rose to 20.65 %
  against 20 (the T/H's larger kick, 3/16 U ladder), and at ss the lane stopped on its 188-bit window. What worked:
  the lock rows were met at tt, ss and ff (1,552 / 1,872, 2,192 / 2,000 and 1,424 / 1,424 UI, model bench, U/6
  ladder). Next: revision 3's 4 µm inputs with revision 4's output stage and a trim unit sized for the step at
  kea_th's input, which revision 5 below is.
- **Revision 5's trim step hardly follows the unit's width.** Revision 5 is revision 4 with 4 × 0.25 µm inputs (one
  finger each) and an 8 µm tail, which halves the gate load on the held node. On the `cmp` bench at the references'
  centre (schematic, tt 25 °C and ss −40 °C) 0.85, 0.65 and 0.45 µm trim units stepped 11.4, 10.1 and 8.3 mV a code
  at tt and reached 55.7, 49.4 and 40.3 mV at ss −40 °C. Cause: the bank is most of the capacitance it trims, so the
  step goes with the unit's share of xa's and xb's load, not with its width. Fix: 0.5 µm units, which keep about
  5 mV of margin on the ±35 mV reach at ss −40 °C for the drawn wiring. The step at tt stays near 8.6 mV, which is
  about 18 mV at kea_th's input through the T/H.
- **The search's residue sat a whole step low.** With revision 5 and no mismatch, the model at tt (`signoff sim
  signoff/kea_strobe.toml model --schematic --corner tt --at temp=25`) ended all 14 comparators at code 7 with their
  thresholds 17.4 mV below zero at kea_th's input, because code 8 sat 0.75 mV above zero and kea_cal keeps the
  largest code whose threshold is below zero. A residue of up to one step then adds to every trimmed threshold. Fix:
  a half unit on xa (XCah, 0.25 µm) whose line is cal, so it is on in operation and off during the search, matched
  by an always-on half unit on xb (XCbh). The search's residue is then centred: the same model run ended on code 8
  with the cal-mode offset at −6.75 mV (half of the 18.1 mV step), and the `cmp` bench's cal_offset_mv is −4.0 mV
  against a step of 8.6 mV at tt.

## kea_th
- **Hold switch driven through local gates**: at ss the hold started ~120 ps after sampling and the held value at the
  strobe was 5–20 mV off (review R1). Cause: gate delay into ~200 fF of switch gates. Fix: bottom-plate and hold
  switches on the buffered phases directly; only the input switch is gated (for cal).
- **Offset from an even-finger switch**: 0.8 mV at zero input from the differential bottom-plate switch, whose two ends
  had different junctions. Fix: odd finger counts for devices between the two sides.
- **Track memory**: ~1 % of the previous sample remained with a 64 µm input switch closed late by a weak NAND. Fix:
  80 µm switch and a stronger stack (0.06 % at tt).
- **Bench stimulus timing**: input steps placed against the ideal phases landed inside the hold (the clock path delays
  the sampling edge by 230–330 ps). Fix: a pre-run finds the buffered edge first.
- **Bench clock loading**: two copies of the T/H in one deck doubled the clock loads. Fix: two runs of one lane-like
  deck with interleaves A and B.
- **Track bandwidth 1.79 GHz at ss −40 °C** (crossed corners, ss_cold, input common mode 0.70 V), against 2 GHz.
  Cause: the PMOS switches' threshold is highest cold, and at 1.14 V vcm sits at 0.67 V: the input switch read
  109 Ω and the bottom-plate switch 125 Ω a side, against 86 and 87 Ω at ss 125 °C. First fix: input switch 80 →
  140 µm (2.20 GHz at ss −40 °C, 3.01 GHz at ss). It raised the track memory at ss −40 °C from 3.7 to 6.0 %, because
  the NAND that closes it at the start of track is slow there. It also moved the thresholds through the T/H, which
  the ladder was sized for: the model bench's threshold search at tt no longer found comparator 0 within 31.5 mV of
  −150 mV, and at ff the outer thresholds fell from ±179.5 to about ±128 mV. Reverted to 80 µm, so the cold track
  bandwidth is open (project row th_track_bw_cold); a wider switch needs the ladder sized again on the adc bench.
  A wider bottom-plate switch did as much per µm, but its gate loads the early phases and pulled the hold edge 2.7 ps
  closer to the sampling edge at tt, so it stays at 42 µm.
- **No operating point at ss −40 °C**: the th bench's hold decks ended in NaN. Cause: interleave B's vcm-side plates
  float at t = 0, and cold their switches leak almost nothing. Fix (bench): 1 TΩ from every node to ground in the th
  and adc hold decks.
- **The th bench stopped at ss −40 °C on the merged netlist** (CI run on 001be67: hold_quiet "timestep too small"
  at the first time point, trouble at node clk180_e). Cause: with the fingers merged, the 1 TΩ shunt that gives
  interleave B's floating vcm-side plates an operating point no longer sufficed there; Magic's netlist of one device
  a finger converged with it. Fix: a 10 GΩ shunt (3 ms on 300 fF). The bench then gave 1.693 GHz, as before
  (`signoff sim signoff/kea_strobe.toml th --corner ss`, commit 665e3c0).

## Lane
- **The first lane bench timed out** after 40 minutes at tt: 260 bits at ~11 CPU-s a simulated ns with the first-cut
  comparator. Fix: the 30-transistor comparator, a 230-bit pattern (the RTL still flushes: the behavioural check in the
  same run counts all 127 bits), and a 90-minute bench limit.
- **Training on the lane's ADC input with the reset loop gains** (acquisition 3/1, tracking 6/7, chosen on a 120 mV
  link) pulled the integral to about −1 % (a false lock) on the lane's ±300 mV codes, and the preset start then gave 33
  errors of 127 on the behavioural lane. Cause: the Gardner detector's gain grows with the square of the amplitude.
  Fix: the lane bench writes acquisition 4/3 and tracking 7/10 into the gain registers; the training integral then came
  to 92.6 ppm against the +100 ppm of the bench clocks and the behavioural lane checked 127 bits with no error. The
  gains' dependence on amplitude is open for the model and the full sequencer.
- **The codes at ss moved with the simulator step.** A 10 ps maximum step at reltol 1e-3 changed 5 of 227 code lines
  at ss against a 5 ps step at reltol 1e-4, each in one comparator near its threshold, while at tt every setting gave
  the codes of a 2 ps, reltol 1e-5 reference. Cause: at ss those comparators settle within the 7–25 ps capture margin,
  so picoseconds of integration error decide what clk_adc captures. Fix: none in the step (doc/lane_step.md); the
  faster comparator of signoff/pending (cmp_decision) is the fix.
- **The codes at tt moved with the simulator step on the matched front end.** Against a 5 ps, reltol 1e-4 reference
  at tt, the bench's 10 ps, reltol 1e-3 setting changed 11 of 185 code lines and a 20 ps maximum step changed 19
  (doc/lane_step.md, runs ref_tt, ks10_tt and k20_tt), each in one comparator. Cause: A's samples sit at the data
  levels close to the thresholds of comparators 1 and 5, and B's sit at the crossings close to comparator 3's, so
  a sample within a fraction of a millivolt of a threshold is decided by the integration error. Fix: none in the
  step. The data decision (comparator 3 of A) was the same in every line and the preset start checked 127 bits with
  no error on each run's codes. We kept the 10 ps maximum step, which changes fewer lines.
- **The lane stayed over its 900 CPU-s after the step and window study.** The transistor deck took 820 to 920 CPU-s
  at tt and ss with the kept 10 ps step, and the block measurements 217 to 252 against their 120 (doc/lane_step.md,
  doc/bench_step.md). Cause: the 20 ps step that would save about 20 % changes the codes of near-threshold samples
  (note above), and the block measurements are ten kea_cmp runs and three servo runs whose cost hardly moves with
  the step. Fix so far: KLU, only the written vectors saved and 188 bits, about 10 % of the transistor deck. The
  rest is open (signoff/pending, lane_bench_cpu).
- **Every data sample at tt is an end code** (end_code_share 1.000 at tt, 0.827 at ss, lane bench). Cause: the
  CTLE cascade over-equalises, and the ADC input swings beyond the 400 mVppd full scale (design review F7). Fix: open
  in the front end. The 127 bits still pass.

- **Two lane corners linked the logic's harness at once.** In the CI run on 307690e the three lane corners reached
  their preset-start run together and each rebuilt benches/rx's Verilator harness into the same build/rx/obj: one link
  died with a bus error, another run found no binary (exit 127). Fix: benches/rx/run_rx.sh takes the build under a
  lock, as model/run_model.sh does.
- **Capture half a cycle after the strobe missed at ss.** With clk_adc on c180d itself, qa was captured 500 ps after
  A's strobe and qb 500 ps after B's, and the lane's setup/hold were 2.7/32 ps (A) and 2.6/5.9 ps (B) at ss, with
  hold B 29 ps at ff (CI run on 0af93f5; review R2 asks 100 ps). Cause: the drawn comparator decides 2 mV in 531 ps
  at ss, so its slow decisions straddle the capture edge. Fix: kea_clkdly delays c180d into clk_adc, so each
  interleave is captured 500 ps plus that delay after its strobe, and the delay slows at ss with the decision.
- **The first kea_clkdly (247 ps at tt) left 20 ps of hold at ss.** Its 247 / 350 / 179 ps at tt / ss / ff gave
  setup/hold 153/20 ps (A) and 215/342 ps (B) at ss, and above 250 ps at tt and ff (`signoff sim
  signoff/kea_strobe.toml lane` at each corner, clkbuf bench for the delays). Cause: before the data arrives the T/H
  input sits at −173 mV at ss, within a few mV of comparator 0's threshold, and that comparator decided once in
  852 ps. Such near-threshold decisions change from run to run (the next run's slowest at ss took 652 ps), while the
  hold rests on the fastest decision, about 180 ps at ss. Fix: delay stages at 0.36 µm instead of 0.18 µm (381 / 527
  / 278 ps). The same benches then gave 161 ps of hold at ss, and 100 ps of setup is left for a decision of up to
  about 900 ps.
- **The lane bench took 1,709 CPU-s at tt with the drawn cells** (CI run on 0af93f5), against the 15 CPU-minutes of
  the budget, and CI took 33 minutes against 30. Cause: Magic writes every finger as its own transistor, 51 in
  kea_cmp and 101 in kea_th against 32 in each schematic, and each is a PSP evaluation at every time step.
  Fix: `make layout` extracts both cells itself (layout/extract.tcl, capacitance only, the same 50.9 and 485.5 fF of
  wiring as signoff's extraction) and layout/merge_fingers.py merges parallel fingers, which leaves 34 transistors in
  kea_cmp and 30 in kea_th. Every configuration simulates that netlist (`extracted`), and signoff's LVS matches it.
  In two lane runs at tt side by side on one commit (`signoff sim signoff/kea_strobe.toml lane --corner tt`, on
  the merged netlist and on signoff's own extraction) the bench took 967 CPU-s against 1,471 (ngspice 782 against
  1,176, the block measurements 184 against 294), with the same figures (capture margins within 0.02 ps). It is
  still over the budget's 900 s. At ss (843 against 1,573 CPU-s) the eye, the energy and the model gap were the
  same, but hold A moved from 32.1 to 21.9 ps and hold B from 5.9 to 3.6 ps, with every setup margin between 2.2
  and 2.9 ps on both netlists. kea_cmp alone decides in 533.7 ps at ss on both (kea_cmp's configuration). These
  margins rest on comparators that are still settling at the capture edge, which the note on the codes at ss found
  moved by the simulator's step; the difference was not traced further. Note that the kit draws one width and
  length deviation for a device of m copies, where each drawn finger drew its own, so the mismatch run on the merged
  netlist is pessimistic in those terms (offset_sigma 16.84 mV against 15.48 mV on 100 samples at tt, trim bench);
  the threshold term scales with m and is unchanged.

- **A near-threshold decision left q and qb at mid-supply through the capture edge** (revision 5, schematic, lane at
  tt, hold margin of interleave A 81.7 ps). Comparator 1 of A saw 6.7 mV between its held difference and its
  references at the strobe. oa and ob both sank to about 0.55 V, where both of their inverters had turned the loads
  off, and the NMOS pair alone parted them by 80 mV in 500 ps. At the clock's fall sa and sb were both high, so the q
  and qb drivers fought, and the weak keepers held q and qb near 0.6 V until the next decision (a rerun of the lane
  deck to 103 ns with the comparator's nodes saved). Cause: the latch's loads, each switched off by its own side,
  leave no regeneration once both sides fall together, which the held common mode's fall during the evaluation
  makes more likely than on the `cmp` bench's fixed inputs. The PRBS still passed. Fix: open.

- **The model's eye stood 23.5 % above the lane's at 0.78 UI at ff.** The lane bench ran one phase of the ADC clock
  against the data (0.475 UI), where the T/H's track-start dips fall near the data's crossings, and read a model gap
  of 6.16 % at ff. With the far end launched 280 to 340 ps later (0.755 to 0.815 UI) the lane's eye at ff fell to
  241.0 to 251.8 mVppd against the model's 299.1 (`python3 benches/lane_step.py run` at ff with `--late`, trim codes
  at 8, on ead3f8f). At tt and ss the same launches opened the eye (288.9 to 312.6 mVppd). Cause: at each track
  start the sampling capacitors meet kea_ctle2's output with a fraction of the value they held and pull it by up
  to half of their voltage less the input, for 0.3 to 0.5 UI. The ADC clock runs free of the data, so in use the
  dips pass over every phase of the eye, and the model's eye came from the .ac pulse alone. Fix: the lane bench
  runs the five launches and judges the worst, and the model's eye carries the track start (benches/modelblocks.py,
  "kick"). On the same waveforms the gap fell to at most 4.1, 3.2 and 4.3 % at ff, tt and ss over the launches.
- **The first fits of the track start did not carry to another clock.** A curve times the held value less the
  input, fitted on the lane's own clock, left 20.5 of 42.8 mV rms unexplained at ff: the dips pull the node toward
  zero even where the held value equals the input, and at one phase the samples repeat with the data. Four free
  curves (the held value and the input at the track start, for each interleave) on a clock 2.5 % fast left under
  2 mV, but B's held value and the input at A's track start are 50 ps apart, so the fit traded about ±1.3 between
  them, which a 12 ps change of half a period would not keep. Fix: one response curve for each interleave, starting
  25 ps before its track start, times gamma of the held value less the input there, on the fast clock. It left
  3.2, 4.6 and 2.3 mV of 48.9, 54.0 and 42.8 mV at tt, ss and ff, with gamma 0.10, 0.11 and 0.27.

## kea_ladder and the ADC's thresholds (second review, C1)
- **Thresholds compressed to ±70 mV.** The first ladder spaced its taps by 25 mV × 0.85 (the T/H gain alone); the
  adc bench at tt then put the seven thresholds at −70 … +62 mV (full scale 177 mVppd). Cause: the comparator also
  weighs its reference pair at about 0.77 against its signal pair, and the held common mode sits above vcm; together
  the reference a comparator needs is 1.94 × the threshold at the T/H input, not 0.85 ×. Fix: tap steps of 9/16 U
  (g = 1.91, sized from the measured figure), keeping vcm at 0.701 V and the string at 14.125 U; the adc bench at tt
  then gave −149.9 … +142.9 mV (full scale 390 mVppd).
- **The capture margins at ss collapsed with the right thresholds** (25/7 ps and 11/27 ps against 248/675 and 185/701
  ps with the compressed ladder, lane bench at ss). Cause: with thresholds at ±100 and ±150 mV, some samples sit close
  to an outer threshold and the comparator, at 490 ps for 2 mV at ss, resolves them near the capture edge; the
  compressed ladder had hidden this with large overdrive. The 127 bits still pass at ss. Fix: open — a faster
  comparator (the plan's 250 ps at ss), listed in signoff/pending (cmp_decision).
- **Revision 3 of the comparator moved the gain to 1.13, then 1.04** (not kept). With the ladder for g = 1.91 the
  adc bench at tt found comparator 0 at 1 over the whole ±250 mV staircase: revision 3 weighs its reference pair at
  about 1.03. A ladder for 1.128 (a fit to the staircase) gave −169.6, −112.8, −56.7, −1.5, +53.4, +106.4, +156.0 mV
  (19.6 mV worst, full scale 434 mVppd, fitted gain 1.035); one for 1.036 gave −149.9, −103.8, −52.1, −1.5, +48.9,
  +97.9, +144.2 mV (5.8 mV worst, full scale 392 mVppd; `adc` at tt). Both were put back with the comparator.
- **References centred on the vcm tap** (second review, D4 and N5). With revision 3 through the drawn kea_th the held
  common mode sat 0.20 V above the vcm tap, which also centred the references (0.904, 0.846 and 0.936 V against 0.707,
  0.662 and 0.744 V at tt, ss and ff after nine decisions), and the comparator weighed its references 0.84, 0.78 and
  0.93 of its signal pair. The ladder for g = 1.111 then put the outer thresholds at ±192, ±178 and ±232 mV, full
  scales in the ratio 1 : 0.93 : 1.21. Cause: one tap set both the T/H's bottom plates and the references, and the
  comparators' kick lifts the floating held nodes. Fix: the references' centre on its own tap, refp3, at the held
  common mode's share of VDD, and the vcm tap kept at 0.70 V for kea_th's switches; the ratio became 1 : 0.97 : 1.15.
  These figures come from the model bench's threshold servo (thr_servo of benches/modelblocks.py, comparators 0, 3
  and 6) on the drawn kea_th and revision 3's schematic, run on its own outside signoff.
- **A tap step sized for the comparator's weight from ideal sources** (3/8 U, 17.3 mV at 1.20 V, for a weight of
  1.04) put the outer thresholds at ±204 mV at tt (545 mVppd) once the references sat at the held common mode (the
  same servo). Cause: through the T/H the references weigh 1.40 to 1.56 of the held difference, because the held
  nodes float and the comparators take part of the held difference while they evaluate, and the taps hold. Fix: the
  step fitted on the adc bench through the drawn cells.
- **Full scale over the corners with revision 4 of the comparator** (drawn kea_th and kea_cmp, references at the held
  common mode, string 26.5 U with a 3/16 U step). The adc bench gave 443.0, 378.4 and 522.4 mVppd at tt, ss and ff
  (`signoff sim signoff/kea_strobe.toml adc --corner C`), a ratio of 1.38 between ff and ss where 400 mVppd ± 10 %
  allows 1.22. Revision 3 drawn gave 380.5 and 456.5 mVppd at ss and ff on the 25.3125 U string (ratio 1.20). Cause:
  the bench's gain through the T/H falls from 0.341 at ss to 0.275 at ff, and the ladder adds the supply's 1.105.
  The comparators' evaluation and decisions take more of the floating held difference at ff (kickback_raw_mv 19.6 at
  ss, 32.0 at ff), and revision 4's inputs are twice revision 3's. A ratiometric ladder cannot move one corner
  against another. Fix: open. The string was set to 27.3125 U for tt and ss, and ff stays out: at tt the adc bench then gave
  −170.6, −99.9, −49.9, +1.3, +51.9, +99.9, +149.9 mV (427.3 mVppd), and at ss −149.9, −99.9, −48.1, −1.7,
  +42.3, +85.8, +124.9 mV (366.4 mVppd). ff was not run on this string. A
  smaller kick into the held nodes (kea_cmp) or a larger Cs (kea_th) is needed.
- **Thresholds read while the held common mode still rises.** The adc bench at tt put comparator 0 at −174.9 mV and
  the rest at −109.3 … +157.3 mV (8.8 mV worst), and at ss −149.9 … +133.9 mV (8.0 mV). Cause: every bisection
  transient starts from the operating point with one warm-up sample, and comparator i is read at sample i + 1. The
  held common mode is still rising over those samples (0.79 to 0.875 V over nine decisions at ss in the servo on revision 4's schematic), and
  the references weigh more against a lower one. With six warm-up samples at 0 mV (a copy of the bench run outside
  signoff at ss, drawn cells, string 26.5 U) the ends came out symmetric at −129.8 and +129.6 mV and the full scale
  fell from 378.4 to 345.8 mVppd. Comparator 1 then sat 5.8 mV off its share. Fix: open. The adc bench's warm-up
  belongs to its transient, and the ladder must be fitted again once the bench reads settled thresholds.

- **Full scale over the corners with revision 5.** With revision 5 (4 µm inputs) and the 17/64 U tap step fitted at
  tt, the adc bench gave 333.1, 390.6 and 454.4 mVppd at ss, tt and ff on the schematics (`signoff sim
  signoff/kea_strobe.toml adc --schematic`, ss at 125 °C, ff at −40 °C), a ratio of 1.36 where 400 mVppd ± 10 %
  allows 1.22. Revision 3's 6 µm reference switches without the reservoirs gave 332.3 mVppd at ss, no change. tt at
  −40 and 125 °C gave 412.2 and 372.1 mVppd, so the spread is the supply's 1.105 (the ladder tracks VDD), about 1.11
  from temperature and about 1.11 from the devices. Cause: the gain through the T/H into the comparators (0.53 at ss,
  0.43 at ff) rises with temperature and with slow devices, as the held common mode falls during the evaluation and
  the signal pair then weighs less against the stiff references. Fix: open. A ratiometric ladder cannot move one
  corner against another; a held common mode held by the T/H in hold, or references that see the same kick, is the
  next step. Drawn, the full scale is 383.9, 435.4 and 497.5 mVppd at ss, tt and ff (development runs on the merge
  commit 605616a) and 395.4, 436.5 and 498.3 mVppd once the drawing's memory was mended (CI run on f77ef69), so
  ff stays out.
- **The drawn comparator's offset misses adc_threshold_error at tt.** With the drawn cells the seven thresholds sit
  within 2.38 mV of their share of a 435.4 mVppd full scale at tt (1.46 mV on the schematics; 2.77 mV in the CI run
  on f77ef69), and comparator 3's threshold is +2.25 mV. Cause: the drawn revision 5 carries +2.05 mV of offset at code 8 on the `cmp` bench (+1.8 to
  +2.1 mV at every corner), which moves every threshold alike. Fix: open, with the drawing's asymmetry on xa, xb, oa
  and ob.

## Model
- **Icarus crashed compiling the parameter reader** (a segmentation fault in code generation). Cause: a string
  grown by concatenating `string'(byte'(ch))` of an int; Icarus also has no `case` on strings and no `getc`. Fix:
  the character goes through a byte variable, keys are matched to an index once, and strings are indexed with [ ].
- **The first lock case ran on the lane pattern's idle 1010…**, which every phase of the model then trained on,
  because the cases took the far end's default pattern. Fix: each case sets its pattern (PRBS7 for lock, silent
  and the μ sweep, PRBS31 for ber, jitter, mu_hold and prbs31_seed, the lane's for export and preset landing).
- **A changed testbench interface would have failed silently in the logic's bench**: the first kea_link read
  `pattern` as a string for every bit, and a faster version read it once through set_pattern, so a testbench that
  assigned `link.pattern` would have kept the old pattern. Fix: the far end compares `pattern` with the last
  pattern it resolved before each bit, and set_line0 keeps its one-argument form.
- **mu_hold first moved phi0 once** by the difference between the μ the loop held and 0.5, and on the peaked
  link the loop held the same μ (0.65) after the move. Cause: the lock point pins to one μ over a range of
  starting phases (mu_sweep shows it). Fix: the case tries 16 phases and runs its bits on the one whose slots sit
  nearest μ = 0.5.
- **The first peaked development link** settled at ±200 mV with ±447 mV peaks, beyond the ADC's ±175 mV full
  scale, so nearly every sample came out at an end code and the loop's lock point stayed fixed while phi0 moved
  (bias ±0.25 UI). Fix to the test input: ±134 mV settled and ±300 mV peaks, like the lane.
- **μ averaged near its wrap** (0.02 ± 0.11 printed for slots sitting near μ = 0) was meaningless. Fix: a circular
  mean and spread.

- **The reset DET_NORM left the loop too wide on the lane's link.** On the model's tt, ss and ff parameter files with
  the reset gains, DET_NORM 64 gave 0.069 UI rms of recovered jitter at tt, and with the detector's extra word of
  latency the lane-like link of tests/cases slipped symbols at 64. Swept on the model's jitter case (seed 1, on the logic before the detector's terms were registered): 12, 16,
  20, 24, 32, 64 gave 0.051, 0.029, 0.030, 0.034 UI rms at ss (12 to 24) and 0.018, 0.025, 0.030, 0.034 at ff; 0.029,
  0.035, 0.041, 0.050, 0.069 at tt (16 to 64). Fix: the model and lane benches wrote DET_NORM 16, and kea_rx now
  measures its detector's gain on the link (rtl/README.md, gain normalisation), so the benches write nothing.
- **lock_p100 and lock_m100 missed at ss on the scaled files** (held_v of the model's tt, ss and ff files times 0.45,
  the front end's own files not yet there). Three recorded attempts, each at tt, ss and ff: the first normalisation
  (acquisition norm from the symbols' slope) failed 8 and 3 of 32 phases at ss, and its tt and ff locks took up to
  5,720 UI after ACQUIRE rang; the acquisition norm halved failed 7 and 7 at ss, and ff took 5,208 UI; the
  acquisition norm from the ADC levels and the slope of the parabola locked tt in 1,616 and 1,616 UI and ff in 1,616
  and 1,808 UI, and failed 7 and 11 at ss. Cause: the lock point sits 0.06 UI late of the eye centre at ss (jitter
  case mean) and moves 0.047 UI with μ, so its late end passes 0.1 UI; the phases that fail had locked and held their
  symbols, and their slots crossed 0.1 UI late at the worst μ. The precompensation moved neither (mu_sweep). Open: the
  front end's own files.
- **±3 dB of front-end gain on the scaled files failed the lock rule at tt, ss and ff in part.** +3 dB failed 21 and
  21 of 32 phases at tt and 15 and 19 at ss, and locked every phase at ff; −3 dB locked every phase at tt, failed 28
  and 29 at ss and 0 and 2 at ff. At +3 dB tt the μ sweep grew to 0.164 UI peak to peak as more samples reach the end
  codes, and at −3 dB ss the lock point sat 0.073 UI late, with the norm at 17 and 30 and 0.028 and 0.008 UI rms of
  jitter. Cause: the lock point and its μ sweep on these links, as at ss above, not the loop's gain. Open.
- **lock_p100 and lock_m100 missed at ss on the front end's files** (fe branch, commit b0b3da6). Three recorded
  attempts at tt, ss and ff: the normalisation as kept locked tt in 1,680 and 1,936 UI and ff in 1,744 and 1,744 UI,
  and failed 11 and 7 phases at ss; a tighter lock rule (LOCK_THR 8,192, 6,144 and 4,096 in place of 12,288) failed
  12 and 8, 8 and 5, and 6 and 5 phases at ss; interpolants in ¼ level (a copy of the logic with the ACQUIRE gate of
  the kea_rx notes, not kept) failed 11 and 6 at ss and moved the μ sweep by less than its scatter (0.110 against 0.125 UI). The ACQUIRE gate of the kea_rx
  notes failed 11 and 8 at ss. Cause: the lock point moves 0.10 to 0.13 UI peak to peak with μ (mu_sweep), its late
  end at 0.08 to 0.09 UI, and the phases that fail locked early and held their symbols but crossed 0.1 UI at the
  worst μ. The held signal reaches only the inner thresholds (runs near 116 mV, the outer ones at ±140 mV), so each
  crossing is interpolated from few codes. +3 dB of held_v locked every phase at tt, ss and ff (μ sweep 0.063 and
  0.069 UI at tt and ss), and −3 dB failed at all three. Open: the front end's gain into the ADC, for the front end.
- **A fourth attempt at ss, on the merged logic and the front end's files** (copies of the logic, none kept). A word
  trace at +100 ppm (case lock, `+trace`) showed where the failing phases go wrong. The integral is held for the first
  32 words of a run and ACQUIRE ends after ACQ_MIN = 32 words, so the frequency is acquired in TRACK. There the
  integral swings from −41,000 to +87,000 around its 26,800 (100 ppm), and the 32-word window passes on that swing
  about 40 words into TRACK. About 50 words later the kept norm replaces the acquisition norm (31 to 79 at ss), and the
  loop rings once more. The phase crosses 0.1 UI during these swings, 0.11 to 0.12 UI at its worst. We tried ACQ_MIN
  96 (11 and 8 phases failed at ss, none at tt and ff), acquisition gains kp/ki 1/4, 2/5 and 2/6 (5 and 13, 6 and 20,
  12 and 21 at ss, and 2, 9 and 17 failures at tt), and LOCKED only once the kept norm is in force (8 and 4 at ss, and
  one phase failed at tt). Tracking gains 7/12, 7/14 and 8/16 gave exactly the failures of 6/12 (12 and 8 at ss),
  because lock is judged before the gear shift reaches them. Gain with a 6 % step up to 19 % on the ss file (held_v
  times 1.06, 1.12, 1.19) failed 14 and 16, 12 and 15, and 3 and 2 phases. Cause: the ringing of frequency acquisition
  in TRACK and the step of the norm, at the corner whose thresholds sit 23 % wider (±171.5 mV at ss against ±139.5 mV
  at tt at kea_th's input, clock_thresholds). Open: a frequency acquisition that settles before TRACK, a norm that
  does not step after lock, and the thresholds at ss (the comparator's reference weight).
- **The estimate on the decision variable read −4.7 at ff** (ber case, scaled ff file) against −114 at tt and ss:
  some symbols' interpolants round to y = 0, which the estimate scores as a decision at zero distance. Open.

- **The lane did not train itself at tt and ss with the front end matched to the channel** (review E1). With a long
  run at 116.8 mV at kea_th's input, the PRBS7 data samples at the eye centre sat on the ±100 mV thresholds, a
  sample's code flipped between two levels with the pattern, and 7 and 12 of 32 phases failed the lock rule at tt
  (3 and 3 at ss) in the CI run on f77ef69. On the model bench's tt file of dcc7ee7 with the new +held_scale, −4.0
  to +1.0 dB failed and +1.5 to +4.0 dB locked every phase (model/lock_window.py on the model of 9c5fbc5). Fix: the front
  end about 5 dB up (stage 1 on 672 Ω loads, stage 2 as kea_ctle2 at 0.66 mA a tail into the ADC's load), a long run
  at 212.4, 212.9 and 210.0 mV at tt, ss and ff, 1.31 and 1.45 times the outer threshold at tt and ss. The model
  bench then met every lock row at tt and ss, at the measured gain and at ±2 dB (development runs m1_model_tt and
  m1_model_ss on 93ccbd0). The end codes that review N1 tried to keep off the data samples were not what broke the
  loop, so the lane prints end_code_share (0.77 at tt, development run m1_lane_tt) and no row holds it.

## Model (block measurements, benches/modelblocks.py)
- **Thresholds from the comparator alone, referred by the T/H gain**, came out at −119 … +119 mV at tt against
  ±155 mV through the T/H. Cause: behind the floating hold node the signal pair weighs about 0.65 of what it
  weighs from ideal sources, on top of the T/H's gain of 0.73. Fix: three thresholds (comparators 0, 3, 6) are
  searched through the T/H, and a line through them maps the comparator-alone thresholds, cal offsets and trim
  steps onto kea_th's input (residual 0.11 mV at tt).
- **The first decision from the operating point** put comparators 0 and 6 beyond ±166 mV at tt. Cause: the held
  common mode starts at 0.88 V and builds up to 0.95 V over about five samples, because the bottom plates'
  common-mode switches restore only part of each sample's injection in the track phase. Fix: four decisions
  at the ideal threshold before the search, then a successive approximation that the comparator's own latch
  drives within the same run (one run a comparator instead of one run a step).
- **Measures named like nodes**: a `meas` named q6 shadowed node q6, and the next `find v(q6)` failed. Fix: the
  servo's measures carry an s_ prefix.
- **Over the run-cost allowance**: the block measurements take 3.4 to 3.9 CPU-minutes a corner (model bench at
  tt, ss and ff: servo runs 119 to 139 s, comparator-alone search 67 to 85 s), against the 2 of design review
  P4. Open.
- **A trim search too narrow for ff**: the comparator-alone search of code 0 ran into its ±64 mV window at ff,
  because the trim step at the held common mode (0.99 V at ff) is about 8 mV at the comparator's input, not the
  cmp bench's 5 mV at 0.70 V. Fix: each code's search is centred on a 7.5 mV step with ±48 mV around it.
- **Thresholds hang on the previous decision.** In the search the comparator's last decisions alternate, and at tt
  comparators 0 and 6 sit at ±155.5 mV. With a sample at 0 mV before each search decision (the previous decision
  inward, as on data) they sit at ±150.5 mV (one run of a variant of the search at tt, not part of the bench).
  At ss comparator 3 decided 0, 0, 1, 0 at 0 mV in its first four samples and its threshold came out at +10.5 mV,
  6.8 mV off the line fitted through comparators 0, 3 and 6 (review F1: the reset is incomplete at ss). Open: the
  parameter file has one threshold a comparator, so the model carries no such memory.
- **The threshold servo ran out of its span at ss** with the drawn cells (lane bench at ss: "comparator 0: every
  search decision went one way in two spans"). Two causes. The outer thresholds through kea_th move with the
  comparator's reference weight over the corners, beyond −213 mV at ss for a ladder sized at tt: fix, up to four
  further searches, a span each, the way the decisions point (since replaced by one wider run, below). And near its threshold the drawn comparator at ss is
  still resolving when its clock falls, where the search read q (q 0.4–0.98 V against qb 1.0–1.2 V in the CI run on
  c7ebfee, comparator 6), so a converging search looked one-way and the shifted searches swung back and forth
  between two spans: fix, each decision is read from the servo's own step after it, which its integrator takes
  after the set/reset latch has settled (comparator 6 at ss then converges at +160.5 mV in its first span). The comparator-alone thresholds on the ladder's taps
  then ran out of their ±40 mV ("threshold of p0 at the end of its search"), and under the planted comparator out
  of trim range the trim and cal instances ran out of ±48 and ±40 mV. Fix: every comparator-alone search spans
  ±120 mV, in 10 bisection steps (0.23 mV).
- **The planted comparator out of range voided the model bench** ("threshold of t0 at the end of its ±120 mV
  search", model bench at tt on the patched copy): with 32 units on xb and none on xa, code 0 sits beyond ±120 mV.
  Fix: instances that end at an end of their search are bisected again over ±480 mV in 12 steps, which costs a run
  only when a comparator is that far out.
- **The threshold servo's shifted spans could not reach that comparator** (model bench at ff on the patched copy:
  "comparator 0: every search decision went one way in 5 spans", beyond −276 mV at kea_th's input), and at tt the
  patched copy's bench ran past its 15 minutes, with up to four further 9 ns runs a comparator. Fix: a servo run
  whose decisions all go one way is followed by one run from the same start with steps from 256 mV down (ten
  steps, ±511.5 mV), in place of the shifted spans. The unpatched model bench at ss needed no second run and gave
  the thresholds of the CI run on 0af93f5 (−171.5 … +160.5 mV).
- **The servo read its decisions before kea_rx does.** It stepped on q − qb in its update window, about 570 ps after
  the strobe, while kea_rx takes q on clk_adc, 878 ps after A's strobe at tt and 1016 ps at ss in the servo runs
  (capture_after_strobe_ps). Revision 3 at ss was still resolving there and the search stepped the wrong way (kea_cmp,
  "Revision 3 stopped the model's threshold servo at ss"), and revision 2 was caught the same way at tt: in main's
  model run at tt (build/v_model_tt) comparator 0 at −140 mV stood at q 1.17 V, qb 0.78 V at the clock's fall and the
  servo stepped up, where the capture edge reads a 1 (this run, below). Fix: each search decision is held as q − qb just after A's
  clk_adc falls, and moves the input in the update window after the next sample, because clk_adc falls after that
  sample (each input is now held for two samples). Held q and qb less than half the supply apart move nothing, and
  the search runs again from twice that step above the input it met, with steps from twice that step down (at most
  two more runs). The comparator-alone search reads q at the same delay after its one strobe, and a decision not
  resolved there is retried a quarter of its bracket away, a run more. Short test: tests/test_servo.py.
  With revision 3 (kea_cmp and kea_ladder of 97d860a in circuits/, `signoff sim signoff/kea_strobe.toml model
  --schematic` on c3ce813) the model bench found all three thresholds with no retry and printed cal_fail 0 at tt
  (thr0, thr3, thr6 −154.5, −1.5, +155.5 mV) and at ss (−134.5, −1.5, +134.5 mV). On the drawn revision 2 at tt (the
  same bench without --schematic, on fad32d6, whose servo is c3ce813's) thr3 stayed at +0.5 mV and thr0 and thr6 moved from −139.5 and +139.5 to −140.5 and
  +138.5 mV (the other four follow through the map by 0.7–1.1 mV). Comparator 0 moved by the read above. Comparator 6
  decided 139 mV as 0 in main's run and as 1 here, both resolved, with two samples at each input before it here and
  one before; we take it for the memory of the last samples ("Thresholds hang on the previous decision", above),
  not analysed further.
- **Over the run-cost allowance, further** (open). With two samples a step the servo runs took 167–191 CPU-s and the
  comparator-alone search, read at the capture delay, 134–155 CPU-s; the block measurements took 312–360 CPU-s against
  241–249 in main's model runs at tt and ss (the three runs above, against build/v_model_tt and v_model_ss of
  main). The servo's share is taken up below ("Each servo input was held for two samples").
- **The step check stopped the wide search** on the planted comparator out of trim range (model bench at tt on a
  copy with tests/faults/cmp_fixed_half_oversized.patch and its `make layout`, on a8c87f4): the integrator moved the
  input by −255.975 mV for a −256 mV step, against the check's 25 µV. Fix: the check allows a thousandth of the
  step besides. On 3333337 the same copy found all three thresholds with the wide search (thr0 −279.5 mV), printed
  cal_fail 1 as the fault expects, and cost 839 CPU-s (servo 446, comparator alone 295).
- **Each servo input was held for two samples** (the cost above). Fix: q − qb is also held early, 720 ps after A's
  sampling edge (about 550 ps after the strobe, past the clock's fall). A decision apart there by half the supply
  moves the input in its own sample's update window, and the next sample decides again. One not apart there waits:
  the input is held a sample and moved on the decision held at the capture edge, as before. Two behavioural state
  nodes keep the schedule in the deck (waiting, decisions taken). The read follows it from both held decisions of
  every sample, checks every wait and every move, and takes an early decision only where the capture edge reads it
  the same; one read otherwise there counts as unresolved and the search runs again. A run keeps two spare samples
  for decisions that wait (a decision left without one counts as unresolved too), so it is 11 samples long
  instead of 15. Short tests: tests/test_servo.py (a decision taken early, one that waits, one apart early that
  turns before the capture edge). Model bench on the drawn revision 2 (`signoff sim signoff/kea_strobe.toml model
  --corner tt|ss --out build/model_tt_early|model_ss_early` on fc62d7d) against the run on fad32d6 above at tt and
  a run of d5db026 at ss:

  | corner | servo CPU-s | comparator alone CPU-s | blocks CPU-s | decisions taken early | thr0 … thr6 (mV) |
  |---|---|---|---|---|---|
  | tt, before | 191 | 155 | 360 | none | −140.5, −94.2, −47.5, +0.5, +46.5, +93.2, +138.5 |
  | tt, early read | 145.4 | 158.2 | 320.1 | 17 of 18 | −139.5, −93.1, −46.5, +0.5, +47.2, +93.4, +139.5 |
  | ss, before | 188.9 | 169.9 | 376.7 | none | −158.5, −107.2, −53.9, −3.5, +51.7, +104.5, +158.5 |
  | ss, early read | 165.9 | 193.9 | 377.1 | 16 of 18 | −171.5, −115.8, −58.5, −3.5, +56.2, +113.5, +171.5 |

  No decision turned after its early read and none was retried. The comparator-alone search is unchanged,
  because each of its runs is one strobe that must still reach the capture edge for the check (it retried 3
  decisions at ss against 1, from centres that follow the servo). The machine ran 6 to 9 other
  processes at the time, so the CPU figures move by some 10 % from run to run. The blocks stay far over the
  allowance (open).
- **At ss the outer thresholds hang on the servo's schedule by 13 mV** (the two ss runs above). Comparator 0 at
  −166 mV, with the same held input (−111.2 mV) and the same decision before it, decided 1 with one sample at each
  input and 0 with two, and the searches ended at −171.5 and −158.5 mV. A one-off deck with the first decision a
  sample later (WARM 5, comparator 0, not kept) decided −166 mV as 0 and then −162 mV as 1, where the two-sample
  run decided 0. Revision 2 at ss so remembers more than its last decision ("Thresholds hang on the previous
  decision", above), and neither schedule gives the threshold on data. Revision 4 (its schematic in an uncommitted
  copy in circuits/, `signoff sim signoff/kea_strobe.toml model --corner ss --schematic`, on fc62d7d and on a copy
  of d5db026) moves less: thr0, thr3 and thr6 came out at −176.5, +2.5 and +176.5 mV with the early read (18 of 18
  decisions taken early) against −174.5, +3.5 and +174.5 mV with two samples at each input, the others by 0.2 to
  1.7 mV. Servo runs 187.8 against 205.5 CPU-s, blocks 363.7 against 402.8. Open.
- **The model's thresholds were not the ADC's** (review of E1's fix, V5). The model's search gave full scales of
  401.3, 390.7 and 452.0 mVppd at tt, ss and ff and the adc bench 436.5, 395.4 and 498.3 (the CI run on f77ef69). At
  tt the model put comparators 0 and 6 at −147.5 and +153.5 mV and the adc bench at −162.0 and +165.3 mV, the
  middle comparator at +2.5 and +2.2 mV (`signoff sim ... model` and `adc --corner tt`, runs base_model and
  base_adc on dcc7ee7). The held difference at the threshold was what differed, not the T/H's gain (0.728 in both):
  comparator 0 needed −117.7 mV held in the adc bench and −107.5 mV in the servo. Cause: the servo's deck left
  interleave B's comparators out, on the view that they only kick the ladder. With them, through what the two
  interleaves share, A's held common mode at the strobe sits at 0.873 to 0.878 V against 0.891 to 0.894 V without
  them, and refp0 − refn0 at −70.9 against −68.5 mV. Which shared node carries most of it was not isolated. We tested the candidates one at a time on
  copies of the adc bench's deck at tt, run outside signoff (runs thr_exp/*, on the cells of base_adc):
  - B's kea_adc replaced by B's kea_th alone, as in the servo (run noB): the bisection gave −147.8, −97.2,
    −47.3, +2.5, +52.9, +104.1, +156.2 mV, within 2.7 mV of the model's thresholds.
  - The servo with B's comparators (thr_servo on 7bfac1a, run srvB): −158.5, +2.5 and +166.5 mV against the adc
    bench's −162.0, +2.2 and +165.3 mV.
  - The warm-up count (run warm10, stopped after its first round): the held common mode rises 0.850, 0.862,
    0.869, 0.872 V over the first four samples and 0.878 V by the eleventh. The adc bench read comparator 0 at the
    fourth sample, which left it 3.5 mV wide of the servo, whose last decisions come about the tenth.
  - The T/H's track memory: after a 164 mV step the held difference at the strobe differs from a held input's by
    0.03 mV (run hold, stopped after its first round), and its gain is 0.728 in both benches.
  - The decisions' history: on a PRBS7 pattern at ±100 mV the held common mode is about 2 mV higher after a −100
    mV sample than after a +100 mV one (run settle), about 1 mV at an outer threshold.
  The capture read (clk_adc's fall in both benches) was not tested separately. Fix: the servo's deck holds B's
  kea_adc and the capture flops' 5 fF on both interleaves' code lines, and the adc bench probes its comparators in
  the order 3, 2, 4, 1, 5, 0, 6 in every round, so the outer two are read at the ninth and tenth samples. The adc
  bench also finds the thresholds the model bench's way (modelblocks.model_thresholds, without the trim and cal
  instances) and prints model_thr_gap_mv, the worst difference of the two sets (row model_thr_gap, ≤ 2 mV).
  Short tests: tests/test_servo.py (the map and the gap). The adc bench with this fix (`signoff sim
  signoff/kea_strobe.toml adc --corner C`, runs thr_adc_tt on 61f342f and thr_adc_ss, thr_adc_ff on 9d5ce76) printed:

  | corner | adc bench: thr0 … thr6 (mV), full scale | model's search in the same bench | gap |
  |---|---|---|---|
  | tt | −159.9, −106.2, −52.2, +2.2, +56.7, +111.2, +165.9; 434.4 | −158.5, −104.7, −50.8, +2.5, +57.8, +111.7, +166.5; 433.3 | 1.49 mV |
  | ss | −145.0, −96.2, −47.4, +2.8, +52.6, +99.9, +149.9; 393.2 | −142.5, −94.4, −45.7, +1.5, +52.1, +100.8, +150.5; 390.7 | **2.52 mV** |
  | ff | −182.4, −121.6, −60.3, +2.2, +64.6, +124.9, +188.6; 494.7 | −182.5, −120.7, −59.4, +2.5, +63.8, +125.1, +186.5; 491.9 | **2.10 mV** |

  The model bench (runs thr_model_tt and thr_model_ss on 61f342f, thr_model_ff on 1843c3b) printed the same seven
  thresholds as the model's search in the adc bench at every corner. The row is missed at ss and ff (signoff/pending). The servo runs cost 370 to
  377 CPU-s with B's comparators against 205 without, and 816 CPU-s in the adc bench at ff, where the outer searches
  need their wide second run.
- **Neither bench reads the thresholds on a settled ADC** (open). On the PRBS7 run above the held common mode still
  rises from 0.876 V at the tenth sample to 0.880 V at the fortieth, and refp0 − refn0 falls from −70.9 to −70.3
  mV as the ladder's reservoirs settle, so on data the outer thresholds likely sit 2 to 3 mV inside what both benches
  give (an estimate from the common mode's and the references' weights above, not measured). A warm-up of 40
  samples in every transient would cost the adc bench about 2,500 CPU-s more a corner.

## Trim bench (benches/comparator.py)
- **A transient for each decision** cost about 0.2 CPU-s for kea_cmp alone (a 1.2 ns run from its operating point),
  so a sample's 31 to 37 decisions would have cost 7 to 8 s against the 5 of review P1. Fix: one transient a sample,
  paused after every decision through ngspice's pipe mode (`stop when time > t`, `alter`, `resume`), with the trim
  and the input set between cycles while the held node tracks.
- **The six other comparators in transistors** made a 1.2 ns run cost 1.9 CPU-s instead of 0.23 s. Fix: their
  input capacitance, 13 fF each while they evaluate (.ac of kea_cmp at 1 GHz with the clock high; 5 fF in
  precharge), as one capacitor a side. Their own kickback is left out.
- **kea_ladder's 30 rppd devices** took about 30 % of each cycle. Fix: its vcm tap alone, 5.875 U of string above
  it and 8.25 U below as two rppd devices, with its two 5 pF MIM. At nominal tt the bench printed the same offsets
  and code with the whole ladder and with the tap (+11.45 mV raw, code 6, 26.68 mV trimmed).
- **A time step above 20 ps** moved the bisected offsets: 25 and 30 ps changed the picked code at nominal tt with
  cal low, while 10 and 20 ps agreed, at no saving of CPU. The bench keeps 20 ps.
- **Every code's offset for the logic's cases ran out of ±80 mV** at the end codes of the picked samples, which
  voided those runs. Fix: that sweep alone bisects over ±240 mV (13 decisions).
- **signoff sim exits 1 when a row is missed**, which stopped `make cal` and the case generator before their
  summaries. Fix: both read the runs whatever the exit status, and stop on a sample without its figures.
- **kea_cmp in cal remembered its last decision by ±12.9 mV** (make cal on fa08b7e: 26.68 mV worst trimmed, 97 of
  100 samples with a memory fault). Cause: in cal each reference gate is held only by a 1 µm NMOS switch, and the
  strobe pumps it by about 0.4 V with a share that depends on the decision. Fix: a 4 × 1 µm NMOS capacitor on each
  reference gate (XDn, XDp). Over the 100 samples on the drawn cell (`signoff sim signoff/kea_strobe.toml comparator
  --corner tt --samples 100`) the worst trimmed offset fell to 13.32 mV and σ to 15.6 mV, but 99 samples still show
  a memory fault (126 steps) and 21 end at 11.7–13.3 mV, the pattern of the comparator's own hysteresis (−4.1 mV on
  the cmp bench at tt), so offset_trimmed stays open.
- **A comparator out of its trim range voided the run** (a copy with the fixed half's always-on block tied to vss:
  "threshold at code 8 outside ±80 mV"), which a planted fault would count as a crash, not a catch. Fix: a
  threshold beyond ±80 mV is bisected again over ±240 mV, so such a comparator gets its figure (8 samples at tt on
  that copy: raw +26.7 … +85.0 mV, worst trimmed 28.7 mV).
- **That slip did not put the model's comparators out of range.** Tying off the fixed half's eight always-on units
  moves every threshold by about eight trim codes, which the bank's own eight codes just cover: the model bench at tt
  on the copy trimmed every nominal comparator at code 0 and printed cal_fail 0. Cause: the fixed half holds exactly
  the mid code's units, so no wiring slip inside it can exceed the range. Twice the always-on units (16) moved the raw
  offset to −40 … −30 mV and still trimmed at code 15, 5–18 mV short (trim bench, 2 samples at tt, schematic). The
  planted fault gives the always-on block the drawn finger of four units for its unit (32 units): −55 … −45 mV raw,
  20–35 mV left at code 15 (same run), and the copy still passes DRC and LVS.
- **A wider equaliser did not lower the memory.** On the schematic (no wire loads, as the drawn cells' schematics
  are) the trim bench at tt over the 100 samples gave 11.68 mV worst trimmed, none over 12 mV, and memory faults in
  52 samples with XMeq at 2 µm, and 11.68 mV, none over 12 mV, but memory faults in 69 samples and four end-code
  fails with XMeq at 4 µm (`signoff sim signoff/kea_strobe.toml comparator --corner tt --samples 100 --schematic`,
  commit bd6de6a and a copy with the wider equaliser). The drawn cell gives 13.32 mV and memory faults in 99
  samples (CI run on bd6de6a), so the wiring on xa, xb, oa and ob adds the memory that misses the row. Not kept.
- **The session read q before kea_rx does.** It read q − qb 550 ps after the strobe, 50 ps after the clock's fall,
  while kea_rx takes q on clk_adc, 500 ps plus kea_clkdly's delay after the strobe (881 ps at tt, 1027 ps at ss, after the next strobe). Fix: each decision takes
  two cycles at the same trim and input. The session pauses where kea_clkdly's output, driven by a copy of the
  strobe, falls, reads q − qb there, and sets the next trim and input after the second cycle's fall while the held
  node tracks. q and qb less than half the supply apart are unresolved: the bisection retries the point a quarter of
  its bracket away, and the logic's steps, whose input is fixed, decide again at the same point, at most twice more
  (the undecided figure counts them). Over the 100 samples at tt on the drawn cell (`signoff sim
  signoff/kea_strobe.toml comparator --corner tt` on f037e56) the worst trimmed offset came out at 15.74 mV with
  17 samples over 12 mV, σ 17.2 mV, memory faults in 5 samples (5 steps), 2 decisions retried, no end-code fail,
  against 13.32 mV, 18 samples, σ 16.84 mV and memory faults in 99 samples (140 steps) in the CI run on bd6de6a.
  The same bench before this change on samples 1 to 6 (eada7d6, `--samples 6 -j 1`) counted 4 unresolved reads
  and 8 memory-fault steps where this one counts no retry and 1 step. The cost is 13.1 CPU-s a sample on average
  and up to 15.3 (10.7–11.9 on samples 1 to 6 against 4.6–6.7 before), further over the 5 of review P1 (open). The
  100 samples ran side by side on several cores.
- **One strobe a decision changed what the bench measures.** A session that reads q − qb early, 550 ps after the
  strobe where the next trim and input are set, takes a decision resolved there at once, and checks it where
  clk_adc falls once the next trim and input are set (a decision read otherwise there fails the sample). Over
  samples 1 to 20 at tt on the drawn cell (`signoff sim signoff/kea_strobe.toml comparator --corner tt --samples 20
  -j 2`, with the change and on a copy of d5db026) it cost 7.8 CPU-s a sample on average (6.9–9.2) against 13.9
  (11.2–17.4), and 623 of 631 decisions were taken early, none of them turned. But every sample then showed a
  memory fault (26 steps, against 1 step in one sample), 6 samples ended over 12 mV against 3, and 6 picked another
  code. The decisions at zero input depend on the strobes just before them, which come one at each input
  instead of two; not analysed further. The stand-in ngspice of the bench's own test also answers q from the
  present input, so a check made after the next input is set fails there. Not kept: the bench stays at two cycles
  a decision, over the 5 CPU-s of review P1 (open).

- **The trim bench read the cal mode's threshold after the search.** With kea_cmp's half unit on xa the cal mode
  and operation differ by half a step by design, and the bench, which ran with cal high throughout, gave trimmed
  offsets of −13.32 … −0.20 mV over the 100 samples at tt (schematic), all on one side. Fix: the bench reads the raw
  and trimmed thresholds with cal low and both references on the refp3 tap, as comparator 3 runs, and the search
  still runs in cal. On the schematic the trimmed offsets then span −16.60 … +16.76 mV (5 samples over 12 mV, sigma
  of the raw offsets 15.56 mV), from one development run of `signoff sim signoff/kea_strobe.toml comparator
  --schematic --corner tt --samples 100 -j 2`. The residue is centred, but its extremes still reach a whole step at
  kea_th's input (about 18 mV), because the cal mode's own path (the refn-side gate tied to refp through a 1 µm NMOS)
  moves each sample's threshold by a different amount. Open.

- **Revision 5 as drawn misses offset_trimmed by more than revision 2.** Over the 100 samples at tt with both cells
  drawn (`signoff sim signoff/kea_strobe.toml comparator --corner tt --samples 100 -j 2` on the merge commit 605616a)
  the trimmed offsets span −16.29 … +21.60 mV and 22 samples end over 12 mV; offset_sigma is 15.67 mV (revision 2:
  15.74 mV worst, 17 over 12, sigma 17.20 in the CI run on ead39d0). One sample ended at an end code. The CI run on
  f77ef69, with the drawing's memory mended, gave 21.91 mV worst, 22 over 12 and a sigma of 15.65 mV. Cause, not
  confirmed by a run: in cal the refn-side gate is tied to refp through XGnn, a 1 µm NMOS whose gate is at VDD while
  refp sits at 0.771 VDD, so it hardly conducts and the gate is left to the kicks of each cycle. Each sample's cal
  mode then differs from operation by its own amount, which the half unit cannot centre. Next: a CMOS cal switch (an
  inverter for calb in the cell), drawn with it.

## Layout (kea_th, kea_cmp)
- **pSD.k on the smallest ties**: KLayout's deck refused the ptap beside XIcn (a 0.3 µm device), 0.36 × 0.5 µm of
  pSD against 0.25 µm². Fix: every tie is at least 0.8 µm tall.
- **Generated devices on top of each other**: Magic's `move` of a freshly generated instance moved it by its own
  height more than asked, and Magic's DRC reported spacing errors in every row. Fix: each generator cell is placed
  by its lower edge, and the drawing script stops if the placed cell's top is not where the diffusion plan puts it.
- **Long straps on the held and integrating nodes** (first drawing, tracks in the order of the netlist): the
  extracted kea_cmp carried 32 fF of wiring on xa and 17 fF on oa (signoff extract) and decided a 2 mV input in
  556 ps at tt, against 354 ps on the schematic (`signoff run signoff/kea_cmp.toml --only spec`, and `signoff sim
  signoff/kea_cmp.toml cmp --corner tt --schematic`), and kea_th's outp and outn carried 49 fF each. Cause: most straps crossed the
  whole channel to reach their track. Fix: the nodes that set speed and gain take the tracks nearest the devices.
- **Offset from unequal wiring in kea_cmp**: with the latch in a second column, oa carried 11.9 fF of wiring and ob
  14.4 fF, and the extracted comparator at tt decided a −20 mV input as if it were +20 mV (a transient of the
  extracted cell at code 8, outside the benches). Cause: a StrongARM turns
  a load difference between its halves into offset. Fix: two mirrored halves with their channels between them, and
  the tail switch, the equaliser and the fixed varactors split to mirror the other half. On revision 2 oa and ob then
  carried 19.2 and 19.1 fF, xa and xb 24.4 and 24.2 fF (signoff extract), and the offset at code 8 was −3.2 mV at
  tt (cmp bench, `signoff run signoff/kea_cmp.toml`); revision 3 drawn the same way had 18.6 and 18.5 fF on oa and
  ob, 32.0 and 32.0 fF on xa and xb, and 0.08 mV of offset.
- **Every strap as long as the widest device**: the first track of kea_cmp's channels stood at a fixed 8.6 µm,
  cleared for revision 2's widest row, while revision 3's rows end by 5 µm. Fix: the first track is set 0.6 µm
  beyond the xa column's gate vias, and only the supplies run in the middle between the channels: xa and xb carry
  21.6 and 21.5 fF, oa and ob 13.3 and 13.1 fF (signoff extract).
- **The floating plates' tracks carried to the capacitors**: with the capacitors beside the input switches, outp
  and outn ran about 40 µm further, beside vcm and ap, to reach the top plates. Fix: the capacitors sit beside the
  bottom-plate switches, and the driven plates' tracks (ap, an) are carried up instead: outp and outn now carry 33.3
  and 27.9 fF.
- **Magic's own DRC flags MIM.e** where the TopMetal1 tab leaves the capacitor's top plate, because the tab is drawn
  in the parent cell and the plate in the generator's cell. The kit's KLayout deck, which signs off, passes it; the
  tab is left as drawn.
- **The extracted comparator decides far slower than its schematic.** Revision 3 as drawn decides a 2 mV input in
  503 ps at tt and 381 ps at ff (`signoff run signoff/kea_cmp.toml`), against 308 ps at tt on its schematic without
  wire loads (`signoff sim signoff/kea_cmp.toml cmp --corner tt --schematic`); at ss the cmp bench stops in its
  hysteresis search, which reads q 490 ps after the strobe, before the decision. The trim also shrinks, to
  −31.7 … +30.6 mV in 4.2 mV steps at tt against −51.6 … +53.4 mV in 7.0 mV steps. Cause: in this drawing every
  device reaches its nets through Metal2 straps and Metal3 tracks, 13 to 22 fF of wiring on each of xa, xb, oa
  and ob where the schematic planned 1 to 1.6 fF. Open: a compact hand placement of the input pairs, latch and trim
  banks with short local wiring.
- **The held nodes carry the drawn wiring**: with both cells extracted the gain through kea_th into its comparators
  is 0.665 at tt with kea_cmp's revision 3 (`signoff sim signoff/kea_strobe.toml th --corner tt --at temp=25`;
  0.698 with revision 2), against 0.776 on the revision-2 schematics that kea_ladder was scaled for; outp and outn carry 33.3 and 27.9 fF of wiring, 12 fF of it between
  them in the seven-finger bottom-plate switch. Open: the ladder scaled again on the adc bench, or less wiring on
  the held nodes.
- **The column drawing of the comparator's latest schematic** (no neutralisers, 0.6 × 0.2 µm trim unit) decided a
  2 mV input in 475 ps at tt against 279 ps on its schematic, with its trim at −29.4 … +28.1 mV and 4.1 mV of
  offset at code 8 (cmp bench, `signoff sim signoff/kea_cmp.toml cmp --corner tt`, with and without
  `--schematic`). Cause: the Metal2 straps and Metal3 tracks of the one-column style. Fix: kea_cmp is drawn by hand
  in rows. The input pairs and the tail switch share one diffusion, the latch NMOS sits over the signal inputs'
  drains, the precharge, load, inverter and driver PMOS form one row above, and the trim varactors sit beside the
  inputs with their gate bars under xa's and xb's Metal2. Wiring on xa and xb went from 16.5 and 17.2 fF to 5.4
  fF, on oa and ob from 13.3 and 13.1 fF to 4.6 fF, and on the tail from 14.9 to 4.4 fF (the extracted netlist's
  capacitors summed per net, `signoff run signoff/kea_cmp.toml --only drc,lvs,pex`). Most of what is left is metal
  over the substrate and the n-well, not coupling between the halves. The gain through kea_th into its comparators
  rose from 0.665 to 0.715 at tt (`signoff sim signoff/kea_strobe.toml th --corner tt --at temp=25`).
- **The first compact drawing failed DRC** with 20 errors: Metal2 under 0.144 µm² at stacked vias that join no line
  (M2.d, 12), Metal2 levels 0.45 µm apart whose via pads came 0.205 µm close (M2.b, 6), a via pad 5 nm wider than
  the sa strap, which left a notch (M1.b, 2), and the n-well tie ending 0.2 µm from the well's edge (NW.e, 2). Fix:
  a 0.15 µm² Metal2 patch at each such via, 0.5 µm between levels where pads face, a 0.22 µm strap, and the tie
  strips ending 0.35 µm inside the well.
- **Offset from the cross-coupled gates' crossing**: with ob reaching XM5's gate on Metal2 and oa reaching XM6's
  on Metal3, ob carried 4.55 fF and oa 4.42 fF, and the drawn comparator's threshold at code 8 was +2.7 mV at tt
  (cmp bench). Fix: both cross on Metal3, oa at the latch's bar level and ob at the PMOS row's: oa 4.55 fF, ob
  4.56 fF, offset +0.39 mV at tt, ss and ff (`signoff run signoff/kea_cmp.toml`).
- **vdd shorted to vss in the compact drawing of revision 2**: signoff extract reported the ports vdd and vss shorted.
  Cause: the supplies' Metal3 column at the cell's edge was placed from the PMOS and NMOS rows only, and fell on the
  Metal3 column that takes the varactors' n-well tie up to the n-well rail, since the PMOS varactor bank in the input
  row reaches further out. Fix: the supplies' column stands 0.5 µm beyond the tie.
- **Varactor gates left open**: LVS found 19 PMOS against 17 and a single varactor gate on xa. Cause: with the bank's
  order reversed (largest bank outermost, beside the tie), xa's Metal2 still ended at the first bar placed, the
  innermost. Fix: the Metal2 runs to the outermost bar.
- **xa's route to the equaliser beside oa's column**: the first compact drawing of revision 2 took xa and xb to the
  equaliser on a Metal3 column next to oa's (ob's) and a Metal2 strap over the precharge and latch PMOS. xa and xb
  carried 6.15 and 6.13 fF of wiring, oa and ob 5.29 and 5.39 fF (signoff extract), 1.43 fF of it between xa and
  oa. Fix: xa and xb rise on Metal2 in the middle from the latch NMOS's inner column, the precharge and latch PMOS
  have their drains side by side, and the trim lines run 0.4 µm further below xa's Metal2. xa and xb now carry 5.19
  and 5.21 fF, oa and ob 4.18 and 4.19 fF (signoff run signoff/kea_cmp.toml, pex netlist), still above the 3 fF
  aimed at. The rest is in the input row's alternating xa and tail columns (0.93 fF), the varactor bank under xa's
  Metal2 and the two outputs' crossings (1.24 fF between oa and ob).
- **Metal2 and Metal3 spacing at stacked vias**: KLayout's deck refused M2.b and M3.b where a stacked via's pad met a
  neighbouring column (xa's Metal3 0.45 µm from oa's, a flat Metal2 patch beside the latch gates' column). Fix:
  columns 0.6 µm apart and upright Metal2 patches there.
- **Fingers merged with ng changed the comparator.** The first merge wrote one device with w the fingers' sum and
  ng their count. On the cmp bench at tt and 25 °C kea_cmp then decided in 363.6 ps against 380.4 ps finger by
  finger, its clock load fell from 20.9 to 18.2 fF and its trim range grew from −49.8 … +36.7 to −53.1 … +38.6 mV
  (`signoff sim signoff/kea_strobe.toml cmp --corner tt --at temp=25` on each netlist), and the lane at tt moved
  setup_a from 284 to 101 ps. Cause: the kit's model divides the gate's outer fringe capacitance (cfrw) by ng, about
  0.4 fF per µm of gate (an .ac of one 8 µm NMOS outside the benches: 7.98 fF of gate capacitance as four 2 µm
  fingers, 5.59 fF with ng = 4, 7.93 fF as one 8 µm finger). A finger drawn alone keeps its whole fringe. Fix: a
  merged device is m copies of one finger, each with an m-th of the junctions, and the cmp bench then prints every
  figure of the finger-by-finger netlist.

- **Revision 3's schematic with its wire loads failed LVS**: signoff's LVS refused the netlist of revision 3 as
  designed ("the schematic holds ideal elements, which can't be drawn: Cw_tail, Cw_xa, ..."). Fix: the drawn
  comparator's schematic carries no wire-load capacitors, since the extracted netlist holds the drawn wiring.
- **Notch at the foot of xa's Metal2 up the middle**: the first drawing of revision 3 with xa and xb rising in the
  middle failed KLayout's M2.b at (±0.395, 2.877). The Via1 pad at the latch's inner column stood 0.01 µm beside the
  upright Metal2. Fix: the jog is drawn as tall as the via's pad.
- **Trim lines below the smallest varactor**: with the trim lines 0.4 µm lower, as in revision 2's drawing, the
  one-unit varactor's 0.6 µm finger ended above its line, and LVS found port trim0 without 2 source/drain (KLayout
  also flagged M1.d and M1.b at the lone via pads). Fix: a column that ends above its line is carried down to it.
- **The planted oversized fixed half shorted qb to vdd**: with xa's fixed half at four times its units, the
  always-off block's column up to vdd, placed on the block's middle column, moved out with the block onto qb's
  Metal3 column (LVS: ports qb and vdd shorted; merge_fingers: a net without a name). Cause: the column's place
  followed the bank's size. Fix: the largest block sits outermost and its vdd column stands beyond the bank and
  the supplies' column, so every bank size draws. xa's wiring to vdd fell from 0.53 to 0.43 fF with it.
- **q and qb side by side across the cell**: the two output lines ran 0.5 µm apart for about 13 µm, 3.08 fF
  between them, which their opposite swings double. Fix: refp's line runs between them. 1.36 fF remain between q
  and qb (mostly their Metal3 columns in each half), and refp takes about 2.1 fF from each, in opposite
  directions. With this and the bank's new order, the decision at tt 25 °C moved from 326.4 to 325.2 ps and at
  ss −40 °C from 456.0 to 453.0 ps (cmp bench, `signoff sim signoff/kea_strobe.toml cmp --corner tt --at temp=25`
  and `--corner ss`, which runs at −40 °C, on commits 3254454 and 9230d99), so the output lines are not what holds
  the comparator back.
- **Revision 3 drawn in rows still carried more wiring than planned** (replaced by revision 4, below). xa and xb
  carried 5.15 and 5.12 fF of wiring, oa and ob 4.23 and 4.29 fF (make layout, the extracted netlist's capacitors
  summed per net), against the 3 fF aimed at. Taking xa and xb up the middle on Metal2, as in revision 2's
  drawing, cut oa's wiring by 0.3 fF but left xa's where it was: the 0.48 fF between xa and oa became 0.32 fF to
  xb and 0.21 fF to ob. The rest is the input row's alternating xa and tail columns (0.93 fF), the bank's Metal2
  over the substrate and its lines, and the reference gate's strap beside xa's Metal2 (0.40 fF).
- **The weak keepers stopped the drawing script**: revision 4's 0.15 × 0.5 µm keepers came out of the kit's generator
  0.09 µm taller than planned, so the placement check stopped the script. Below 0.3 µm the source and drain
  contacts sit on wider pads, further from the gate (pitch L + 0.44 µm instead of L + 0.38 µm). Fix: the row
  placement uses that pitch below 0.3 µm and checks the lower edge only.
- **M1.b at the keepers**: at W = 0.15 µm the generator put the poly contact's Metal1 0.145 µm from the source and
  drain pads' Metal1 (KLayout M1.b, 8 places). Fix: below 0.16 µm the gate contact is generated 0.29 µm from the
  gate, which clears the rule and keeps its bar at the row's bar level. The 0.22 µm second-inverter PMOS needs no
  change (0.21 µm).
- **Notch at the qb pull-down's gate**: with the second inverters in the NMOS row, XRn's gate moved just beyond sa's
  Metal3 column, and its 0.2 µm strap met the 0.29 µm via pad in a notch (KLayout M2.b, 4 places). Fix: the strap
  is drawn as tall as the pad.
- **Revision 4's first drawing kept a memory at ss.** The drawn cell of commit 284ec81 decided a 2 mV input in
  334.9, 455.3 and 453.9 ps at tt 25 °C, ss 125 °C and ss −40 °C with 0, +2.5 and +1.9 mV of hysteresis (cmp bench,
  `signoff sim signoff/kea_strobe.toml cmp --corner C --at temp=T`). Its schematic with the planned wire loads gave
  301.1, 401.9 and 395.4 ps with 0, −0.3 and +0.3 mV in the comparator's own runs of the same bench with
  `--schematic`, which were not repeated here. On copies of the extracted netlist at ss 125 °C, the same bench gave
  440.7 ps and +1.6 mV without any capacitor on xa and xb, and 346.0 ps and −0.2 mV without any on oa, ob, sa, sb,
  san and sbn, so the output side's wiring held both the delay and the memory. Cause: san's Metal3 column ran
  0.565 µm beside sa's, 0.95 fF between two nodes that swing against each other. Fix: san (sbn) rises beside oa's
  (ob's) column, which swings with it, and sa's via stack moves under the PMOS row. sa and san now share 0.55 fF,
  and the cell decides in 430.8 ps with −0.9 mV of hysteresis at ss 125 °C and in 444.7 ps with +1.3 mV at
  ss −40 °C (commit fa91607, same bench).
- **Revision 4 as drawn still carries more wiring than planned** (replaced by revision 5, below). The drawing of commit fa91607 puts 7.41 and
  7.36 fF of wiring on xa and xb, 4.80 and 4.86 fF on oa and ob (0.94 fF of it to san and sbn), 3.02 fF on sa and
  sb and 2.56 fF on san and sbn, where the schematic plans 1.8, 1, 0.6 and 0.6 fF (make layout, the extracted
  netlist's capacitors summed per net). The 4 µm input row alone puts 1.68 fF between xa and tail, and xa's bank
  of 1.7 µm units carries about 2.2 fF to the substrate and 0.9 fF to vdd. The cell decides in 331.7, 430.8 and
  245.4 ps at tt, ss and ff with 0, −0.9 and 0 mV of hysteresis (`signoff run signoff/kea_cmp.toml`), but at
  ss −40 °C it keeps +1.3 mV of hysteresis and its trim spans only −31.9 … +32.5 mV (cmp bench, `--corner ss
  --at temp=-40`), against −36.9 … +37.3 mV on the schematic in the comparator's own run: with the added wiring
  the trim units are a smaller share of xa's and xb's capacitance. Drawing two units a finger was chosen over
  four: four units a finger (6.8 µm) took xa's wiring from 7.40 to 6.81 fF on the earlier drawing of commit
  284ec81 (make layout in a copy, not simulated) but made the cell 2.8 µm taller.
- **Revision 5's first drawing put xa and xb on the tail**: the extracted netlist had no xa or xb net, and every
  input's drain sat on tail. Cause: with one finger a device, XM1 and XM4 share their drain column, which the two
  generator cells placed at −1.14 and −1.1400000000000001 µm, so the de-duplicated column list kept it twice and
  the alternation of tail and drain columns slipped by one. The drain column took a via to the tail's Metal2.
  Fix: the columns are snapped to the 5 nm grid before they are merged.
- **Pin.e at inp and inn**: KLayout's deck flagged both signal pins at (−0.485, −0.22) and (1.165, −0.22). The
  labels stood on the signal input's second column, which with one finger is the tail column beside the gate's
  bar, where no Metal1 of the bar lies. Fix: each label sits at its gate's centre.
- **M1.b at the half units**: the 0.25 µm half units of the cal step (XCah, XCbh) failed KLayout's M1.b in 8 places
  at (−3.11, 4.035), (−2.77, 4.035) and their mirrors. Below 0.3 µm the generator's source and drain pads reach
  above the diffusion, and the gate's via under xa's Metal2 stood 0.16 µm from them. Fix: an NMOS below 0.3 µm is
  generated with its poly contact 0.29 µm out, as the keepers are, and its gate via sits on that contact.
- **Revision 5 as drawn keeps a memory at ss −40 °C.** The drawing of commit 74c970d (0.5 µm trim units and
  the cal step's half units) puts 5.59 and 5.55 fF of wiring on xa and xb (7.41 and 7.36 fF on revision 4's
  drawing), 4.82 and 4.88 fF on oa and ob, 3.87 fF on the tail, 2.99 fF on sa and sb and 2.56 fF on san and sbn
  (make layout, the extracted netlist's capacitors summed per net). On the cmp bench it decides in 330.1 ps at tt
  25 °C and 427.3 ps at ss −40 °C with −0.16 and −1.56 mV of hysteresis, and its trim covers 54.3 and 35.1 mV
  (`signoff sim signoff/kea_strobe.toml cmp --corner tt --at temp=25` and `--corner ss --at temp=-40`). Row
  cmp_hysteresis_cold (1 mV) is missed as drawn. The earlier drawing of 0.65 µm units (commit f3df2a4) gave 330.3
  and 428.1 ps with −0.16 and −1.41 mV on the same bench, against 274.1 and 360.1 ps with no hysteresis on that
  schematic, which carries no wire loads (the same commands with `--schematic`). On copies of that drawing's
  extracted netlist at ss −40 °C the same bench gave −1.25 mV and 402.7 ps without any capacitor on xa and xb,
  0 mV and 311.2 ps without any on oa, ob, sa, sb, san and sbn, 0 mV and 380.7 ps without the 15 capacitors
  between those six nets, −0.94 mV and 422.9 ps with the oa–sa and sa–san capacitors and their mirrors moved to
  ground, and −1.41 mV with every capacitor between q or qb and those nets moved to ground. Cause: the coupling among the output side's
  own nodes holds the memory, the coupling to q and qb none of it. The opposite-swinging pairs oa–sa and sa–san
  (0.50 and 0.55 fF) carry about a third of it, so the rest sits in the other pairs, oa–san (0.94 fF) and oa–ob
  (0.55 fF) the largest. This output side is revision 4's, drawn unchanged; oa's Metal2 to the inverter's gate,
  for one, runs over the load's gate bar, which is sa. Fix: below.
- **The memory is san's coupling to oa.** The drawing of commit 605616a showed −4.53 mV of hysteresis at ss 125 °C
  and −1.56 mV at ss −40 °C (cmp bench, `signoff sim signoff/kea_strobe.toml cmp --corner ss --at temp=125` and
  `--at temp=-40`). Its couplings among oa, ob, sa, sb, san and sbn were equal in the two halves (oa–san 0.94 fF,
  oa–ob 0.55, sa–san 0.55, oa–sa 0.50 fF and their mirrors), and none ran from one half to the other's (oa–sb,
  oa–sbn and their mirrors under 0.02 fF; make layout, the extracted netlist's capacitors summed per pair). The
  bench's hysteresis deck was rerun outside the bench at ss 125 °C, with its eight bisection runs about the bench's
  own code-8 threshold, on copies of the extracted netlist with chosen capacitors moved to vss at both ends: the
  unchanged copy gave −4.53 mV as the bench did, all 15 between the six nets +0.16 mV, oa–san and ob–sbn alone
  +0.63 mV (+0.31 mV at ss −40 °C, from −1.56), sa–san and its mirror −3.59 mV, oa–sa −4.22 mV and oa–ob −4.38 mV.
  Cause: san's Metal3 column ran 0.6 µm beside oa's through both rows, and san's Metal2 crossed oa's at the load.
  Fix: san (sbn) rises between sa's and q's columns, 1.1 µm beyond sa's, and its Metal2 in the PMOS row starts
  there. oa–san falls below 0.02 fF and san carries 1.97 fF of wiring instead of 2.56 fF, while sa–san rises to
  0.62 fF and oa–sa to 0.60 fF. The cell (commit 6631acb) shows +0.39 mV of hysteresis at ss 125 °C and
  +0.16 mV at ss −40 °C on the same bench, with the trim covering 50.7 and 35.1 mV and a reference weight of 0.990
  and 0.997. At tt 25 °C it shows no hysteresis and decides in 326.5 ps (330.1 ps before), with the trim covering
  54.4 mV (`--corner tt --at temp=25`). DRC and LVS pass (`signoff run signoff/kea_cmp.toml --only drc,lvs,pex`).
- **Without the memory the drawn cell decides more slowly at ss 125 °C.** The same bench gives 475.9 ps against
  441.8 ps before the fix (ss 125 °C) and 434.2 against 427.3 ps at ss −40 °C. Both polarities slowed at
  ss 125 °C: q falling, behind ob and sb, from 400.5 to 432.2 ps, and q rising, behind sa and san, from 441.8 to
  475.8 ps (the bench's timing deck, read cycle by cycle). The bench alternates +2 and −2 mV, so a memory that
  favours the opposite decision flattered the old figure, as in the earlier notes. The bench's timing deck rerun
  outside the bench on copies of the new netlist gave 468.8 ps with sa–san and its mirror moved to vss,
  448.4 ps with no capacitor on san and sbn, 405.9 ps with none on sa, sb, san and sbn, 465.1 ps with oa–sa and
  its mirror moved to vss, and 461.5 ps without sa's and sb's capacitors to vdd and vss. Cause: the wiring on
  sa and san, which cross the n-well's rail on Metal3 columns about 5 µm long, sets most of what is left above
  the aim of 450 ps at ss 125 °C. Open: a shorter route for sa and san between the two rows.
- **The planted oversized fixed half stopped the cmp bench on revision 5's first netlist.** With 0.65 µm units
  behind 4 µm inputs (commit f3df2a4), xa's fixed half at four times its units
  (tests/faults/cmp_fixed_half_oversized.patch) moved every code's threshold beyond the bench's first ±120 mV
  search: at tt 25 °C code 0's lay at +357 mV and code 11's at +469 mV, and codes 12 to 15 beyond the second
  search's +480 mV, so the bench exited without trim_cover_mv (`signoff sim signoff/kea_strobe.toml cmp --corner
  tt --at temp=25` on a patched copy), and a crash is no catch. A copy with the fixed half at twice its units
  printed trim_cover_mv = −114.8 with 183.6 mV of offset at code 8. Cause: the 21 always-on and 24 always-off
  units added on xa outweigh xb's whole bank by more than the searches span, most at the high codes, where xb's
  units are off. With the rewritten netlist's 0.5 µm units (commit 74c970d) the same bench on a patched copy
  prints trim_cover_mv = −320.3 with 383.8 mV of offset at code 8 at tt, so the row catches it there; the other
  corners were not run on the patched copy, and code 8's offset leaves less than 100 mV to the search's end.

## Comparator noise (benches/cmpnoise.py, tests/test_cmp_noise.py)
- **The noise check's seed did nothing.** With rndseed 11 and 12 the check of commit f7df821 gave the same 168
  decisions (revision 2 at tt, 4.576 mV fitted). Cause: the model header's `.option seed=1` fixes the stream of
  every trrandom source, and ngspice keeps the first seed option of a deck. With that option left out, `set
  rndseed` in the control block or in .spiceinit still left trrandom on a time-based stream: the same rndseed gave
  different values in a bare trrandom deck, and the check of commits 49868aa and e34e9e1 fitted 5.03 and 5.29 mV
  with rndseed 11. Fix: the check's header has no seed option and its deck sets `.option seed`, which gives the
  same values for the same seed.
- **A trrandom source held 2 ps stopped the transient** with "Timestep too small" at the first clock corner. Cause:
  the source's step times fell on the clock's PWL corners. Fix: the source starts 0.5 ps late, off the 25 ps grid
  of the clock's corners.
- **A differential `find v(q0,qb0) at=` measure failed** in every cycle of the check. Fix: q and qb measured apart.
- **One run of the check on revision 3 missed its tolerance.** Four runs at tt on time-based streams (before the
  seed fix, `tests/test_cmp_noise.py --netlist` on revision 3) fitted 4.76, 5.76, 5.03 and 4.36 mV against the
  4.53 mV predicted; the second (ratio 1.27, standard error 0.93 mV) is beyond the 0.25 tolerance. Weighted by
  their errors the four give 4.84 ± 0.38 mV (ratio 1.07). Cause: 168 decisions fix sigma to 15–20 %, so the
  tolerance is under two standard errors. Listed as a miss, with no fix made: a check to 8 % needs about four
  times the decisions, some 12 CPU-minutes.

## Results of earlier CI runs

The README once listed each CI run's changes in a section of its own. They are kept here as they stood.

### The CI run on f77ef69

kea_cmp revision 5 is drawn in place of revision 2. It keeps revision 3's NMOS-only latch with precharged and
equalised integrating nodes, drives q and qb two inverters behind oa and ob, and has 4 × 0.25 µm inputs on an
8 µm tail, a bank of 0.5 µm NMOS varactors, 12 µm reference switches with MIM reservoirs, and a half trim unit on xa
that is on only outside cal, so that kea_cal's search leaves a residue centred on zero. kea_ladder centres the
references on their own tap at the held common mode (0.771 VDD) with vcm kept at 0.70 V for kea_th, and its tap
step is 17/64 U. The adc bench reads its thresholds after three warm-up samples, and the trim bench reads the raw
and trimmed offsets in operation (cal low) while the search runs in cal. The CI run of `bash .ci/run` on a clean
clone of commit f77ef69 (exit 0, SIGNOFF OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 2,829 s wall on 8 cores) printed:

| figure | bound | tt | ss | ff |
|---|---|---|---|---|
| kea_cmp decision at 2 mV (`cmp`, drawn; ss −40 °C: 434 ps) | ≤ 450 ps | 326 ps | **476 ps** | 233 ps |
| kea_cmp hysteresis (`cmp`, drawn; ss −40 °C: +0.16 mV) | ≤ 1 mV | 0 mV | +0.39 mV | 0 mV |
| kea_cmp reference weight (`cmp`, drawn; ss −40 °C: 0.997) | 0.95–1.05 | 0.982 | 0.990 | 0.979 |
| kea_cmp trim reach either side (`cmp`, drawn; ss −40 °C: 35.1 mV) | ≥ 35 mV | 54.4 mV | 50.7 mV | 61.9 mV |
| kea_cmp offset at code 8 / energy a decision (`cmp`, drawn) | printed | +2.05 mV / 209 fJ | +1.99 mV / 187 fJ | +2.17 mV / 237 fJ |
| kea_cmp noise at its input (`cmp`, drawn) | printed | 0.509 mV | 0.635 mV | 0.432 mV |
| adc full scale (`adc`) | 360–440 mVppd | 436.5 | 395.4 | **498.3** |
| adc_threshold_error (`adc`) | ≤ 2 mV | **2.77** | (4.42) | (2.43) |
| lock_ui_p100 (`model`) | ≤ 3000 | **20000** (7 phases) | **20000** (3 phases) | 1,872 |
| lock_ui_m100 (`model`) | ≤ 3000 | **20000** (12 phases) | **20000** (3 phases) | 1,744 |
| cal_fail, errors at ±300 ppm (`model`) | 0 | 0, 0 | 0, 0 | 0, 0 |
| ber_log10 on the decision variable (stretch) | ≤ −12 | −357.5 | −235.8 | −120.2 |
| lane: PRBS errors of 127, model gap (`lane`) | 0, ≤ 20 % | 0, 18.72 % | 0, 12.28 % | 0, 1.36 % |
| lane: capture margins setup / hold, A and B (`lane`) | ≥ 100 ps (review R2) | 537 / 309, 443 / 322 ps | 500 / 261, 598 / 249 ps | 526 / 361, 500 / 369 ps |
| lane energy (`lane`) | ≤ 25 pJ/bit | 8.48 pJ/bit | | |
| offset_trimmed, worst of 100 samples (`comparator`) | ≤ 12 mV | **21.91** (22 over 12) | | |
| offset_sigma (`comparator`) | ≤ 11.6 mV | **15.65** | | |
| trim bench memory faults | printed | 5 of 100 samples | | |
| CPU seconds: lane / model (blocks) / adc / trim bench a sample | | 1,631 / 477 (452) / 967 / 21.0 | 1,735 / 579 (543) / 1,071 | 1,686 / 460 (439) / 926 |

The planted comparator fault now holds twice the fixed half (four times put code 8 beyond the cmp bench's ±480 mV
search at ff, where a crash is no catch) and is caught by cmp_trim_cover at every corner.

kea_cmp revision 5 is drawn in 490 µm² (44 devices after the merge of parallel fingers), DRC clean and LVS matched
(`signoff run signoff/kea_cmp.toml` in the same run). Its first drawing kept 4.5 mV of memory at ss from san's
coupling to oa; with san's column moved, the memory is gone and the decision at ss takes 476 ps (doc/failures.md,
Layout). With revision 5's schematic the lane at tt once held q and qb near mid-supply through a capture edge after a
near-threshold decision (signoff/pending lane_unresolved_decision).

### The CI run on ead39d0

Since that run every bench that searches a comparator threshold reads q and qb where kea_rx captures them, at
clk_adc's fall, and retries a decision that is still unresolved there (`make servo-test`); the model takes kea_cmp's
input-referred noise from .noise over its integration time (benches/cmpnoise.py, checked against a seeded source by
`make cmp-noise-test`) in place of an assumed 1 mV rms. The CI run of `bash .ci/run` on a clean clone of commit
ead39d0 (exit 0, SIGNOFF OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 2,523 s wall on 8 cores)
printed the figures below where they differ from the tables that follow. The lane's figures did not move (prbs 0 of
127, model gap 17.97 / 10.76 / 1.37 %, energy 7.72 pJ/bit at tt).

| figure | bound | tt | ss | ff |
|---|---|---|---|---|
| kea_cmp noise at its input (`cmp`, drawn) | printed | 0.578 mV | 0.799 mV | 0.454 mV |
| noise at each decision, at kea_th's input (`model`) | printed | 1.07 mV | 1.76 mV | 0.91 mV |
| lock_ui_p100 (`model`) | ≤ 3000 | 1,616 | **20000** (12 phases) | 1,680 |
| lock_ui_m100 (`model`) | ≤ 3000 | **20000** (phase 11) | **20000** | 1,552 |
| ber_log10 on the decision variable (stretch) | ≤ −12 | −334.7 | −188.3 | −38.8 |
| kea_cmp hysteresis read at the capture edge (kea_cmp's configuration) | ≤ 1 mV | −3.28 mV | −5.31 mV | −3.13 mV |
| offset_trimmed, worst of 100 samples (`comparator`) | ≤ 12 mV | **15.74** (17 over 12) | | |
| offset_sigma (`comparator`) | ≤ 11.6 mV | **17.20** | | |
| trim bench memory faults | printed | 5 of 100 samples | | |
| adc_threshold_error (`adc`) | ≤ 2 mV | **11.23** | | |
| CPU seconds: lane / model (blocks) / adc / trim bench a sample | | 1,434 / 424 (393) / 1,284 / 15.2 | 1,398 / 412 (387) | 1,534 / 406 (377) |

Comparator revision 4 and a ladder with the references at the held common mode were built and drawn on branch rev4
and not landed: the comparator met its own hysteresis, speed, reference-weight and trim rows, and the model met
both lock rows at every corner with it, but its larger input pair takes much of the held difference, so the model's
BER at ff fails (doc/failures.md, kea_cmp).

### The README's results before the CI run on f77ef69


The lane, model, logic and front-end figures below were printed by the CI run of `bash .ci/run` on a clean clone of
commit aa4b03e (exit 0, SIGNOFF OPEN for kea_strobe and kea_cmp, SIGNOFF PASS for kea_th, 1,936 s wall on 8 cores);
the same figures, CPU seconds aside, came from `signoff sim` of the lane and model benches on the merge commit
f1d5771. The other figures are from the CI run on commit bd6de6a, unless a line names another run.
In that run every bench simulates kea_th and kea_cmp extracted from their drawings (capacitance only, parallel
fingers merged) and the other leaf cells as schematics with estimated wire loads; "model" figures come from the real-number model around the
unmodified logic. Rows that are not met, and every part not built yet, stand in
[signoff/pending](signoff/pending) with their reasons.

#### The lane in transistors (drawn kea_th and kea_cmp extracted), bench `lane`

The lane starts from the phase, integral, strobe parity and trim codes that the logic found on the model at the
same corner (training on the model's link, export to the lane's word 0).

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| prbs_errors (PRBS7 after the start-of-frame word) | = 0 | 0 | 0 | 0 |
| prbs_bits | ≥ 127 | 127 | 127 | 127 |
| eye_height_mv at kea_th's input | ≥ 100 | 142.3 | 164.4 | 141.5 |
| eye_width_ui | ≥ 0.5 | 0.895 | 0.925 | 0.870 |
| energy_pj_bit (kea_lane, clock buffers included) | ≤ 25 at tt | 7.72 | 6.83 | 8.84 |
| energy_clock_pj_bit (the clock buffers' supply, kea_clkdly included, in the line above) | printed | 2.80 | 2.43 | 3.22 |
| model_gap_pct (model 167.9 / 182.1 / 139.6 mVppd) | ≤ 20 | 17.97 | 10.76 | 1.37 |
| end_code_share (data samples at ±7) | ≤ 0.2 (project row) | 0 | 0 | 0 |
| held pulse: main cursor mV, first pre- / post-cursor % of it | post-cursor ± 10 % (target) | 97.2, +1.1 / −2.3 | 103.8, +1.7 / −3.9 | 88.4, +0.9 / +2.5 |
| setup_a_ps / hold_a_ps (qa at clk_adc's fall; review R2) | ≥ 100 (R2) | 333 / 274 | 595 / 222 | 462 / 339 |
| setup_b_ps / hold_b_ps (qb at clk_adc's rise) | ≥ 100 (R2) | 355 / 293 | 424 / 234 | 428 / 346 |
| CPU seconds, whole bench | ≤ 15 min transistors | **1,233** | **1,209** | **1,350** |

The front end is matched to the channel and to the ADC. kea_term takes the first CTLE stage's input from a tap at 20
of each side's 50 Ω (−8 dB), and the two stages, at 0.42 mA a tail, lift the cascade from −9 dB at DC to about +2 dB at
500 MHz, so channel and front end together are flat to 500 MHz within 3 dB and 8.5 to 8.8 dB down at 1 GHz. A long
run settles at 115 to 118 mV at kea_th's input (98.9 to 130.5 mV at the crossings, `frontend`), inside the ±150 mV
outer thresholds. Before this rework the cascade boosted 18 dB, 93, 49 and 78 % of the data samples were end codes
and the lane took 9.94 pJ/bit at tt (CI run on bd6de6a).

The model's eye at tt stands 18 % above the transistors', close to the row's 20 %. In the transistor eye each T/H's
track start pulls stage 2's output by about 40 mV for 0.1 UI after every sampling edge (the notches of the plot
below), and the model's linear load has no such dip (signoff/pending, lane_th_kickback). The capture margins rest on
kea_clkdly, which lags clk_adc behind the comparators' strobe by 381 / 527 / 278 ps at tt / ss / ff (`clkbuf`),
because the drawn comparator decides a 2 mV input in 534 ps at ss against the 250 ps of the plan (review F1). The
lane is over its 15 CPU-minutes, and in CI eight benches share the cores.

![eye at the ADC input, tt](doc/plots/eye_adc_tt.png) ![channel loss](doc/plots/channel_loss.png)

#### The model around the logic, bench `model`

Noise assumed at each decision: 1.76 / 2.18 / 1.86 mV rms at kea_th's input (front end .noise, kT/C and 1 mV rms at
the comparator's input, not measured, referred through the T/H); jitter 1 ps rms a bench phase. The logic runs with
its reset settings: precompensation k = 2, and the loop gain normalised by kea_norm to the detector slope it measures.

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| lock_ui_p100, worst of 32 phases (phases that did not count as locked) | ≤ 3000 | 1,680 (0) | **20000 (11)** | 1,744 (0) |
| lock_ui_m100 | ≤ 3000 | 1,936 (0) | **20000 (7)** | 1,744 (0) |
| errors_p300 / bits_p300 (PRBS31, self-seeded checker) | 0 / ≥ 10⁶ | 0 / 1,020,470 | 0 / 1,020,470 | 0 / 1,020,470 |
| errors_m300 / bits_m300 | 0 / ≥ 10⁶ | 0 / 1,020,466 | 0 / 1,020,466 | 0 / 1,020,466 |
| jitter_ui_rms at +100 ppm | ≤ 0.05 | 0.0079 | 0.0207 | 0.0118 |
| ber_log10 on the decision variable, an estimate with the noise and jitter above (stretch) | ≤ −12 | −127.7 | −126.0 | −13.5 |
| ber_log10_waveform, the analog waveform at the recovered phase (the earlier estimate) | printed | −409 | −310 | −240 |
| cal_fail (project rows cal_fail and cal_fail_tt: the logic's CAL on the measured comparators) | = 0 | 0 | 0 | 0 |
| preset landing at the lane's word 0 (review R5) | ≤ 0.05 UI | +0.017 | +0.026 | +0.007 |
| μ held at 0.5, 0 ppm: μ mean, errors / bits (review R7) | 0 errors | 0.514, 0 / 1,020,464 | 0.532, 0 / 1,020,464 | 0.552, 0 / 1,020,464 |
| μ sweep at 0 ppm, peak to peak, with / without precompensation (review D2) | 0.01 target | 0.117 / 0.141 UI | 0.124 / 0.133 UI | 0.101 / 0.104 UI |
| silent far end: locked while silent / after it starts (case C2) | never / locks | 0 / 1 | 0 / 1 | 0 / 1 |
| PRBS31 with no start word: errors / bits (case C3) | | 0 / 20,470 | 0 / 20,470 | 0 / 20,470 |
| CPU seconds, whole bench (block measurements in it) | ≤ 5 min | 266 (235) | 264 (232) | 269 (245) |

The lock rows are met at tt and ff and missed at ss, where 11 and 7 of the 32 phases lock but then let the phase
cross 0.1 UI, with no symbol or checker error. At ss the outer thresholds sit at ±171.5 mV at kea_th's input against
±139.5 mV at tt (the comparator's reference weight moves with the corner, review D4), so the held signal reaches fewer
codes and the lock point moves more with μ. A word trace shows the failing phases crossing 0.1 UI while the integral
still rings from frequency acquisition in TRACK, and again as the kept norm replaces the acquisition norm. Four
attempts are recorded in doc/failures.md (Model). The held pulse 3 dB larger locks every phase at every corner,
and 3 dB smaller fails at all three (signoff/pending, norm_gain_range).

#### The logic

| figure | run | value | bound |
|---|---|---|---|
| failures / cases of the logic's bench (rows rtl_failures, rtl_cases) | `make rtl` (CI) | 0 / 27 | 0 / ≥ 10 |
| planted CAL fault (tests/faults/cal_wrong_way.patch) | on a copy, `python3 benches/rtl/rtl.py` | 22 failures | caught |
| cells, Yosys and ABC on the typical library | `make synth` (CI) | 32,914 | ≤ 20,000 (**missed**) |
| of which the interpolator with its precompensation / kea_norm | `make synth` (CI) | 14,211 / 2,607 | |
| worst setup / hold slack inside the logic, slow and fast libraries, 5 % derate | `make synth` (CI) | +0.126 / +0.139 ns | ≥ 0 |
| setup / hold slack of the comparator outputs into the first flip-flops, with kea_clkdly's delay | `make synth` (CI) | +0.314 / +0.332 ns | printed |
| harness cases on ideal links (tests/cases/README.md) | `python3 tests/cases/run_cases.py` | 60 cases, 0 misses | listed misses |

tests/cases/README.md has the harness cases and loop sweeps, rtl/README.md the registers, formats and rules, and
benches/rtl/README.md the logic bench's cases.

#### Planted faults

Each is a patch that signoff applies to a copy of the project, whose first lines say it is a deliberate test bug.
All four were caught in the CI run.

| fault | where | caught by |
|---|---|---|
| CAL's trim search steps the wrong way (tests/faults/cal_wrong_way.patch) | logic | rtl_failures (the logic's bench) |
| kea_cmp's fixed half at twice its units, in its netlist and its drawing (tests/faults/cmp_fixed_half_oversized.patch) | circuit | cmp_trim_cover (the cmp bench): the trim reaches −102 … −105 mV at tt, ss and ff, as every code leaves the comparator above zero (development runs of a patched copy of commit 69aa0f5, before the memory fix); caught in the CI run on f77ef69 |
| kea_th's p-side sampling capacitor with its plates swapped (tests/faults/th_mim_plates_swapped.patch) | layout | lvs (kea_th's configuration) |
| kea_cmp's trim bit 1 varactor drawn on xa, swapped with xa's matching fixed unit (tests/faults/cmp_trim_on_xa.patch) | layout | lvs (kea_cmp's configuration) |

The second circuit fault of the specification is not built yet (signoff/pending). With revision 2 of kea_cmp the
oversized fixed half held four times its units and was aimed at cal_fail on the model; with revision 5 four times
put code 8 beyond the cmp bench's ±480 mV search at ff, where the bench stops and a crash is no catch, so the patch
holds twice the units and is aimed at the trim reach.

#### Blocks, one bench a block (schematic)

| block | figure (bench, corner) | value | target (architecture, "Blocks") |
|---|---|---|---|
| channel | SDD21 at 500 MHz, pads excluded (`channel`) | −14.008 dB | −14.0 ± 0.3 dB (project row channel_sdd21) |
| channel | pulse response against the FFT of S21 (`channel`) | 0.026 % of the peak | ≤ 2 % (project row channel_pulse_fft) |
| kea_term | differential resistance tt / ss / ff (`frontend`, b0b3da6) | 99.9 / 109.2 / 91.5 Ω | 100 Ω ± 15 % |
| kea_term | S11 at 1 GHz with the pads, tt (`frontend`, b0b3da6) | −28.7 dB | ≤ −10 dB |
| kea_term | tap at 20 of each side's 50 Ω, tt (`frontend`, b0b3da6) | −7.96 dB | fixed attenuation ahead of the CTLE |
| kea_bias | tail current tt / ss / ff (`frontend`, b0b3da6) | 0.425 / 0.433 / 0.440 mA | ± 15 % |
| kea_ctle | DC gain and peaking at 500 MHz, stage 1 / 2, tt (`frontend`, b0b3da6) | −0.48 / −0.51 dB, 6.0 / 5.0 dB | channel and CTLE flat to 500 MHz |
| kea_ctle | supply current a stage, worst (ff) (`frontend`, b0b3da6) | 0.93 mA | ≤ 2.0 mA |
| front end | cascade from the pads at DC / 500 MHz / 1 GHz, tt (`frontend`, b0b3da6) | −8.95 / +2.02 / +2.69 dB | near −8 dB at DC |
| front end | channel and front end at 500 MHz / 1 GHz against DC, tt / ss / ff (`frontend`, b0b3da6) | −1.5 / −8.5, −0.7 / −8.6, −2.7 / −8.8 dB | flat to 500 MHz, rolling off above |
| front end | run level at kea_th's input, tt / ss / ff / ss −40 °C / ff 1.14 V 125 °C (`frontend`, CI) | 116.8 / 117.7 / 115.3 / 130.5 / 98.9 mV | 95 … 140 mV (project rows run_level, run_level_cold, run_level_hot_low) |
| front end | held pulse: main cursor, first pre- and post-cursor, tt / ss / ff (`model`, b0b3da6) | 97.2 mV, +1.1 %, −2.3 %; 103.8 mV, +1.7 %, −3.9 %; 88.4 mV, +0.9 %, +2.5 % | post-cursor within ± 10 % |
| kea_th | track bandwidth tt / ss (`th`) | 3.52 / 2.42 GHz | ≥ 2 GHz at ss (review R3) |
| kea_th | track bandwidth ss 1.14 V −40 °C (`th`, CI, drawn cells extracted) | **1.69 GHz** | project row th_track_bw_cold |
| kea_th | held-value error at the strobe tt / ss (`th`) | 0.052 / 0.266 mV | ≤ 2 mV (review R1) |
| kea_th | gain into 7 comparators tt / ss (`th`) | 0.774 / 0.766 | ≥ 0.8 (**missed**) |
| kea_th | kickback tt / ss (`th`) | 14.7 / 13.9 mV | ≤ 2 mV (**missed**) |
| kea_th | hold switch after the sampling edge tt / ss (`th`) | 54.0 / 50.5 ps | 50 ± 10 ps |
| kea_adc | 7 thresholds at kea_th's input, tt (`adc`, CI, drawn cells, ladder for g = 1.111) | −149.9, −99.1, −48.7, −2.4, +43.3, +90.1, +139.0 mV | within 2 mV (project row adc_threshold_error: **missed**, 11.0 mV) |
| kea_adc | full scale, tt (`adc`, CI) | 385 mVppd | 400 mVppd ± 10 % (project row adc_full_scale) |
| kea_ladder | string current, tt (`ladder`) | 0.335 mA | ≤ 0.4 mA |
| kea_ladder | kickback error at the strobe, tt (`ladder` / `adc`) | 0.49 / 0.78 mV | ≤ 1 mV (review R9) |
| kea_cmp | decision at 2 mV tt / ss / ff (`cmp`, kea_cmp's configuration, CI, drawn) | 380 / 534 / 272 ps | ≤ 250 ps (**missed**) |
| kea_cmp | decision at 2 mV, ss 1.14 V −40 °C (`cmp`, CI) | **no decision** | project row cmp_decision_cold |
| kea_cmp | clock-to-q min (ff) / max (ss) (`cmp`, kea_cmp's configuration, CI, drawn) | 115 / 534 ps | printed (flow/kea_rx.sdc: 111 / 531 ps, the run before the bench clock) |
| kea_cmp | energy a decision, tt / ss / ff (`cmp`, CI, drawn) | 149 / 128 / 172 fJ | ≤ 60 fJ (**missed**) |
| kea_cmp | trim step and range, tt / ss / ff (`cmp`, CI, drawn) | 5.77 / 6.07 / 6.20 mV, monotonic; −49.8 … +36.7, −52.3 … +38.8, −54.1 … +38.9 mV | ± 35 mV at every corner |
| kea_cmp | hysteresis at code 8, tt / ss / ff (`cmp`, CI, drawn) | −2.66 / +6.09 / −3.13 mV | ≤ 1 mV (**missed**) |
| kea_clkbuf | d (out to outd), both main phases and edges, tt / ss / ff (`clkbuf`) | 128–134 / 126–133 / 123–132 ps | 100 … 150 ps |
| kea_clkbuf_early | early lead after buffering tt / ss / ff (`clkbuf`) | 53.8 / 50.6 / 55.3 ps | 50 ± 10 ps |
| kea_clkbuf, kea_clkbuf_early | skew within each phase pair, tt / ss / ff (`clkbuf`) | 1.70 / 2.50 / 1.26 ps | ≤ 3 ps |
| kea_clkbuf, kea_clkbuf_early | energy, all four on the lane's loads, tt (`clkbuf`) | 2.46 pJ/bit | ≤ 2.5 (budget) |
| kea_clkbuf, kea_clkbuf_early | 20–80 % edges at out / outd, tt / ss / ff (`clkbuf`) | 66 / 66, 93 / 85, 51 / 52 ps | printed |
| kea_clkdly | capture delay c180d to clk_adc, rise / fall, tt / ss / ff (`clkbuf`) | 381 / 381, 539 / 516, 276 / 279 ps | printed (review R2) |
| kea_clkdly | energy on clk_adc's 10 fF, tt (`clkbuf`) | 0.099 pJ/bit | printed |
| kea_clkdly | 20–80 % edge at clk_adc, tt / ss / ff (`clkbuf`) | 76 / 115 / 57 ps | printed |

Block figures without "CI" are from `signoff sim signoff/kea_strobe.toml BENCH --corner C` on these cells, run when
each block was last changed. The crossings of the specification's range that the locked corners leave out (slow and
cold, fast and hot at low supply, passives against transistors) were run once with `make crossed`, outside CI:
doc/crossed_corners.md has every figure.

#### The comparator's trim search, bench `comparator` (make cal)

One kea_cmp as it sits in the ADC, with `cal` high, runs the logic's CAL search (rtl/kea_cal.sv) in one
ngspice transient a mismatch sample. Its inputs see kea_th's held node in cal: the 300 fF sampling capacitor to
vcm, the bottom-plate switch (90 Ω) closed while the comparator precharges, 10 fF of route and 78 fF for the
other six comparators' inputs (13 fF each while they evaluate; their own kickback is left out). Its reference
pins sit on the ladder's vcm tap (5.875 U of string above it and 8.25 U below, 871 Ω, with its 10 pF). The
transient pauses after every decision, so the trim code and the DC input change between clock cycles while the
held node tracks.

- offset_raw_mv: bisection of the DC input at code 8, from ±80 mV in 11 decisions (0.08 mV).
- The search: the logic's four steps from code 8, and its fifth block at an end code. A step takes one decision
  at zero input after the previous decision, and a repeat after the opposite previous decision (with a
  ±200 mV cycle to force it where needed). Two different answers are a memory fault (review P1), counted in
  memory_faults. The first answer is the step's vote, since a noiseless block of N decisions returns one.
- offset_trimmed_mv: the magnitude of the bisected offset at the picked code.

A decision is one 1 GHz cycle, 30 to 33 of them a sample, and the clock is a bench phase behind 100 Ω. The CI run
on the drawn kea_cmp with its reference-gate reservoirs and its fingers merged printed (summarised by
benches/cal_summary.py, the second half of `make cal`):

| figure | row | value |
|---|---|---|
| offset_trimmed_mv, worst of 100 samples | ≤ 12 | **13.32** (sample 1, code 2); 18 samples over 12 |
| offset_raw_mv, sigma of 100 samples | ≤ 11.6 | **16.84** (mean −0.41, −30.0 … +30.0) |
| codes picked (code: samples) | | 2: 5, 3: 1, 4: 8, 5: 17, 6: 8, 7: 6, 8: 7, 9: 7, 10: 13, 11: 22, 12: 3, 13: 2, 14: 1 |
| fifth block run / end-code fail | | 0 / 0 |
| samples with a memory fault (steps) | 0 | **99 (140)** |
| bench_cpu_s a sample, mean / max | ≤ 5 (review P1) | **5.21 / 6.30** |

Both rows are missed, and the comparator's memory is why. Before the reservoirs (make cal on commit fa08b7e) the
reference gates in cal were held only by the 1 µm NMOS cal switches, the strobe pumped them by about 0.4 V, and the
threshold at code 8 moved by ±12.9 mV with the last decision: 26.68 mV worst trimmed, σ 27.1 mV, memory faults in
97 samples. With the reservoirs what remains is the comparator's own hysteresis (−2.66 mV on the cmp bench at tt,
review F1), and the samples over 12 mV end on its pattern. On Magic's netlist of one device a finger the same run
gave 13.32 mV worst, 19 samples over 12 mV and a sigma of 15.48 mV (commit fcfec9c): the kit draws one width and
length deviation for a device of m copies, so the merged netlist's sigma is somewhat pessimistic. A copy of the bench with `cal` held
low, run before the reservoirs (a diagnostic run of the same 100 samples, not kept in the tree), gave 6.45 mV worst
trimmed and a sigma of 9.94 mV.
#### Drawn cells, `make layout`

kea_th and kea_cmp are drawn in Magic by layout/draw.tcl from the kit's device generators, with the paint and
vias written out in the script. kea_th's transistors stand in one column, with Metal2 straps to one Metal3 track a
net, and its two cap_cmim beside the bottom-plate switches. kea_cmp (revision 5) is placed by hand in rows, with
its xb half the mirror image of its xa half. Each pair of 4 µm inputs shares one drain column beside the 8 µm tail,
xa and xb rise on Metal2 to the latch NMOS, the 0.5 µm trim varactors stand up to four to a finger with the cal half
units innermost, and the PMOS row (precharge, loads, inverters, reference switches) and the output stage follow
above, with the reference gates' MIM reservoirs over the outer ends. san and sbn rise on their own Metal3 columns
away from oa and ob. Metal2 runs across the rows and Metal3 along them. `make layout` then extracts both cells itself (layout/extract.tcl: Magic, capacitance only, the
cell flattened) and merges parallel fingers into one device of m copies (layout/merge_fingers.py, with its tests in
`make layout-test`), which cut the lane's run time by a third with the same figures. Each cell has its own
configuration (signoff/kea_th.toml, signoff/kea_cmp.toml) with its locked row, and every configuration simulates
that netlist (`extracted`), which signoff's LVS matches against the schematic.

| figure | kea_th | kea_cmp |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 errors |
| LVS, Magic and netgen | match (32 devices; 101 fingers drawn) | match (44 devices after the merge) |
| area (bounding box) | 7,906 µm² | 490 µm² |
| wiring capacitance, extracted (C only) | 485 fF | not summed for revision 5 (revision 2: 50.9 fF) |
| wiring on the critical nets | outp 33.3 fF, outn 27.9 fF | xa 5.59, xb 5.55, oa 4.82, ob 4.88 fF (first drawing of revision 5) |
| row, tt / ss / ff | track_bw_ghz 3.29 / 2.27 / 5.18 (≥ 2.0, **met**) | decision_ps 326 / 476 / 233 (≤ 250, **missed**) |
| the same on the schematic without wire loads | | decision_ps 272 / 391 / 201 |
| trim reach either side at tt, extracted | | 54.4 mV in 7.52 mV steps |
| gain through kea_th into its comparators, tt / ss / ff (model bench, both cells extracted) | 0.720 / 0.707 / 0.701 (0.781 on the schematics) | |
| layout fault planted, caught by | p-side capacitor's plates swapped: lvs | trim bit 1's varactor swapped onto xa: lvs |

kea_th's figures are from the CI run on commit bd6de6a; kea_cmp's DRC, LVS, area, row and gain figures are from the
CI run on f77ef69 (`signoff run signoff/kea_cmp.toml` after `make layout`, and the model bench), its per-net wiring
from the extracted netlist of revision 5's first drawing (before san's column moved), and its schematic decision
times from `signoff sim signoff/kea_strobe.toml cmp --schematic` on the schematic. kea_th's held nodes still carry the wiring of its column. The pictures
doc/layout_kea_th.png and doc/layout_kea_cmp.png are generated by `make layout-png`.

![kea_th](doc/layout_kea_th.png) ![kea_cmp](doc/layout_kea_cmp.png)
