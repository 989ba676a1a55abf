# kea_rx — receiver logic

Synthesisable SystemVerilog, one module a file.  ADC thermometer codes in, recovered
symbols out. The timing recovery is all-digital: a quadratic Farrow interpolator with its
precompensation folded into the taps, a Gardner detector normalised to its own slope, a PI loop filter
and an NCO with a modulo-2 strobe, after the study of all-digital symbol timing
recovery for twisted-pair receivers (sections III and VII). Only capture and deserialisation run at clk_adc (1 GHz).
All DSP runs in the clk_word domain (125 MHz), on 16 samples a word in parallel.

## Modules

| file | function |
|---|---|
| kea_rx.sv | top: ports of the architecture, wiring, trim/cal outputs |
| kea_capture.sv | reset synchronisers, one-hot ring divider, clk_word from its own register, A on the falling edge, B on the rising edge, 1:8 shift registers, clock-gated word registers |
| kea_clkgate.sv | latch-based clock gate (the kit's sg13g2_lgcp_1 after synthesis) |
| kea_therm2bin.sv | thermometer to level: ones counted, level = 2·ones − 7 (a bubble moves the level by at most one step) |
| kea_nco.sv | interpolant grid: 15–17 slots a word, the word's basepoint offset and μ, symbol/mid parity |
| kea_farrow.sv | precompensated piecewise-parabolic interpolator (6 taps quadratic in μ) on the 3-bit codes, one μ a word, 17 slots, y in ½ level, two pipeline stages |
| kea_ted.sv | Gardner TED v = (y[k] − y[k−2])·y[k−1] on y in ½ level, nine terms registered, 5 times their sum a word later; decisions (1 when y > 0); transition count |
| kea_norm.sv | detector gain normalisation: the detector's slope measured on the signal over two windows, then frozen |
| kea_loopf.sv | PI loop filter, 24-bit integral, the normalised detector output, gains as shifts reached in steps |
| kea_seq.sv | sequencer: states, time-outs, settling window, signal transitions, loss of lock |
| kea_cal.sv | offset calibration of the 14 comparators (binary trim search, end-code block) |
| kea_ebuf.sv | 32-symbol elastic buffer, 0/8/9 symbols out a word |
| kea_prbs.sv | PRBS7/PRBS31 generator, 9 bits a word in parallel |
| kea_prbs_chk.sv | PRBS checker, framed by the start-of-frame word or seeded from the data; error, bit and reseed counters |
| kea_regs.sv | register block (map below) and the NCO snapshot |

## Clocks, reset, word 0

- `rst_n` asserts asynchronously. Its release is synchronised to clk_adc (2 flops) and
  then to clk_word (2 flops). The divider is a one-hot ring of 8 flops, `phase[c]` high
  in cycle c of a word. The clk_adc synchroniser's output holds it at cycle 0. clk_word
  is a register of its own, set from `phase[6:3]`, so it is high in cycles 4 to 7 and
  rises on the clk_adc edge that starts cycle 4.
- Sample pair c (0..7) of a word: A is captured on the falling edge of cycle c, and B
  on the rising edge that ends cycle c. x[2c] = A_c, x[2c+1] = B_c. Each interleave
  goes through a 56-bit shift register. The library has no falling-edge flip-flop, so
  A's registers are rising-edge flops on the inverted clock.
- The word registers load through clock gates (kea_clkgate). A's gate takes `phase[7]`
  at the start of cycle 0, and its inverted pulse loads the A word register on the
  falling edge of cycle 0. B's gate takes `phase[0]` and loads the B word register on
  the rising edge that ends cycle 0. clk_word takes both words 3.5 ns (A) and 3 ns (B)
  later, and they stay stable for at least 4.5 ns after that edge.
- Every path inside the clk_adc domain is a full cycle, from flop to flop through at
  most one gate. Only the comparators' outputs have half a cycle, as each interleave
  decides on one clk_adc edge and is captured on the other.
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
| interpolant y | 6-bit signed, unit ½ level (12.5 mV), \|y\| ≤ 30 (21 with k = 0) |
| taps \|B0\|, \|A1\|, \|B1\|, A2 | 8, 7, 5 and 3 bits unsigned in 1/256 code, one set a word |
| v_sum | 19-bit signed, 5 times the sum over the word's symbols of (y[k] − y[k−2])·y[k−1], y in ½ level, \|v_sum\| ≤ 81,000 |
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
build up.

The interpolator is the four-point piecewise parabola (α = ½) behind the symmetric
precompensation filter [−c, 1 + 2c, −c] of the study of all-digital symbol timing
recovery (section III). The two are folded into one filter of six taps, each quadratic
in μ, so the slots still work on whole 3-bit codes. The levels are held as codes
u = (x + 7)/2, because bit 0 of an odd level carries nothing. With t = μ − ½ and
a = μ(1 − μ)/2, and the codes taken in pairs about the interpolated interval,

- e0 = u[m] + u[m+1], d0 = u[m+1] − u[m], d1 = u[m+2] − u[m−1]
- g1 = u[m−1] + u[m+2] − e0, g2 = u[m−2] + u[m+3] − e0

the interpolant in codes is

y_u = e0/2 + B0·d0 + A1·g1 + B1·d1 + A2·g2,

B0 = (1 + 3c)t, A1 = −(1 + 3c)a − c/2, B1 = −c·t, A2 = c·a.

The filter's outer pair has no odd part, so five terms remain. With c = 0 this is the
parabola y = x[m] + μ(c1 + μc2), which passes through x[m] and x[m+1]. With c > 0 y is
still continuous as μ wraps between words, because the taps at μ = 1 are those at μ = 0
moved by one sample. The strength is c = k/16, with k in PRECOMP (0x2B, reset 2).
CTRL[5] selects the plain parabola (k = 0) whatever PRECOMP holds.

The four taps' magnitudes are computed once a word in 1/256 code and rounded, and so
are their multiples (\|B0\|·n and \|B1\|·n for n = 0…7, \|A1\|·n and A2·n for
n = 0…14). Stage A registers every slot's e0 and the magnitudes and signs of d0, d1, g1
and g2. Stage B selects each slot's four products by those magnitudes, applies the
signs and rounds y to ½ level, the precision the detector takes (below). The taps come
from a table of μ and k built at elaboration, because computing them in stage B left no
time for the slots' sums. Stage B also registers the parabola's slope summed over the
word's mid slots, S1 + t·S2 with S1 the sum of \|d0\| and S2 the sum of g1 signed by
d0 (the slope at a mid slot is d0 + t·g1 a sample), for the gain normalisation.

The largest \|y\| is 7·Σ\|W\| over the six taps W, less 7, in levels. At μ = ½ it is
10.5 + 24.5c levels, so 30 half-levels at k = 3, the largest setting, and 6 bits hold
it. The rtl bench's farrow_taps case compares every slot of kea_farrow with the six
taps in real arithmetic, for every μ, k and basepoint offset, on end codes 1010… at two
samples a UI and on random codes. On the compensated run of `make rtl` below no slot
was more than 0.611 half-level off, and y spanned −30 to +30 with no wrap. Over every pattern
of six codes and every μ, `python3 tests/cases/farrow_error.py` printed a largest error
against the exact taps of 0.301, 0.321, 0.343 and 0.329 level for k = 0 to 3 (0.144 to
0.146 level rms).

**Sizing the strength.** The model's mu_sweep case at 0 ppm prints the spread of the
lock point over 16 starting phases with the setting in force and with CTRL[5] set.
The precompensation did not move it beyond the case's own scatter (kea_rx, doc/failures.md),
because the μ-dependent error at 2 samples a UI is aliasing of the link's spectrum,
which no filter on the samples undoes. A 16-tap windowed-sinc interpolator on
unquantised samples still moved the lock point by 0.048 UI with μ on the case link,
against 0.011 UI at 4 samples a UI (`python3 tests/cases/detector_curves.py`). The
reset value k = 2 gave the smallest sum of the three corners' spreads on the model among
the compensated settings k = 1 to 3, and the plain parabola (k = 0) did as well (the
figures are in that note, and the run on the reset values is in model/README.md).

**Detector.** v[k] = (y[k] − y[k−2])·y[k−1] on the interpolants (y in ½ level),
summed over the word's symbols, with one term a symbol (9 a word). The products are
taken on the magnitudes (6 × 5 bits) and the sign applied after. The nine terms are
registered with the decisions, and the sum follows a word later, because the products
and the sum together do not fit a clk_word cycle at the slow library. A negative term
enters the sum as its ones' complement, and the count of negative terms is added once.
|y| ≤ 30 at the largest precompensation (the overshoot on −7, −7, +7, +7, −7, −7 at
μ = ½), so a term is within ±1,800 and the word's sum within ±16,200, and the partial
sums are sized for it. v_sum is that sum times 5. The slope of the mean v a symbol at
the lock point is 2,340 per UI before the scale on the case link, 16,031 on the
lane-like link and 17,442 on the edge link (`python3 tests/cases/detector_curves.py`,
plain parabola). A symbol decision is the sign of its ½-level interpolant. With the
terms, kea_ted registers the sum of \|y[k] − y[k−2]\| over the word's symbols (the
swing) for the gain normalisation.

