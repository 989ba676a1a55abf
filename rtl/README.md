# kea_rx — receiver logic (first cut)

Synthesisable SystemVerilog, one module a file.  ADC thermometer codes in, recovered
symbols out. The timing recovery is all-digital: a precompensation FIR, a quadratic
Farrow interpolator, a Gardner detector, a PI loop filter and an NCO with a modulo-2
strobe, after the study of all-digital symbol timing recovery for twisted-pair
receivers (sections III and VII). Only capture and deserialisation run at clk_adc (1 GHz).
All DSP runs in the clk_word domain (125 MHz), on 16 samples a word in parallel.

## Modules

| file | function |
|---|---|
| kea_rx.sv | top: ports of the architecture, wiring, trim/cal outputs |
| kea_capture.sv | reset synchronisers, clk_word divider (clk_word = cnt[2]), A on the falling edge, B on the rising edge, 1:8 shift registers, word registers (A's loaded on a falling edge once a word) |
| kea_therm2bin.sv | thermometer to level: ones counted, level = 2·ones − 7 (a bubble moves the level by at most one step) |
| kea_precomp.sv | 3-tap symmetric FIR p = 8x + k(2x − x₋₁ − x₊₁), k from a register (0 = off, 1 = reset value) |
| kea_nco.sv | interpolant grid: 15–17 slots a word, basepoint and μ of each slot, symbol/mid parity |
| kea_farrow.sv | 3-point quadratic interpolator y = p₀ + μ(c₁ + μc₂), μ 6 bits, 17 slots, three pipeline stages |
| kea_ted.sv | Gardner TED v = (y[k] − y[k−2])·y[k−1] summed over the word's symbols; decisions (1 when y > 0); transition count |
| kea_loopf.sv | PI loop filter, 24-bit integral, gains as shifts |
| kea_seq.sv | sequencer: states, time-outs, settling window, signal transitions, loss of lock |
| kea_cal.sv | offset calibration of the 14 comparators (binary trim search, end-code block) |
| kea_ebuf.sv | 32-symbol elastic buffer, 0/8/9 symbols out a word |
| kea_prbs.sv | PRBS7/PRBS31 generator, 9 bits a word in parallel |
| kea_prbs_chk.sv | PRBS checker, framed by the start-of-frame word or seeded from the data; error, bit and reseed counters |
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
| precompensated p | 9-bit signed, unit 25/8 mV (p = 8x + k(2x − x₋₁ − x₊₁), \|p\| ≤ 140) |
| interpolant y2 | 12-bit signed, y2 = 2y, unit 25/16 mV |
| v_sum | 29-bit signed, the sum of products of y2 values |
| NCO phase s0 | 29-bit unsigned, 1 integer + 28 fractional bits, in ADC samples, in [0, 1+e) |
| step offset e, integral I | 24-bit signed, unit 2⁻²⁸ sample per slot, saturated at ±(2²³−1) (±2⁻⁵) |
| μ | 6 bits, μ = mu6/64 in [0, 1) |

**Interpolator.** Slot j of word w sits at s_j = s0 + j(1 + e), in samples from sample
0 of the word. Its basepoint is m = floor(s_j) and μ = frac(s_j). It uses p[m−1],
p[m], p[m+1]. The slots with m ≤ 15 belong to the word: 15, 16 or 17 of them. Next
s0 = s0 + J(1 + e) − 16. Every other slot is a symbol. `par` = 0 means slot 0 is a
symbol, and par' = par xor J. So a word yields 7, 8 or 9 symbols.

With the basepoint on the sample at or before the slot, the interpolant passes
through the samples, so it is continuous as μ wraps. A centred basepoint
(μ ∈ [−½, ½)) was tried: it is symmetric, but the interpolant jumps at μ = ±½. On
3-bit codes at 2 samples a UI those jumps fixed the loop's lock point and pushed it up
to 0.2 UI off, so it was dropped (see the failure notes in the report).

**Loop filter.** It updates once a word: I' = sat(I − (v_sum >>> ki)), and
e = sat(I' − ((v_sum <<< 8) >>> kp)). v_sum > 0 means the interpolants are late.
Latency from the NCO word to the e it gets back is 6 words: select, t, y, products,
sum, filter. Reset gains: acquisition kp = 3, ki = 1; tracking kp = 6, ki = 7. They
were chosen on the cases in tests/cases/README.md (a 120 mV, τ = 0.5 UI one-pole
link). The detector gain grows with the square of the amplitude at the ADC, so
another link needs the gains set again.

## ppm sign

ppm > 0 means the ADC clock is **faster** than the far end. A symbol then spans
2(1 + ppm) samples, and the slot step is 1 + e with e ≈ +ppm. The integral, which is
the frequency, settles at I ≈ +ppm·2²⁸: +300 ppm gives I ≈ +303 ppm in the cases.
A word of 16 samples then carries 16/(2(1 + ppm)) < 8 symbols on average, so a slot
is skipped now and then: a word with 15 slots, 7 symbols. ppm < 0 gives 17-slot,
9-symbol words. In the ±300 ppm cases there were 15-slot words only at +300 and
17-slot words only at −300.

## Register map (16-bit registers, clk_word domain; reg_rdata is combinational)

Writes take effect at the clk_word edge that samples reg_we. A normal start needs one
write, CTRL = 0x0029 (run, chk_en and precomp k = 1, the other bits at their reset
values): every other register resets to a value that trains, calibrates and checks.

| addr | name | bits |
|---|---|---|
| 0x00 | CTRL | [0] run, [2:1] mode (0 normal, 1 preset start, 2 training, 3 acts as 0), [3] chk_en (reset 1), [4] prbs31, [6:5] precomp k (reset 1), [7] trim override (in mode 0 it also skips CAL) |
| 0x01 | GAIN_ACQ | [4:0] kp, [12:8] ki (reset 3, 1) |
| 0x02 | GAIN_TRK | [4:0] kp, [12:8] ki (reset 6, 7) |
| 0x03 | TRAIN_WORDS | mode 2 only: ACQUIRE length in NCO words, reset 256 |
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
| 0x1B | LOCK_THR | TRACK → LOCKED: settling threshold, 2⁻²⁸ sample a slot (reset 1024) |
| 0x1C | MIN_TRANS | fewest signal transitions in a 32-word window (reset 16) |
| 0x1D | CAL_N | [11:0] decisions a comparator a CAL step (reset 256) |
| 0x1E | CAL_TIMEOUT | words in CAL (reset 256) |
| 0x1F | ACQ_MIN | fewest words in ACQUIRE (reset 64) |
| 0x20 | ACQ_TIMEOUT | words in ACQUIRE (reset 512) |
| 0x21 | ACQ_THR | ACQUIRE → TRACK: settling threshold, 2⁻²⁸ sample a slot (reset 4096) |
| 0x22 | TRK_TIMEOUT | words in TRACK (reset 256) |
| 0x23 | LOSS_THR | loss of lock: settling threshold while locked (reset 8192) |
| 0x24 | SYNC_TIMEOUT | words in CHECK for the checker to get in sync (reset 256) |
| 0x25 | CAL_STATUS (ro) | [0] done, [1] cal_fail, [2] timed out, [3] end-code block run, [7:4] first failing comparator (15: none) |
| 0x26 | CAL_FAIL (ro) | [13:0] comparators out of trim range |
| 0x27 | SEQ_STATUS (ro) | [2:0] state, [3] lock lost once, [4] framed, [5] sync_fail, [15:8] ACQUIRE restarts (saturating) |
| 0x28–0x2F | | kept for the loop settings |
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
transitions. As a quarter ends and four are held, the window is judged. It is good with
threshold T when both hold:

- the mean of I over each of the three earlier quarters lies within T of the mean over
  the latest one (|S_k − S_latest| ≤ 8T, with S the quarter sums)
- the four quarters hold at least MIN_TRANS transitions.

I is in 2⁻²⁸ sample a slot whatever the gains, so the thresholds keep their meaning at the
gear shift (1024 is 3.8 ppm). Windows are judged every 8 words, so the earliest lock
comes max(ACQ_MIN, 32) + 32 words after ACQUIRE starts, 96 words (768 UI) at the reset
values.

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
  bits (0 = no limit). It counts only with chk_en set.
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

- `verilator --lint-only -Wall --top-module kea_rx rtl/*.sv`: no warnings. The
  lint_off comments are in kea_nco.sv (bits of s_next that are zero by construction)
  and kea_rx.sv (kea_ted's transition count, which the lock rules do not use).
- `iverilog -g2012 rtl/*.sv` compiles.
- `yosys -p "read_slang rtl/*.sv --top kea_rx; synth -top kea_rx; stat"` (Yosys 0.69)
  finishes with 0 errors and 0 warnings: 55,377 generic cells, of which 3,054 are
  flip-flops (no liberty, no timing). Most of the area is the 17 interpolator slots
  and the 17 detector products.
- The harness cases are in tests/cases/README.md; run_cases.py prints the same table and
  the same 4 listed misses on this sequencer as on the first cut.
- Normal mode on the 20 ideal links of tests/cases/README.md (files written by
  run_cases.py), CAL skipped by the harness, reset thresholds, PRBS7 seeded from the
  data: `benches/rx/run_rx.sh +codes=build/rx/cases/p+100_ph0.000.txt +mode=normal
  +check_len=15000`, one run a link. Every run locked, none lost lock, and each
  checked 15,000 bits with no error and no reseed.

| ppm | LOCK_WORDS at phase 0, 0.25, 0.5, 0.75 UI | ACQUIRE restarts |
|---|---|---|
| 0 | 168, 232, 248, 160 | 0 |
| +100 | 120, 392, 256, 224 | 0 |
| −100 | 104, 296, 232, 224 | 0 |
| +300 | 416, 208, 697, 713 | 1 at phases 0.5 and 0.75 |
| −300 | 480, 472, 192, 120 | 0 |

A word is 8 UI (7.999 at +100 ppm), so the worst lock at ±100 ppm is 392 words, about
3,140 UI: over the design target of 1,500 UI with this loop.

## Known limits of this cut

- The lock point moves with μ: up to ±0.05 UI against the ideal crossing (μ-dependent
  bias of the 3-point interpolator on 3-bit codes at 2 samples a UI, as the link is
  not band-limited). Recovered phase rms, measured against the ideal crossings:
  0.045–0.047 UI at ±100 ppm and 0.021–0.022 UI at ±300 ppm (τ = 0.5 UI link). The
  design target is ≤ 0.02 UI, and the specification row is ≤ 0.05 UI: **not met with
  margin**.
- The detector gain depends on the signal amplitude, so the loop gains are per link.
- The sequencer's reset thresholds (ACQ_THR, LOCK_THR, LOSS_THR, ACQ_MIN) were chosen
  on this loop, whose integral wanders by ±40 ppm in ACQUIRE. The lock time they give
  is over the design target of 1,500 UI (below).
