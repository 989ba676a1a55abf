# kea_rx — receiver logic (first cut)

Synthesisable SystemVerilog, one module a file.  ADC thermometer codes in, recovered
symbols out. The timing recovery is all-digital: a four-point piecewise-parabolic
(quadratic) Farrow interpolator, a Gardner detector, a PI loop filter
and an NCO with a modulo-2 strobe, after the study of all-digital symbol timing
recovery for twisted-pair receivers (sections III and VII). Only capture and deserialisation run at clk_adc (1 GHz).
All DSP runs in the clk_word domain (125 MHz), on 16 samples a word in parallel.

## Modules

| file | function |
|---|---|
| kea_rx.sv | top: ports of the architecture, wiring, trim/cal outputs |
| kea_capture.sv | reset synchronisers, clk_word divider (clk_word = cnt[2]), A on the falling edge, B on the rising edge, 1:8 shift registers, word registers (A's loaded on a falling edge once a word) |
| kea_therm2bin.sv | thermometer to level: ones counted, level = 2·ones − 7 (a bubble moves the level by at most one step) |
| kea_nco.sv | interpolant grid: 15–17 slots a word, the word's basepoint offset and μ, symbol/mid parity |
| kea_farrow.sv | 4-point piecewise-parabolic interpolator (α = ½) on the 3-bit codes, one μ a word, 17 slots, y in ½ level, two pipeline stages |
| kea_ted.sv | Gardner TED v = (y[k] − y[k−2])·y[k−1] on y in ½ level, 5 times its sum over the word's symbols; decisions (1 when y > 0); transition count |
| kea_loopf.sv | PI loop filter, 24-bit integral, gain normalisation, gains as shifts reached in steps |
| kea_seq.sv | first-cut sequencer (RESET, CAL, ACQUIRE, TRACK, LOCKED, CHECK; CAL not built) |
| kea_ebuf.sv | 32-symbol elastic buffer, 0/8/9 symbols out a word |
| kea_prbs.sv | PRBS7/PRBS31 generator, 9 bits a word in parallel |
| kea_prbs_chk.sv | start-of-frame framer and PRBS checker, error and bit counters, check length |
| kea_regs.sv | register block (map below) and the NCO snapshot |

## Clocks, reset, word 0

- `rst_n` asserts asynchronously. Its release is synchronised to clk_adc (2 flops) and
  then to clk_word (2 flops). The divider counter `cnt` starts at 0 after the release.
  `clk_word = cnt[2]` rises on the clk_adc edge where `cnt` goes 3 → 4.
- Sample pair c (0..7) of a word: A is captured on the falling edge while `cnt = c`,
  and B on the next rising edge. x[2c] = A_c, x[2c+1] = B_c. The A word register
  loads on the falling edge at `cnt = 0`, the B word register on the rising edge that
  leaves `cnt = 0`. Both are stable for 3 ns before the clk_word edge that takes them
  and 4.5 ns after it.
- The register block is reset by `rst_n`. Registers are written through the port
  after reset release, while the datapath waits with the **run** bit (CTRL[0]) low. While
  run is low, the NCO and the loop filter hold their presets, the sequencer stays in
  RESET, and the checker is cleared. **Word 0** is the word that the clk_word edge
  after the run write takes into the datapath. In terms of time, it starts 4 clk_adc
  cycles before the edge that samples the write. The harness computes this and checks
  it on the DUT: code line 0 must arrive as word 0. "Reset release" in the preset-start
  rule means this start of the run.

## Number formats

| quantity | format |
|---|---|
| level x | 4-bit two's complement, odd −7…+7, unit 25 mV |
| interpolant y | 6-bit signed, unit ½ level (12.5 mV), \|y\| ≤ 21 |
| weights w1, a | 7-bit unsigned in 1/128 and 6-bit unsigned in 1/256, one pair a word |
| v_sum | 19-bit signed, 5 times the sum over the word's symbols of (y[k] − y[k−2])·y[k−1], y in ½ level, \|v_sum\| ≤ 39,690 |
| NCO phase s0 | 29-bit unsigned, 1 integer + 28 fractional bits, in ADC samples, in [0, 1+e) |
| step offset e, integral I | 24-bit signed, unit 2⁻²⁸ sample per slot, saturated at ±(2²³−1) (±2⁻⁵) |
| μ | 6 bits, μ = mu6/64 in [0, 1) |

**Interpolator.** Slot j of word w sits at s_j = s0 + j(1 + e), in samples from
sample 0 of the word. The slots with floor(s_j) ≤ 15 belong to the word: 15, 16 or 17
of them. Next s0 = s0 + J(1 + e) − 16, exactly. Every other slot is a symbol. `par` = 0
means slot 0 is a symbol, and par' = par xor J. So a word yields 7, 8 or 9 symbols.

The interpolator takes one μ a word, that of slot 8 (u8 = s0 + 8e). Slot j gets the
basepoint m = j + floor(u8) and μ = frac(u8), so it is placed at j + u8, which is
(j − 8)e off its true place: at most 0.0024 sample at 300 ppm. The word's length and
the next s0 come from the exact positions of slots 15 and 16, so the error does not
build up. With h1 = (x[m+1] − x[m])/2 and h2 = (x[m−1] + x[m+2])/2 − x[m],

y = x[m] + 2·w1(μ)·h1 − 2·a(μ)·h2,  w1 = μ(3 − μ)/2,  a = μ(1 − μ)/2.

This is the piecewise-parabolic interpolator with α = ½, y = x[m] + μ(c1 + μc2) with
c1 = (−x[m−1] − x[m] + 3x[m+1] − x[m+2])/2 and c2 = (x[m−1] − x[m] − x[m+1] + x[m+2])/2.
It passes through x[m] and x[m+1], so y is continuous as μ wraps between words, and
its 4 points are symmetric about the interpolated interval. The levels are held as
3-bit codes u = (x + 7)/2, because bit 0 of an odd level carries nothing, so
h1 = u[m+1] − u[m] and h2 = u[m−1] + u[m+2] − 2u[m] are whole, 4 and 5 bits. The two
weights and their multiples w1·k (k = 0…7) and a·k (k = 0…14) are computed once a
word, and a slot selects its two products by |h1| and |h2|. The sum is kept in 1/128
level and y is rounded to ½ level, the precision the detector takes (below). Against
the exact parabola over every code pattern and μ, y is within 0.315 level (0.145 level
rms), where the previous 1/8-level output with weights in 1/512 and 1/1024 was within
0.076 level (0.036 level rms) (`python3 tests/cases/farrow_error.py`).

There is no precompensation filter. With the 3-tap precompensation ahead of the 3-point
interpolator, k = 0, 1 and 2 gave the same open-loop lock points to 0.001 UI on the
case link (tests/cases/detector_curves.py). The μ-dependent error is aliasing of the
link's spectrum at 2 samples a UI, which no filter on the samples can undo: a 16-tap
windowed-sinc interpolator on unquantised samples still moved the lock point by
0.048 UI with μ, against 0.011 UI at 4 samples a UI. The precompensation was removed.
CTRL[6:5] is reserved.

**Detector.** v[k] = (y[k] − y[k−2])·y[k−1] on the interpolants (y in ½ level),
summed over the word's symbols, with one product a symbol (9 a word). The products are
taken on the magnitudes (6 × 5 bits) and the sign applied after. A negative term enters
the sum as its ones' complement and the count of negative terms is added once.
|y| ≤ 21 (the interpolator's overshoot on −7, +7, +7, −7), so a term is within ±882
and the word's sum within ±7,938. v_sum is that sum times 5, which is exactly the
earlier 5/16 scale on y in 1/8 level, so the loop has on the case link the gain that the tracking gains were
set for with DET_NORM = 64 (slope of the mean v a symbol at the lock point: 2,340 per UI
for the sum, 731 for the decision-directed form 8(d[k] − d[k−2])·y[k−1] it replaces,
tests/cases/detector_curves.py). On the lane-like link the same scale gives 3.1 times the
decision-directed gain (5,010 against 1,598 per UI). A symbol decision is the sign of
its ½-level interpolant, so a symbol whose interpolant lies within ¼ level above zero
is now decided 0; no case or sweep counted a wrong symbol.

The operands were 1/8 level before. On 1/2 level the detector and the interpolator
synthesise 3,716 cells smaller together, and the loop figures move by a few
thousandths of a UI either way (tests/cases/README.md): the μ-dependent bias on the
case link grows from 0.060 to 0.065 UI, and the worst static error on the edge link
falls from 0.188 to 0.174 UI.

Every mid slot counts, and the interpolator flags none as blind. On the codes
+7, +7, −7, −7 the mid interpolant is 7 − 14μ levels, so it pulls the slot to half-way
between the two samples. Where both samples next to a crossing are end codes, they do
not tell where between them it lies, so no detector on them can do better. On the
edge link of tests/cases (300 mV, τ = 0.1 UI) the loop never goes without detector
output, and the static phase error at 0 ppm is at most 0.174 UI over 32 starting
phases, with no wrong symbol. Leaving those slots out, as the previous detector did,
gave v_sum = 0 on every word in 22 of the 32 runs, an integral that stayed at 0, and
errors up to 0.382 UI.

The products weight a transition by its swing, and after a short run the one-pole case
link crosses early, so the lock point sits 0.044 UI early on the case link (bias sweep
at 0 ppm), and with the μ-dependent bias the phase reaches −0.090 UI at one μ. At
±100 ppm the phase then leaves the 0.1 UI band as μ sweeps, and lock by that rule takes
up to 5,857 UI or is not reached in 6,000 UI (tests/cases/README.md).

**Loop filter.** It updates once a word:

- I' = sat(I − ((v_sum · DET_NORM) >>> ki))
- e = sat(I' − ((16 · v_sum · DET_NORM) >>> kp))

v_sum > 0 means the interpolants are late. The latency from the NCO word to the e it
gets back is 4 words: window, y, v_sum, filter. The integral is held for the first 32
words of a run, so the phase pull-in leaves no frequency error in it. Wider gains take
effect at once. Narrower ones are reached one step every 128 words, kp by one and ki by
two, which keeps the damping while the integral settles at each step. The steps fall
on multiples of 128 words from the start of the run, so a TRAIN_WORDS below 128 gives
the same run as 128. The gains that
tests/cases runs are ACQUIRE kp = 1, ki = 2 for 128 words (TRAIN_WORDS), then TRACK
kp = 6, ki = 12, reached at word 768.

**Gain normalisation.** DET_NORM (0x28, reset 64 = 1) scales the detector output ahead
of the shifts. The gains above are set on the case link (120 mV, τ = 0.5 UI) with
DET_NORM = 64. On the lane-like link of tests/cases (end codes on 79 % of the samples,
steep crossings) the detector's gain is 3.1 times higher, and DET_NORM = 20 gives the
loop the case link's gain: recovered phase 0.040 UI rms at +100 ppm, against 0.078 UI
with 64.
The model bench sets DET_NORM = round(64 · K_case / K), with K the detector gain on its
link at the corner and K_case that of the case link, both measured the same way (the
slope of the mean v_sum against a phase offset at lock).

## ppm sign

ppm > 0 means the ADC clock is **faster** than the far end. A symbol then spans
2(1 + ppm) samples, and the slot step is 1 + e with e ≈ +ppm. The integral, which is
the frequency, settles at I ≈ +ppm·2²⁸: +300 ppm gives I ≈ +303 ppm in the cases.
A word of 16 samples then carries 16/(2(1 + ppm)) < 8 symbols on average, so a slot
is skipped now and then: a word with 15 slots, 7 symbols. ppm < 0 gives 17-slot,
9-symbol words. In the ±300 ppm cases there were 15-slot words only at +300 and
17-slot words only at −300.

## Register map (16-bit registers, clk_word domain; reg_rdata is combinational)

| addr | name | bits |
|---|---|---|
| 0x00 | CTRL | [0] run, [2:1] mode (0 normal, 1 preset start, 2 training), [3] chk_en, [4] prbs31, [6:5] reserved, [7] trim override |
| 0x01 | GAIN_ACQ | [4:0] kp, [12:8] ki (reset 3, 1) |
| 0x02 | GAIN_TRK | [4:0] kp, [12:8] ki (reset 6, 7) |
| 0x03 | TRAIN_WORDS | ACQUIRE length in NCO words (gear shift), reset 256 |
| 0x04/05 | CHECK_LEN lo/hi | bits to compare after SOF, 0 = no limit |
| 0x06/07 | PHASE_PRE lo/hi | s0 preset, 29 bits |
| 0x08/09 | INTEG_PRE lo/hi | integral preset, 24 bits signed |
| 0x0A | PARITY_PRE | [0] strobe parity preset |
| 0x0B–0x0E | TRIM_OVR | 56 bits, comparator i at [4i+3:4i] (0x0E uses [7:0]); reset all 8 |
| 0x0F | SNAP_WORD | NCO word at which s0, I, par are captured |
| 0x10 | STATUS (ro) | [2:0] state, [3] sof_found, [4] locked, [5] cal_fail, [6] lock_fail, [7] eb overflow, [8] eb underflow, [9] check done, [10] snapshot taken |
| 0x11/12 | ERRORS (ro) | PRBS errors, 32 bits |
| 0x13/14 | BITS (ro) | PRBS bits compared, 32 bits |
| 0x15/16 | SNAP_PHASE (ro) | s0 at SNAP_WORD |
| 0x17/18 | SNAP_INTEG (ro) | I at SNAP_WORD |
| 0x19 | SNAP_PARITY (ro) | [0] |
| 0x1A | WORD (ro) | NCO word count, low 16 bits |
| 0x1B | LOCK_THR | lock rule: the largest change of I over 32 words, in 2⁻²⁸ (reset 64) |
| 0x1C | MIN_TRANS | lock rule: the fewest symbol transitions in those 32 words (reset 64) |
| 0x28 | DET_NORM | [7:0] detector gain normalisation, 64 = 1 (reset 64) |

Outputs: `trim` is TRIM_OVR in preset mode or with the override bit set; otherwise it
is mid code 8 for all 14 comparators (CAL is not built). `cal`, `cal_fail` and
`lock_fail` are 0 in this cut. `locked` is 1 in LOCKED and CHECK. `rx_data[0]` is the
oldest symbol. `rx_count` is 0, 8 or 9, as the architecture gives it; the brief's "7"
is the count before the elastic buffer.

## Sequencer (first cut, kea_seq.sv)

- **PRESET (mode 1)**: RESET → CHECK as the run starts, with tracking gains from word
  0. The NCO, the loop filter and trim take PHASE_PRE, INTEG_PRE, PARITY_PRE and
  TRIM_OVR, and cal stays low.
- **TRAIN (mode 2)**: RESET → ACQUIRE on acquisition gains until NCO word TRAIN_WORDS,
  then TRACK on tracking gains, where it stays.
- **NORMAL (mode 0)**: like TRAIN; then TRACK → LOCKED → CHECK. This needs one 32-word
  window with |I(end) − I(start)| ≤ LOCK_THR (I is in frequency units, so the test
  does not change at the gear shift) and ≥ MIN_TRANS symbol transitions in the same
  window. This is built but was **not exercised by any case**.
- Not built (next issue): CAL (binary trim search, fifth block at an end code,
  cal_fail), time-outs on every state, loss of lock → ACQUIRE once → lock_fail.
- **Rule (a), silent line**: the transition minimum applies to leaving ACQUIRE, to
  declaring lock and to keeping it. This cut builds it only for declaring lock
  (MIN_TRANS). Leaving ACQUIRE and keeping lock come with the full sequencer.

## Checker (kea_prbs_chk.sv, kea_prbs.sv)

- PRBS7 (x⁷ + x⁶ + 1): state s[6:0] = 1111111. For each bit, b = s[6] ^ s[5], b is
  output, and s = {s[5:0], b}. The first PRBS bit is the b computed from the seed.
  PRBS31 (x³¹ + x²⁸ + 1, seed all ones, b = s[30] ^ s[27]) is built but not tested.
- With chk_en set, the framer hunts 8'hF0, sent MSB first (1,1,1,1,0,0,0,0), from the
  first word of the run. The bit after the SOF is compared with the first PRBS bit.
  Bits and errors are counted until CHECK_LEN bits (0 = no limit). The checker reads
  the recovered symbols ahead of the elastic buffer, 7–9 a word.
- **Rule (b), not built**: after normal training the checker will not rely on an SOF
  the far end cannot time. Once locked it seeds itself from 7 (PRBS7) or 31 (PRBS31)
  received bits, rejects an all-zero seed, and reseeds if errors persist. The SOF
  stays for the preset start.

## Elastic buffer (kea_ebuf.sv)

It holds up to 32 symbols. With c the occupancy after the append, it emits 9 when
c > 24, 8 when c ≥ 8, and none below 8. It starts emitting once c first reaches 16.
A word with none out is the normal rate matching. Sticky overflow: c > 32. Sticky
underflow: a primed buffer emits none in two words running. Neither flag was set in
the ±300 ppm training runs (3000 words). No case drives the buffer to its limits.

## Preset export (harness, train mode; design-review R5)

Slot c, counted from slot 0 of word 0, sits at S(c) = a + b·c samples. Word w
starts with slot C(w) = Σ nslots of the words before w, at 16w + s0(w). a and b come
from a least-squares fit of (C(w), 16w + s0(w)) over the tracking words
[TRAIN_WORDS + 64, N]; N is the export word, by default the last whole word. Then:

- c* = ceil(−a/b)
- phase preset = round((a + c*·b)·2²⁸)
- parity preset = par(N) xor ((C(N) − c*) mod 2)
- integral preset = round((b − 1)·2²⁸), with the integral's own sign (+ when the ADC is faster)

This is Φ₀ = Φ(N) − F·N modulo one slot, with the wraps counted. F comes from the fit
rather than from I(N). On the tracking words I(N) wandered by ±60 ppm (the lock point
moves with μ, see below), which made a single-word extrapolation 0.2 UI wrong at word
0. The harness also prints `single_word_vs_fit_ui`, the extrapolation from s0(N), I(N)
alone minus the fit, and `phase_rms_ui`, the fit residual.

## Checks run on this cut

- `make -C benches/rx lint` (`verilator --lint-only -Wall --top-module kea_rx
  rtl/*.sv`): no warnings. The lint_off comments are in kea_nco.sv (bits of the slot
  positions that are not needed), kea_farrow.sv (bit 0 of the levels, always 1),
  kea_rx.sv (the reserved CTRL[6:5]) and kea_seq.sv (state and mode names kept for the
  full sequencer).
- Yosys 0.69 with ABC on the kit's typical library
  (`TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top kea_rx; synth -top kea_rx
  -flatten; dfflibmap -liberty LIB; abc -liberty LIB; opt_clean; tee -o FILE stat
  -liberty LIB"`, LIB = sg13g2_stdcell_typ_1p20V_25C.lib) maps kea_rx to 16,270
  cells, of which 1,302 are flip-flops (19,512 and 1,341 with the 1/8-level detector).
  The same script with each module as the top gives the split below (no timing; the
  official count with OpenSTA is `make synth`).

| module | cells |
|---|---|
| kea_farrow | 6,434 |
| kea_ted | 2,809 |
| kea_loopf | 2,065 |
| kea_prbs_chk | 1,255 |
| kea_regs | 1,089 |
| kea_nco | 695 |
| kea_seq | 686 |
| kea_capture | 575 |
| kea_ebuf | 435 |
| kea_therm2bin | 385 |
| kea_prbs | 76 |

- The harness cases and the loop sweeps are in tests/cases/README.md.

## Known limits

- The μ-dependent bias is not within 0.01 UI on either link: at 0 ppm the static phase
  error moves 0.065 UI with μ on the case link (tests/cases/run_sweeps.py, bias). Its floor is aliasing, see the
  interpolator. At ±100 ppm the tracking loop is narrower than the rate at which μ
  sweeps (one sample in 625 words at 100 ppm), so the recovered phase does not follow
  the bias. At a smaller frequency offset it does.
- On the case link the lock point is 0.044 UI early, so with the bias the phase leaves
  the 0.1 UI band at one μ, and at ±100 ppm lock by that rule is not reached from 17 of
  64 starting phases in 6,000 UI.
- On the lane-like link the bias is larger (0.14 UI), lock within 0.1 UI of the
  long-run crossing is not reached from every starting phase, and the jitter is
  0.078 UI rms with DET_NORM = 64 and 0.040 UI rms with 20. There were no symbol errors.
- DET_NORM must be set per link and corner.
- The sequencer's lock rule (LOCK_THR, the integral's change over 32 words) does not fit
  this loop at its reset value of 64. Over the 64 lock runs of run_sweeps.py on the case
  link, the first 32-word window in TRACK (from word 128) with a change of at most 4,096
  ended at word 320 or earlier (2,560 UI), and at most 1,024 at word 544 (4,352 UI).
  On the lane-like link the same windows ended by words 544 and 672. In the trace of the
  case link's jitter run (run_sweeps.py, +100 ppm) the largest change over a 32-word
  window, counted from the start of the run, was 12,640 in words 0–128 (2⁻²⁸ sample a
  slot), 12,280 in 129–256, 5,520 in 257–384, 718 in 385–512, 633 in 513–640, 227 in
  641–768 and 277 from there on, as the gains narrow. The integral moves at 100 ppm
  because the μ-dependent bias shifts the lock point as μ sweeps.
- CAL, time-outs, loss of lock and PRBS31 self-seeding are described under the sequencer.