Every mid slot counts, and no slot is flagged as blind. On the codes +7, +7, −7, −7 the
mid interpolant is 7 − 14μ levels, so it pulls the slot to half-way between the two
samples. Where both samples next to a crossing are end codes, they do not tell where
between them it lies, so no detector on them can do better. On the edge link of
tests/cases (300 mV, τ = 0.1 UI) no run went without detector output.

The products weight a transition by its swing, and after a short run the one-pole case
link crosses early, so the lock point sits 0.04 UI early on the case link and moves
about 0.06 UI with μ. At ±100 ppm the phase then leaves the 0.1 UI band as μ sweeps,
and lock by that rule is not reached in 6,000 UI from 17 of 64 starting phases (train
mode, tests/cases/README.md).

**Loop filter.** It updates once a word:

- I' = sat(I − ((v_sum · norm) >>> ki))
- e = sat(I' − ((16 · v_sum · norm) >>> kp))

v_sum > 0 means the interpolants are late. The latency from the NCO word to the e it
gets back is 6 words: window, y, terms, v_sum, the shifted products, filter. The
filter's first stage registers (v_sum · norm) >>> ki and (16 · v_sum · norm) >>> kp.
The second forms I − vi and I − vi − vp side by side (the three-input sum as one
carry-save step), and e takes the limit less vp where I − vi saturates, which is the same
sat(I' − vp). The norm comes from a register of kea_norm, so it adds nothing to the
first stage's path. The integral is held for the first 32
words of a run, so the phase pull-in leaves no frequency error in it. Wider gains take
effect at once. Narrower ones are reached one step every 128 words, kp by one and ki by
two, which keeps the damping while the integral settles at each step. The steps fall
on multiples of 128 words from the start of the run, so a TRAIN_WORDS below 128 gives
the same run as 128. The gains that tests/cases runs, and the reset values, are
ACQUIRE kp = 1, ki = 2 for 128 words (TRAIN_WORDS), then TRACK kp = 6, ki = 12, reached at word 768 in training (640 words after the start in a
normal start, where TRACK begins before word 128). The loop filter reports `geared`
to the sequencer once the gains in force are the ones asked for.

**Gain normalisation.** The Gardner product is quadratic in the signal's amplitude and
follows the slope of its crossings, so its gain at lock spread 7.5 times between the
case and edge links of tests/cases, and a fixed scale that suits one link leaves the
loop too slow or ringing on another. kea_norm estimates the detector's slope on the
signal and sets the scale norm (64 = 1) that multiplies v_sum in the loop filter:

norm = NORM_TARGET · (8W)² / (A·B), held within 1…255,

with A the sum of the swing \|y[k] − y[k−2]\| over the symbols of W words and B the sum
of the interpolant's slope at the mid slots (above). A·B/(8W)² is the product of the two
means a symbol, which at lock is about the detector's slope times the share of symbols
that are transitions (PRBS, so a constant). It holds only once the mid slots sit on the
crossings: measured from a phase far off, the mid slots sit in the eye where the slope
is small, and the estimate can read many times low.

- The kept norm is measured over W = 32 words, starting 32 words after the sequencer
  asks for the tracking gains (TRACK, or word 0 of a preset start). It is kept until the
  loop is loaded again (an ACQUIRE restart, or a new run).
- Acquisition takes its norm from the ADC levels, which do not depend on the phase: A'
  the sum of \|x[n] − x[n−2]\| and B' the sum of \|x[n] − x[n−1]\| over 8 words,
  starting 8 words after the loop is loaded, and norm = NORM_TARGET · 2¹² / (A'·B').
  On the harness's case link it came to 22 to 24 against a kept norm of 50 to 71, and
  on the model's scaled tt file to 63 at 1.5 times this scale, against a kept norm of 38.
  The acquisition gains leave little room either way. At 2¹³, or 1.5 times 2¹², the
  model's mu_hold case on the scaled tt file wound the integral to about −6,600 ppm and
  locked there. At 2¹², a sweep of the harness's train mode over the code files of
  run_cases.py and run_sweeps.py at ±100 and ±300 ppm (238 runs on the case, lane-like
  and edge links; the sweep script was not kept) had no run whose integral ended more
  than 150 ppm off or that made a wrong symbol after word 1000.
- A window whose A is below 2 levels a sample (4 half-levels a symbol) on average, as on
  a silent line, is dropped and measured again, and the norm stays as it was.
- Until the first window ends the norm is DET_NORM (0x28, reset 16). NORM_TARGET = 0
  keeps DET_NORM throughout.

The product is formed by shift and add over 11 words, and the quotient by restoring
division over 9 more, so the acquisition norm takes effect about 37 words after the
loop starts, and the kept one about 84 words after TRACK begins. NORM (0x2A) reads the
norm in force and which window set it. NORM_TARGET resets to 800, a loop product of
about 240 × 800 per UI, between the case link's 150,000 at the old fixed DET_NORM 64
and the lane-like link's 256,000 at DET_NORM 16.

## ppm sign

ppm > 0 means the ADC clock is **faster** than the far end. A symbol then spans
2(1 + ppm) samples, and the slot step is 1 + e with e ≈ +ppm. The integral, which is
the frequency, settles at I ≈ +ppm·2²⁸: at +300 ppm the exported integral was +300.6
to +301.1 ppm (`python3 tests/cases/run_cases.py`).
A word of 16 samples then carries 16/(2(1 + ppm)) < 8 symbols on average, so a slot
is skipped now and then: a word with 15 slots, 7 symbols. ppm < 0 gives 17-slot,
9-symbol words.

## Register map (16-bit registers, clk_word domain; reg_rdata is combinational)

Writes take effect at the clk_word edge that samples reg_we. A normal start needs one
write, CTRL = 0x0009 (run and chk_en, the other bits at their reset
values): every other register resets to a value that trains, calibrates and checks.

| addr | name | bits |
|---|---|---|
| 0x00 | CTRL | [0] run, [2:1] mode (0 normal, 1 preset start, 2 training, 3 acts as 0), [3] chk_en (reset 1), [4] prbs31, [5] plain parabola (no precompensation), [6] reserved, [7] trim override (in mode 0 it also skips CAL) |
| 0x01 | GAIN_ACQ | [4:0] kp, [12:8] ki (reset 1, 2) |
| 0x02 | GAIN_TRK | [4:0] kp, [12:8] ki (reset 6, 12) |
| 0x03 | TRAIN_WORDS | mode 2 only: ACQUIRE length in NCO words, reset 128 |
| 0x04/05 | CHECK_LEN lo/hi | bits to compare once framed, 0 = no limit |
| 0x06/07 | PHASE_PRE lo/hi | s0 preset, 29 bits |
| 0x08/09 | INTEG_PRE lo/hi | integral preset, 24 bits signed |
| 0x0A | PARITY_PRE | [0] strobe parity preset |
| 0x0B–0x0E | TRIM_OVR | 56 bits, comparator i at [4i+3:4i] (0x0E uses [7:0]); reset all 8 |
| 0x0F | SNAP_WORD | NCO word at which s0, I, par are captured |
| 0x10 | STATUS (ro) | [2:0] state, [3] framed (start word found, or in sync on a seed), [4] locked, [5] cal_fail, [6] lock_fail, [7] eb overflow, [8] eb underflow, [9] check done, [10] snapshot taken |
| 0x11/12 | ERRORS (ro) | PRBS errors, 32 bits |
| 0x13/14 | BITS (ro) | PRBS bits compared, 32 bits |
| 0x15/16 | SNAP_PHASE (ro) | s0 at SNAP_WORD |
| 0x17/18 | SNAP_INTEG (ro) | I at SNAP_WORD |
| 0x19 | SNAP_PARITY (ro) | [0] |
| 0x1A | WORD (ro) | NCO word count, low 16 bits |
| 0x1B | LOCK_THR | TRACK → LOCKED: settling threshold, 2⁻²⁸ sample a slot (reset 12288, 46 ppm) |
| 0x1C | MIN_TRANS | fewest signal transitions in a 32-word window (reset 16) |
| 0x1D | CAL_N | [11:0] decisions a comparator a CAL step (reset 256) |
| 0x1E | CAL_TIMEOUT | words in CAL (reset 256) |
| 0x1F | ACQ_MIN | fewest words in ACQUIRE (reset 32) |
| 0x20 | ACQ_TIMEOUT | words in ACQUIRE (reset 512) |
| 0x21 | ACQ_THR | ACQUIRE → TRACK: settling threshold, 2⁻²⁸ sample a slot (reset 16384, 61 ppm) |
| 0x22 | TRK_TIMEOUT | words in TRACK (reset 256) |
| 0x23 | LOSS_THR | loss of lock: settling threshold while locked, once the tracking gains are reached (reset 16384, 61 ppm) |
| 0x24 | SYNC_TIMEOUT | words in CHECK for the checker to get in sync (reset 256) |
| 0x25 | CAL_STATUS (ro) | [0] done, [1] cal_fail, [2] timed out, [3] end-code block run, [7:4] first failing comparator (15: none) |
| 0x26 | CAL_FAIL (ro) | [13:0] comparators out of trim range |
| 0x27 | SEQ_STATUS (ro) | [2:0] state, [3] lock lost once, [4] framed, [5] sync_fail, [15:8] ACQUIRE restarts (saturating) |
| 0x28 | DET_NORM | [7:0] detector gain normalisation until the first window ends, 64 = 1 (reset 16) |
| 0x29 | NORM_TARGET | loop product the normalisation aims at, 0 = DET_NORM throughout (reset 800) |
| 0x2A | NORM (ro) | [7:0] norm in force, [8] set by the first window, [9] set by the second (kept) |
| 0x2B | PRECOMP | [1:0] precompensation strength k, c = k/16 (reset 2) |
| 0x2C–0x2F | | kept for the loop settings |
| 0x30–0x33 | CAL_CODE (ro) | the 56 trim bits that CAL found, laid out as TRIM_OVR (0x33 uses [7:0]) |
| 0x34 | RESEEDS (ro) | seeds the checker dropped |
| 0x35 | LOCK_WORDS (ro) | NCO words from the first entry to ACQUIRE to LOCKED (saturating) |

Comparator numbering, in trim, CAL_CODE and CAL_FAIL alike: 0–6 are A's comparators 0–6,
7–13 are B's comparators 0–6.

Outputs: `trim` is TRIM_OVR in preset mode or with the override bit set, the CAL codes
in mode 0, and the mid code 8 in mode 2. `cal` is high exactly while the state is CAL.
`cal_fail` is high when a comparator failed CAL or CAL timed out, from the end of CAL
until the next CAL. `lock_fail` is high in state FAIL. `locked` is high in LOCKED and
CHECK. `rx_data[0]` is the oldest symbol. `rx_count` is 0, 8 or 9, as the architecture
gives it; 7 is a count before the elastic buffer.

## Sequencer (kea_seq.sv)

The sequencer counts words at the NCO, one a clk_word cycle once the pipeline runs. In
normal mode (0) a run goes RESET → CAL → ACQUIRE → TRACK → LOCKED → CHECK. Clearing run
returns it to RESET from any state.

| state | code | loop gains | in this state |
|---|---|---|---|
| RESET | 0 | (loop held) | run low |
| CAL | 1 | (loop held) | `cal` high, trim search (below) |
| ACQUIRE | 2 | acquisition | settling window with ACQ_THR |
| TRACK | 3 | tracking | settling window with LOCK_THR |
| LOCKED | 4 | tracking | `locked`, loss watch with LOSS_THR |
| CHECK | 5 | tracking | `locked`, loss watch, PRBS checker running |
| FAIL | 6 | acquisition | `lock_fail`, until run is cleared |

| from | to | rule |
|---|---|---|
| RESET | CAL | run, mode 0, trim override clear |
| RESET | ACQUIRE | run, mode 0 with the trim override set |
| CAL | ACQUIRE | CAL done, or CAL_TIMEOUT words (sets cal_fail and CAL_STATUS[2]) |
| ACQUIRE | TRACK | at least ACQ_MIN words in ACQUIRE, and a good window with ACQ_THR |
| ACQUIRE | ACQUIRE | ACQ_TIMEOUT words, lock not yet lost: restart |
| ACQUIRE | FAIL | ACQ_TIMEOUT words after a loss of lock |
| TRACK | LOCKED | a good window with LOCK_THR |
| TRACK | ACQUIRE | TRK_TIMEOUT words, lock not yet lost: restart |
| TRACK | FAIL | TRK_TIMEOUT words after a loss of lock |
| LOCKED | CHECK | chk_en (the next word) |
| LOCKED, CHECK | ACQUIRE | a window that is not good with LOSS_THR, the first time |
| LOCKED, CHECK | FAIL | the same, the second time |

RESET waits only for run, and LOCKED only for chk_en. LOCKED and CHECK have no
time-out, because the loss watch guards them. A restart clears the ACQUIRE timer and
the window, and one word later loads the NCO and the loop filter with their presets
again. The restarts are counted in SEQ_STATUS. After a loss of lock the loop keeps its
state. The NCO and the loop filter also hold their presets through RESET and CAL, where
the input is zero. If the checker is not in sync SYNC_TIMEOUT words into CHECK,
sync_fail (SEQ_STATUS[5]) is set and the state does not change. A later loss of sync
shows in RESEEDS only.

**Settling window.** A window is 32 words in four quarters of 8. It restarts as ACQUIRE
or TRACK is entered or restarted, and runs on through LOCKED and CHECK. Each quarter
keeps the sum of the frequency integral I over its words and the count of signal
transitions. As a quarter ends and four are held, the window is judged at the next
word, from the registered quarter sums (the transitions of a word enter the window a
word late). It is good with threshold T when both hold:

- the mean of I over each of the three earlier quarters lies within T of the mean over
  the latest one (|S_k − S_latest| ≤ 8T, with S the quarter sums)
- the four quarters hold at least MIN_TRANS transitions.

I is in 2⁻²⁸ sample a slot whatever the gains, so a threshold keeps its meaning as the
gains narrow (268 is 1 ppm). Windows are judged every 8 words, so at the reset values
ACQUIRE ends at word 41 at the earliest and the earliest lock comes 74 words (592 UI)
after ACQUIRE starts. ACQ_MIN is compared with the words in ACQUIRE as the quarter ends.
The acquisition norm (gain normalisation, above) was set 38 to 57 words into ACQUIRE
in the model's traces, so ACQUIRE can end before it.

**Lock rule at the reset values.** The integral is held for the first 32 words of a run
(loop filter), so ACQUIRE nearly always ends at the first window judged after ACQ_MIN =
32 words, and the lock decision rests on TRACK's window. It takes the mean of I over
each quarter, and lock is declared once the four quarters agree within LOCK_THR = 12288
(46 ppm). A rule on the integral's change at a few ppm declares late, because with the
acquisition gains (kp 1, ki 2) the integral still swings by up to 200 ppm around the
link's offset for some 250 words after the phase has settled, and at ±100 ppm the lock
point moves with μ. A window of 46 ppm passes while the phase is settled. On the case link
every normal start locked within 1,424 UI, but the phase left the 0.1 UI band after
`locked` in 54 of 64 runs, by up to 0.155 UI (tests/cases/README.md, normal start). The gear steps narrow the gains only at multiples of 128 words from the start,
so the loop runs the same whether TRACK starts at word 40 or 127.

**Loss watch.** While locked, the same window is judged with LOSS_THR, but the integral
is left out until the loop filter has reached the tracking gains (`geared`, 640 words
after the start at the reset gains). Before that only the transitions count, because
the acquisition gains swing the integral by more than any useful threshold, and a loss
declared on that swing took a good lock back to ACQUIRE on the logic bench's link. A
silent line is caught by the transitions at any time.

**Signal transitions.** The sequencer counts them on the ADC levels, 16 a word in time
order. A transition is a level of +3 or more (above the +50 mV threshold) after the last
such level was −3 or less, or the reverse. The symbol decisions are not used, because
on a silent line noise toggles the zero comparator, while the ±50 mV thresholds sit
about 20σ of the analog noise away. A silent line therefore never leaves ACQUIRE and
never locks. ACQUIRE restarts every ACQ_TIMEOUT words until the far end starts, and
then locks as on a live line. MIN_TRANS resets to 16 because a PRBS31 generator started
from all ones gives as few as 30 transitions in 256 bits over its first few thousand
bits (at least 64 later, PRBS7 128).

**Preset start (mode 1).** RESET → CHECK as the run starts, with tracking gains from word
0. The NCO, the loop filter and trim take PHASE_PRE, INTEG_PRE, PARITY_PRE and TRIM_OVR,
cal stays low, and nothing leaves CHECK (no loss watch, no time-out). The checker hunts
the start-of-frame word.

**Training (mode 2).** RESET → ACQUIRE on acquisition gains until NCO word TRAIN_WORDS,
then TRACK on tracking gains, where it stays. No CAL (trim is the mid code or the
override), no time-out, no lock. The harness (benches/rx/tb_rx.sv) exports presets in
this mode.

## Calibration (kea_cal.sv)

With `cal` high every comparator sees zero, so it says 1 exactly when its threshold is
below zero. A higher trim code raises the threshold, so a 1 asks for a higher code. CAL
trims all 14 comparators at once. Comparator i of A is read from adc_a[i] and of B from
adc_b[i], 8 decisions each a word through the capture.

- All codes start at 8. Step s = 0…3 decides bit b = 3 − s: the code holds the bits
  decided so far with bit b set. A step skips 4 words, then counts ceil(CAL_N / 8)
  words of decisions. The majority is 1 when the ones exceed half the decisions (a tie
  counts as 0). A 1 keeps bit b, and a 0 clears it.
- After step 3, if any code is 0 or 15, a fifth block of the same length runs at the
  codes found. A comparator at code 0 that still votes 0, or at code 15 that still votes
  1, is out of trim range: its bit in CAL_FAIL is set and cal_fail goes high. The
  others keep their codes and pass.
- The search ends at the code c with threshold(c) < 0 ≤ threshold(c + 1), so the
  residual lies between one step (about 5 mV) below zero and zero, noise aside.

The 4 skipped words cover the pipeline from a trim change to the decisions. The words
that CAL takes at the first two clk_word edges after the edge that changes the trim hold
samples from before the change, or from both sides of it (A's word register loads
between two clk_word edges). The third word is the first clean one, so the other 2 words
are margin for the comparators, the T/H and `cal` itself at the start.

At CAL_N = 256 the four steps take 144 words and the fifth block 36 more (1,440 UI in
all). CAL_TIMEOUT must be at least 5 × (4 + ceil(CAL_N / 8)) + 2 words. Its reset value
256 covers five blocks up to CAL_N = 376. A CAL that times out leaves each code where
the search stood, and CAL_CODE shows them. At code 15 the fifth block repeats the last
step's trial, because the search reaches 15 only through a 1 at 15. We keep it so that
both end codes follow one rule.

## Checker (kea_prbs_chk.sv, kea_prbs.sv)

- PRBS7 (x⁷ + x⁶ + 1): state s[6:0]. For each bit, b = s[6] ^ s[5], b is output, and
  s = {s[5:0], b}. PRBS31 (x³¹ + x²⁸ + 1): b = s[30] ^ s[27], s = {s[29:0], b}. The
  state holds the last bits, newest at bit 0. The checker reads the recovered symbols
  ahead of the elastic buffer, 7–9 a word, and counts bits and errors until CHECK_LEN
  bits (0 = no limit). It counts only with chk_en set. It registers the symbols and its
  enable, so it runs a word behind the detector, and its counters (ERRORS, BITS,
  RESEEDS, and so check done) take a word's counts a word later still. A CHECK_LEN or
  mode written while it counts takes effect a word late.
- **Start word (modes 1 and 2).** The framer hunts 8'hF0, sent MSB first
  (1,1,1,1,0,0,0,0), from the first word of the run. The generator starts from all ones,
  and the bit after the start word is compared with its first bit. The lane bench relies
  on this: 127 PRBS7 bits after the start word.
- **Seed from the data (mode 0).** The checker runs in CHECK and nowhere else. It shifts
  the received bits into the state and takes it as a seed at the end of the first word
  where it holds at least 7 (PRBS7) or 31 (PRBS31) bits that are not all zero. An
  all-zero seed is rejected and collection goes on. The generator then predicts from
  the seed, and the next 32 bits must all match (a failed check drops the seed) before
  the checker is in sync. Only in sync are bits and errors counted. Errors persist when
  a block of 64 or more compared bits (it ends at the first word end at or past 64)
  holds 8 errors or more. The checker then drops the seed and collects a new one. RESEEDS
  counts the seeds dropped. The counters keep their values through a loss of lock, and
  the checker seeds again when CHECK resumes.

## Elastic buffer (kea_ebuf.sv)

It holds up to 32 symbols. With c the occupancy after the append, it emits 9 when
c > 24, 8 when c ≥ 8, and none below 8. It starts emitting once c first reaches 16.
A word with none out is the normal rate matching. Sticky overflow: c > 32. Sticky
underflow: a primed buffer emits none in two words running. In `make rtl`'s cases
neither flag was set at ±300 or ±1,000 ppm over 2,000 words, and clearing run under a
primed buffer set underflow (benches/rtl/README.md). No case drives it to overflow.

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
rather than from I(N), because I(N) wanders on the tracking words as the lock point
moves with μ, and a single-word extrapolation back to word 0 carries that error. The harness also prints `single_word_vs_fit_ui`, the extrapolation from s0(N), I(N)
alone minus the fit, and `phase_rms_ui`, the fit residual.

## Synthesis and timing

`make synth` (flow/synth.py, also the `synth` bench) maps kea_rx with Yosys and ABC
onto the kit's typical library and builds buffer trees for the library's fanout, slew
and capacitance limits with OpenROAD's pre-placement `repair_design`. It then times the
netlist with OpenSTA at the slow and fast libraries. Products go to build/synth/.

- kea_clkgate is kept as a black box through elaboration and becomes sg13g2_lgcp_1
  (flow/clkgate_map.v). Registers written on a falling edge become rising-edge flops
  with an inverter on their clock.
- flow/kea_rx.sdc holds the constraints. clk_adc is 1 GHz. clk_word is generated at
  its register (clk_adc / 8, rising at the start of cycle 4), and the two gated clocks
  are generated clocks that pulse once a word. adc_a has an input delay after
  clk_adc's rise and adc_b after its fall: the comparator's clock-to-q (111 ps minimum
  at ff, 531 ps maximum at ss, cmp bench on the drawn cell) less the capture delay by
  which its strobe leads clk_adc (279 ps at ff, 516 ps at ss, clkbuf bench), so
  −168 ps minimum and 15 ps maximum. The register port is driven on clk_word's falling
  edge. Clocks are ideal with a 0.15 ns transition, and delays are derated by 5 %
  (late × 1.05, early × 0.95).
- Paths fall in three classes: adc (comparator outputs into the first flops), capture
  (launched in the clk_adc domain, the crossing into clk_word included) and word (the
  clk_word domain and the register port). `setup_slack_ns` and `hold_slack_ns` are the
  worst of capture and word at both libraries. The adc class is printed apart because
  its setup is the comparator's decision time (design review F1).
- `make synth` (Yosys 0.69, OpenROAD's resizer, OpenSTA 3.1.0) printed, slack in ns, on
  this RTL with the precompensation in force (k = 2 is a register value, so the netlist
  holds the taps of every k):

  | class | setup, slow | setup, fast | hold, slow | hold, fast |
  |---|---|---|---|---|
  | capture | +0.202 | +0.666 | +0.307 | +0.139 |
  | word | +0.126 | +3.310 | +0.308 | +0.141 |
  | adc | +0.314 | +0.424 | +0.347 | +0.332 |

  kea_rx maps to 32,914 cells (36,782 with the buffer trees), 445,924 µm², 2,700
  flip-flops and 2 clock gates, over the specification's 20,000 cells. By block:
  interpolator 14,211, detector 3,294, normalisation 2,607, CAL 2,468, sequencer 2,438,
  loop filter 2,403, checker 1,809 (and 34 in its generator), registers 1,607, NCO 683,
  elastic buffer 423, therm2bin 386, capture 358, top 193. The run took 100.9 CPU-s.
  Before the precompensation and the normalisation the CI run on commit deff2c5 printed
  22,076 cells and a word setup slack of −0.293 ns. The interpolator's four products a
  slot account for most of the growth (doc/failures.md).
- The word class's worst path is the normalisation's division step (the product into
  the remainder's 34-bit compare). The worst capture path is clk_word's own register
  (phase[3] into clk_word), and the worst hold path is the clock gate enable phase[7]
  at the fast library. The adc class is the comparator's decision time against the
  capture delay of kea_clkdly (design review F1).
- The synthesis maps adders as ripple chains of about 0.17 ns a bit at the slow library,
  so no path may chain two wide sums. The detector's products and sum, the sequencer's
  window (judged a word after the quarter) and the checker's counters (a word behind) are
  split for that reason.
- Minimum pulse width is not checked before the clock tree, as the clock nets are not
  buffered yet. Note that the clock gate's CLK needs a high pulse of 0.36 ns at a sharp
  edge and 0.49 ns at a 0.15 ns transition in the slow library, against clk_adc's
  0.5 ns, so the tree must keep the edges at the two gates sharp.

## Checks run on this RTL

| command | result |
|---|---|
| `make -C benches/rx lint` (`verilator --lint-only -Wall --top-module kea_rx rtl/*.sv`) | no warnings |
| `iverilog -g2012 -s tb_reset benches/rtl/tb_reset.sv rtl/*.sv` | compiles (kea_ted's registered terms are copied one by one: Icarus 13.0 takes no whole unpacked-array assignment) |
| `make rtl` | failures = 0, cases = 24, 71.8 CPU-s (benches/rtl/README.md) |
| `python3 tests/cases/run_cases.py` | 60 cases, 5 listed misses, all in the flipped-parity column (c) |
| `python3 tests/cases/run_sweeps.py --jobs 1` | loop, edge and normal-start figures in tests/cases/README.md |
| `make synth` | 22,055 cells, word setup −0.312 ns at the slow library (above); 22,076 and −0.293 ns in the CI run on deff2c5 |

The lint_off comments are in kea_nco.sv (bits of the slot positions that are not
needed), kea_farrow.sv (bit 0 of the levels, always 1) and kea_seq.sv (sums of which
only the sign is used). kea_rx.sv folds kea_ted's transition count, which the lock rules
do not use, into one unused wire.

## Known limits

- kea_rx maps to 32,914 cells, over the specification's 20,000. The interpolator with
  its folded precompensation is 14,211 of them, and the normalisation 2,607. The steps
  tried are noted among the design failures of kea_rx.
- The word class meets setup by 0.126 ns at the slow library, in the normalisation's
  division step (`make synth`).
- The μ-dependent bias is not within 0.01 UI on any link: at 0 ppm the static phase
  error moved 0.064 UI with μ on the case link and 0.14 UI on the lane-like link on the
  logic before the precompensation, and the precompensation does not move it (its floor
  is aliasing, see the interpolator). On the model's scaled corner files it moves 0.046
  to 0.087 UI (model/README.md). At ±100 ppm the tracking loop is narrower than the rate
  at which μ sweeps (one sample in 625 words at 100 ppm), so the recovered phase does not
  follow the bias.
- The lock point is 0.04 UI early on the case link and 0.06 UI late on the model's
  scaled ss file, so with the bias the phase leaves the 0.1 UI band at one μ. With the
  normalisation every normal start on the case and lane-like links locked with no checker
  error, and the phase left the band after `locked` in 50 of 64 (case) and 64 of 64
  (lane-like) runs (worst 0.135 and 0.217 UI).
- Recovered jitter at +100 ppm is 0.0139 UI rms on the case link and 0.0458 UI rms on
  the lane-like link with the normalisation's reset target, over the 0.02 UI target
  there, and 0.004 to 0.011 UI rms on the model's scaled corner files.
- On the model's one-pole development link the phase leaves 0.1 UI of the eye centre
  after lock from 17 and 7 of 32 starting phases at +100 and −100 ppm, with no wrong
  symbol and no checker error (model/README.md).
