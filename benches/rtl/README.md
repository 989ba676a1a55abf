# The logic's bench (rtl)

The bench closes kea_rx around the real-number link model (model/kea_link.sv). Each case is its own Verilator
simulation of tb_rtl.sv, which drives the register port, watches the outputs and the status registers, and prints
one line with the case's figures. The link is fixed: NRZ of ±120 mV through one pole of τ = 0.5 UI and a 2.5 GHz
T/H, 2.3 mV rms of noise at each decision, 1 ps rms of jitter, 14 comparator offsets between −11 and +12 mV and a
trim of 4.7 mV a code (tests/cases/rtl_params.py writes the file into build/rtl/). A case moves a comparator's
offset, the ADC clock offset, the far end's pattern or its silence through the model's controls.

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
| silent_line | far end silent for 1,200 words, then PRBS7 | no lock and no TRACK while silent, lock and 0 errors once it starts (case C2) |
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

The "right code" of a comparator is the one whose trim brings its threshold nearest zero. The time-outs count NCO
words, which start a few words after the run bit, so the bench allows 8 words.

## Results

`make rtl` on the sequencer's commit 99b169f and the model's commit b3d88a7 printed `failures = 2`, `cases = 24`
and `cpu_s = 75.0` (about 60 s of it the Verilator build).

| case | result | figures |
|---|---|---|
| reset_unknown | pass | 16,386 cycles checked, 0 unknown |
| preset_start | pass | start word found, 0 errors in 127 bits |
| normal_start | pass | lock 1,600 UI after ACQUIRE (LOCK_WORDS 200), 0 errors in 4,911 bits, 4,800 output bits unbroken |
| cal_p34 | pass | code 0 (nearest 1), no cal_fail, end-code block run |
| cal_p50 | pass | code 0, cal_fail, CAL_FAIL 0x0020, index 5 |
| cal_m50 | pass | code 15, cal_fail, CAL_FAIL 0x0100, index 8 |
| cal_range | pass | code 0, cal_fail, CAL_FAIL 0x1000, index 12 |
| cal_noise | pass | codes 7 8 7 8 7 8 7 8 7 8 7 8 7 7 |
| silent_line | pass | no lock in 1,200 silent words, lock 3,232 UI after the far end started, 0 errors in 1,600 bits |
| prbs31_seed | pass | in sync, 0 errors in 6,392 bits, 6,400 output bits unbroken |
| ebuf_p300 | pass | no flag, 8.000 symbols a word against 7.998 sent, 0 errors in 16,267 bits |
| ebuf_m300 | pass | no flag, 8.000 against 8.002, 0 errors in 16,277 bits |
| ebuf_p1000 | MISS | no lock, 2 broken output bits, no flag |
| ebuf_m1000 | MISS | no lock, 50 broken output bits, no flag |
| ebuf_stop | pass | underflow set 16 words after the stop, overflow clear |
| timeout_cal | pass | CAL left after 261 words at the port (time-out 256 NCO words), cal_fail |
| timeout_acquire | pass | no restart at about word 496 of ACQUIRE, one at about 529 (time-out 512) |
| timeout_track | pass | ACQUIRE again 257 words into TRACK (time-out 256) |
| timeout_check | pass | sync_fail clear at about word 240 of CHECK, set at about 273 (time-out 256) |
| timeout_acquire_lost | pass | FAIL 513 words after the loss (time-out 512) |
| timeout_track_lost | pass | FAIL 257 words into the second TRACK (time-out 256) |
| lock_loss | pass | lost after 35 silent words, relocked 416 UI after the far end returned, 0 errors in 1,655 bits, FAIL 33 words into the second silence |
| reset_training | pass | outputs and registers at reset, full path again, lock 1,600 UI, 0 errors in 2,400 bits |
| registers | pass | 26 registers, reset values and 52 writes read back |

The two misses have one cause. At ±1,000 ppm the sequencer never leaves ACQUIRE, and each restart (every 512 words)
loads the NCO's phase and parity presets again, so the output stream slips a few bits after a restart. `locked`
stays low, but no buffer flag is set (doc/failures.md, kea_rx). The specification's rows stop at ±300 ppm.

With tests/faults/cal_wrong_way.patch applied to a copy, the same command printed `failures = 21`: normal_start,
every CAL case and cal_noise failed, besides the two misses above.
