# The logic's bench (rtl)

The bench closes kea_rx around the real-number link model (model/kea_link.sv). Each case is its own Verilator
simulation of tb_rtl.sv, which drives the register port, watches the outputs and the status registers, and prints
one line with the case's figures. The link is fixed: NRZ of ±120 mV through one pole of τ = 0.5 UI and a 2.5 GHz
T/H, 2.3 mV rms of noise at each decision, 1 ps rms of jitter, 14 comparator offsets between −11 and +12 mV and a
trim of 4.7 mV a code (tests/cases/rtl_params.py writes the file into build/rtl/). A case moves a comparator's
offset, the ADC clock offset, the far end's pattern or its silence through the model's controls.

The interpolator's own test (tb_farrow.sv, case farrow_taps) drives kea_farrow alone in Verilator and compares
every slot with the taps computed in real arithmetic, so a wrap of y or a tap of the wrong sign fails it.

The Icarus reset test (tb_reset.sv) runs as one more case. It holds rst_n for 16 clk_adc cycles, starts a normal
run on a PRBS7 of thermometer codes and reads every register address in turn. Every output of kea_rx must be 0
or 1 at every clk_adc edge for 16,384 cycles after reset release.

Command: `make rtl` (or `python3 benches/rtl/rtl.py [CASE ...]`). It prints a line a case, then `failures`
(failed checks over every case), `cases` and `cpu_s`. A case with a failed check is listed as MISS and counts in
failures. The bench exits non-zero when a build fails or a simulation ends without its result line.

## Cases

| case | run | passes when |
|---|---|---|
| reset_unknown | Icarus, as above | no unknown output over 16,384 cycles |
| preset_start | mode 1 at +100 ppm, lane pattern, presets on the model's eye centre, trims given, CHECK_LEN 127 | start word found, 127 bits, 0 errors, state RESET then CHECK, cal never high |
| normal_start | mode 0 at +100 ppm, PRBS7 | path RESET CAL ACQUIRE TRACK LOCKED CHECK, `cal` high in CAL alone, lock ≤ 3,000 UI after ACQUIRE, LOCK_WORDS agrees, every code within one of the right one and read back in CAL_CODE, no cal_fail or lock_fail, 0 errors in ≥ 4,000 bits, output stream unbroken PRBS7 over 600 words |
| cal_p34 | comparator 2 at +34 mV | no cal_fail, its code within one of the right one (design review R6) |
| cal_p50, cal_m50 | comparator 5 at +50 mV, comparator 8 at −50 mV | cal_fail, CAL_FAIL and the index name that comparator alone, its code at the end code (R6) |
| cal_range | comparator 12 at +90 mV | as cal_p50 |
| cal_noise | all 14 offsets within ±2.35 mV, noise 2.3 mV rms | every code within one of the right one (design review P1) |
| cal_samples | for each sample of tests/cases/cal_samples.txt, all 14 comparators take its offset at every code, no noise | CAL done, every code and cal_fail as the trim bench gave; a sample whose search had a memory fault in the trim bench is a listed miss, printed and not counted |
| silent_line | far end silent for 1,200 words, then PRBS7 | no lock and no TRACK while silent, lock and 0 errors once it starts (case C2) |
| norm | +100 ppm, far end silent for 300 words, then PRBS7; then a second run with NORM_TARGET 0 and DET_NORM 40 | NORM reads DET_NORM with no window taken while silent; both windows taken and the kept norm within 40 to 118 (about 69 on the same one-pole link without the T/H in a floating-point check; the estimate moves with μ by up to 1.5 times, so the bounds are a factor of 1.7 either way); NORM 40 with NORM_TARGET 0 |
| prbs31_seed | mode 0 at −100 ppm, PRBS31 with no start word | checker in sync, 0 errors in ≥ 5,000 bits, output stream unbroken PRBS31 (case C3) |
| ebuf_p300, ebuf_m300 | ±300 ppm, 2,000 words after CHECK | lock, 0 errors, no buffer flag, rx_count 0, 8 or 9, unbroken PRBS7, output rate within 32 symbols of the far end's |
| ebuf_p1000, ebuf_m1000 | ±1,000 ppm, 2,000 words after the lock wait | rx_count 0, 8 or 9, output rate within 32 symbols of the far end's, and either an unbroken PRBS7 with no flag or a flag set where it breaks |
| ebuf_stop | run cleared under a primed buffer | underflow set, overflow clear |
| timeout_cal | CAL_N 1,024, so CAL outlasts CAL_TIMEOUT | CAL left within 8 words of the time-out, timed out, cal_fail |
| timeout_acquire | silent line | no restart 16 words before ACQ_TIMEOUT, one 16 words after, no lock_fail |
| timeout_track | LOCK_THR 0 | TRACK left for ACQUIRE within 8 words of TRK_TIMEOUT, one restart, no lock |
| timeout_check | checker on PRBS31, far end PRBS7 | sync_fail clear 16 words before SYNC_TIMEOUT, set 16 words after |
| timeout_acquire_lost | far end silent after lock, and stays silent | FAIL and lock_fail within 8 words of ACQ_TIMEOUT after the loss |
| timeout_track_lost | far end silent after lock, back with LOCK_THR 0 | FAIL and lock_fail within 8 words of TRK_TIMEOUT after TRACK begins again |
| lock_loss | far end silent, back, silent again | lock lost, lock regained with 0 errors after it, lock_fail and state FAIL after the second loss |
| reset_training | rst_n asserted 16 words into ACQUIRE (it lasts at least ACQ_MIN, 32 words) | outputs and registers at reset, then the full path again with 0 errors |
| registers | every writable register | reset value, then two written values read back |
| farrow_taps | kea_farrow alone (tb_farrow.sv): every μ, strength k = 0…3 and basepoint offset, on end codes 1010… at two samples a UI (4 alignments) and on random codes | every slot within ½ level of the six taps in real arithmetic, and at least one window of end codes at μ = ½ with k = 3 |

