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
| kea_capture.sv | reset synchronisers, one-hot ring divider, clk_word from its own register, A on the falling edge, B on the rising edge, 1:8 shift registers, clock-gated word registers |
| kea_clkgate.sv | latch-based clock gate (the kit's sg13g2_lgcp_1 after synthesis) |
| kea_therm2bin.sv | thermometer to level: ones counted, level = 2·ones − 7 (a bubble moves the level by at most one step) |
| kea_precomp.sv | 3-tap symmetric FIR p = 8x + k(2x − x₋₁ − x₊₁), k from a register (0 = off, 1 = reset value) |
| kea_nco.sv | interpolant grid: 15–17 slots a word, basepoint and μ of each slot, symbol/mid parity |
| kea_farrow.sv | 3-point quadratic interpolator y = p₀ + μ(c₁ + μc₂), μ 6 bits, 17 slots, three pipeline stages |
| kea_ted.sv | Gardner TED v = (y[k] − y[k−2])·y[k−1] summed over the word's symbols; decisions (1 when y > 0); transition count |
| kea_loopf.sv | PI loop filter, 24-bit integral, gains as shifts |
| kea_seq.sv | first-cut sequencer (RESET, CAL, ACQUIRE, TRACK, LOCKED, CHECK; CAL not built) |
| kea_ebuf.sv | 32-symbol elastic buffer, 0/8/9 symbols out a word |
| kea_prbs.sv | PRBS7/PRBS31 generator, 9 bits a word in parallel |
| kea_prbs_chk.sv | start-of-frame framer and PRBS checker, error and bit counters, check length |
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

| addr | name | bits |
|---|---|---|
| 0x00 | CTRL | [0] run, [2:1] mode (0 normal, 1 preset start, 2 training), [3] chk_en, [4] prbs31, [6:5] precomp k (reset 1), [7] trim override |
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
  are generated clocks that pulse once a word. The comparators' clock-to-q is an input
  delay on adc_a after clk_adc's rise and on adc_b after its fall (116 ps minimum at
  ff, 490 ps maximum at ss, from the cmp bench). The register port is driven on
  clk_word's falling edge. Clocks are ideal with a 0.15 ns transition, and delays are
  derated by 5 % (late × 1.05, early × 0.95).
- Paths fall in three classes: adc (comparator outputs into the first flops), capture
  (launched in the clk_adc domain, the crossing into clk_word included) and word (the
  clk_word domain and the register port). `setup_slack_ns` and `hold_slack_ns` are the
  worst of capture and word at both libraries. The adc class is printed apart because
  its setup is the comparator's decision time (design review F1).
- Results of `make synth` on the capture of this section with the dsp branch's datapath
  (Yosys 0.69, OpenROAD's resizer, OpenSTA 3.1.0), slack in ns:

  | class | setup, slow | setup, fast | hold, slow | hold, fast |
  |---|---|---|---|---|
  | capture | +0.202 | +0.666 | +0.307 | +0.139 |
  | word | −11.130 | −0.005 | +0.308 | +0.141 |
  | adc | −0.161 | −0.051 | +0.631 | +0.616 |

  kea_rx maps to 17,113 cells (18,788 with the buffer trees), 231,081 µm², 1,384
  flip-flops and 2 clock gates. The capture is 358 cells. The worst capture path is
  clk_word's own register (phase[3] through a 4-input OR), and the worst capture hold
  is the gate enable phase[7]. The word class misses by the loop filter's product of
  the normalisation register and the detector sum (178 endpoints at the slow library).
  The adc class misses by the comparator's 490 ps at ss, which leaves 10 ps for the
  flip-flop's 0.17 ns setup. The run took 42 CPU-s (47 on a repeat).
- Minimum pulse width is not checked before the clock tree, as the clock nets are not
  buffered yet. Note that the clock gate's CLK needs a high pulse of 0.36 ns at a sharp
  edge and 0.49 ns at a 0.15 ns transition in the slow library, against clk_adc's
  0.5 ns, so the tree must keep the edges at the two gates sharp.

## Checks run on this cut

- `verilator --lint-only -Wall --top-module kea_rx rtl/*.sv`: no warnings. The
  lint_off comments are in kea_nco.sv (bits of s_next that are zero by construction)
  and kea_seq.sv (state and mode names kept for the full sequencer).
- `yosys -p "read_slang rtl/*.sv --top kea_rx; synth -top kea_rx; stat"` (Yosys 0.69)
  finishes with 0 errors and 0 warnings: 55,377 generic cells, of which 3,054 are
  flip-flops (no liberty, no timing). Most of the area is the 17 interpolator slots
  and the 17 detector products.
- The harness cases are in tests/cases/README.md.

## Known limits of this cut

- The lock point moves with μ: up to ±0.05 UI against the ideal crossing (μ-dependent
  bias of the 3-point interpolator on 3-bit codes at 2 samples a UI, as the link is
  not band-limited). Recovered phase rms, measured against the ideal crossings:
  0.045–0.047 UI at ±100 ppm and 0.021–0.022 UI at ±300 ppm (τ = 0.5 UI link). The
  design target is ≤ 0.02 UI, and the specification row is ≤ 0.05 UI: **not met with
  margin**.
- The detector gain depends on the signal amplitude, so the loop gains are per link.
- CAL, time-outs, loss of lock, PRBS31 self-seeding and the logic's own bench come in
  the next issue.