The "right code" of a comparator is the one whose trim brings its threshold nearest zero. The time-outs count NCO
words, which start a few words after the run bit, so the bench allows 8 words.

The samples of cal_samples come from the trim bench (tests/cases/README.md). Sample 1 is a listed miss because
its search decided twice on the previous decision. The link model has no memory, so the logic on the bisected
offsets ends on code 3 where the trim bench ended on 5.

## Results

`make rtl` on this RTL (precompensation k = 2 and the gain normalisation at their reset values) printed
`failures = 0`, `cases = 27` and `cpu_s = 107.7`:

| case | result | figures |
|---|---|---|
| reset_unknown | pass | 16398 clk_adc cycles after reset release, 0 samples with an unknown output, state 5 at the end |
| farrow_taps | pass | 78370 slots against the exact taps, 0 off by more than 1/2 level, 223 on end codes 1010 at mu = 0.5 and k = 3, y from -30 to 30, largest error 0.611 (1/2 level) |
| preset_start | pass | sof 1, errors 0, bits 127, path RESET CHECK |
| normal_start | pass | lock 1232 UI (LOCK_WORDS 154), errors 0 in 4895 bits, output 4800 bits with 0 PRBS7 breaks |
| cal_p34 | pass | comparator 2 at 34 mV: code 0 (right 1), cal_fail 0, mask 0000, index 15, fifth block 1 |
| cal_p50 | pass | comparator 5 at 50 mV: code 0 (right 0), cal_fail 1, mask 0020, index 5, fifth block 1 |
| cal_m50 | pass | comparator 8 at -50 mV: code 15 (right 15), cal_fail 1, mask 0100, index 8, fifth block 1 |
| cal_range | pass | comparator 12 at 90 mV: code 0 (right 0), cal_fail 1, mask 1000, index 12, fifth block 1 |
| cal_noise | pass | noise 2.3 mV rms, offsets within +-2.35 mV, codes 7 8 7 8 7 8 7 8 7 8 7 8 7 7 |
| cal_samples | pass | sample 1: code 3 fail 0 (bench 5 0, memory faults), sample 3: code 15 fail 1 (bench 15 1), sample 76: code 15 fail 1 (bench 15 1), sample 78: code 15 fail 1 (bench 15 1), 3 of 4 samples on the trim bench's code and fail flag, listed misses 1; listed miss: sample 1 with 2 memory faults: code 3, cal_fail 0; the trim bench gave code 5, fail 0 |
| silent_line | pass | silent 1200 words: locked 0, lock 1392 UI after the far end started, errors 0 in 1584 bits |
| norm | pass | silent: NORM 0010; locked: norm 59 (windows 11); target 0: norm 40 |
| prbs31_seed | pass | framed 1, seeds dropped 0, errors 0 in 6393 bits, 0 PRBS31 breaks in 6400 output bits |
| ebuf_p300 | pass | 300 ppm: path RESET CAL ACQUIRE TRACK LOCKED CHECK, 2000 words, 0 with 0, 0 with 9 symbols, 8.00000 a word (far end 7.99760), flags 0 0, breaks 0, errors 0 in 16251 bits |
| ebuf_m300 | pass | -300 ppm: path RESET CAL ACQUIRE TRACK LOCKED CHECK, 2000 words, 0 with 0, 0 with 9 symbols, 8.00000 a word (far end 8.00240), flags 0 0, breaks 0, errors 0 in 16261 bits |
| ebuf_p1000 | pass | 1000 ppm: path RESET CAL ACQUIRE TRACK LOCKED CHECK, 2000 words, 1 with 0, 0 with 9 symbols, 7.99600 a word (far end 7.99201), flags 0 0, breaks 0, errors 0 in 16239 bits |
| ebuf_m1000 | pass | -1000 ppm: path RESET CAL ACQUIRE TRACK LOCKED CHECK, 2000 words, 0 with 0, 10 with 9 symbols, 8.00500 a word (far end 8.00801), flags 0 0, breaks 0, errors 0 in 16272 bits |
| ebuf_stop | pass | running: underflow 0 overflow 0; 16 words after the stop: underflow 1 overflow 0 |
| timeout_cal | pass | time-out 256 words: CAL left after 259 words, timed_out 1, done 0 |
| timeout_acquire | pass | time-out 512 words: restarts 0 at about ACQUIRE word 496, 1 at about word 529, state ACQUIRE |
| timeout_track | pass | time-out 256 words: back to ACQUIRE after 257 words in TRACK, restarts 1 |
| timeout_check | pass | time-out 256 words: sync_fail 0 at about CHECK word 240, 1 at about word 273 |
| timeout_acquire_lost | pass | time-out 512 words: FAIL 513 words after the loss took it to ACQUIRE, lock_fail 1 |
| timeout_track_lost | pass | time-out 256 words: FAIL 257 words after TRACK began again, lock_fail 1, path RESET CAL ACQUIRE TRACK LOCKED CHECK ACQUIRE TRACK FAIL |
| lock_loss | pass | lost after 35 words of silence, relocked 752 UI after the far end returned, then errors 0 in 1655 bits (10 counted before), lock_fail 33 words into the second silence |
| reset_training | pass | outputs clean after reset 1, restart path RESET CAL ACQUIRE TRACK LOCKED CHECK, lock 1232 UI, errors 0 in 2384 bits |
| registers | pass | 29 registers, 0 reset values wrong, 0 of 58 writes wrong |

normal_start and reset_training lock after 1,232 UI, within the 3,000 UI of the check. At ±1,000 ppm
(ebuf_p1000, ebuf_m1000) the lock comes on the first ACQUIRE, so no slip at an ACQUIRE restart shows (doc/failures.md,
kea_rx). The specification's rows stop at ±300 ppm.

With tests/faults/cal_wrong_way.patch applied to a copy of this tree, `python3 benches/rtl/rtl.py` printed
`failures = 22` in 27 cases: normal_start, the four CAL cases, cal_noise and cal_samples miss.
