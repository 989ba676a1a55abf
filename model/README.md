# Real-number model of the link

kea_link.sv models the far end, the channel and the front end up to the comparator outputs, as real numbers in
SystemVerilog. The logic around it, kea_rx, runs unmodified. The model follows the architecture's equations.

    y(t)  = sum over n of a_n p(t - n UI)
    t_k   = k Ts / (1 + ppm) + phi0 + d_clk + j_k,    Ts = UI / 2
    q_i,k = 1 when 1000 y(t_k) + n_k > thr_i + trim_mv[code_i]

- a_n is +1 or −1 for bit n of the far end's pattern, and 0 while the far end is silent. Bit n is launched at
  n·UI. Before bit 0 the far end idles at a 0 (a_n = −1), as the bench's TX does.
- p is `held_v` of the parameter file: the pulse response of the TX, channel, pads, termination, both CTLE
  stages and the T/H's track response, referred to kea_th's input. It is linearly interpolated between its grid
  points, and it is zero outside them.
- Sample k is taken at t_k in far-end time (ps from the launch of bit 0). Even k are interleave A (adc_a), odd k
  interleave B (adc_b). Clock cycle (line) L of clk_adc carries samples 2L and 2L + 1. ppm > 0 means the ADC clock
  is faster than the far end. clk_adc itself stays at exactly 1 ns in simulation time, so the ppm lives only in
  t_k.
- j_k is Gaussian with σ = `jitter_ps_rms`, and n_k is Gaussian with σ = `noise_mv_rms`. Each sample draws one
  of each, in that order, and n_k is shared by the sample's 7 comparators. The numbers come from a xorshift64
  generator with a Box–Muller transform written in the model, so Verilator and Icarus give the same samples.
- Comparator i of A uses thr_mv[i] and trim[4i+3:4i], and B's comparator i uses thr_mv[7+i] and
  trim[4(7+i)+3:4(7+i)]. With `cal` high, y is 0 and cal_off_mv[i] takes the place of thr_mv[i].
- A's code changes on the rising edge of clk_adc and is captured by kea_rx on the falling edge. B's code changes
  on the falling edge and is captured on the next rising edge.

## Ports

| port | dir | meaning |
|---|---|---|
| clk_adc | in | kea_rx's clk_adc (1 GHz) |
| trim[55:0] | in | kea_rx's trim output, 4 bits a comparator |
| cal | in | kea_rx's cal output |
| adc_a[6:0] | out | A's thermometer, bit i from comparator i |
| adc_b[6:0] | out | B's thermometer |

## Plusargs

| plusarg | default | meaning |
|---|---|---|
| +params=FILE | required | parameter file (below) |
| +seed=N | 1 | seed of the noise and jitter generator |
| +ppm=X | 0 | ADC clock offset in ppm |
| +phi0_ps=X | 0 | phi0: time of sample 0 (line 0's A sample), before d_clk, after the launch of bit 0 |
| +pattern=NAME | lane | lane, lane_long, prbs7 or prbs31 |
| +lane_prbs_bits=N | 127 | PRBS7 bits of the lane pattern before its idle |
| +silence_ui=N | 0 | far-end bits 0 … N−1 are silent; the pattern starts after them |
| +noise_mv_rms=X, +jitter_ps_rms=X | the file's | overrides, for development only |

Patterns:

- **lane**: 24 bits 1010… (first bit 1), the start-of-frame word 11110000, PRBS7 (x⁷ + x⁶ + 1, seed all
  ones, b = s[6] ^ s[5], s = {s[5:0], b}) for lane_prbs_bits bits, then idle 1010…
- **lane_long**: the same, with PRBS7 that never stops (the training pattern of the lane).
- **prbs7**, **prbs31**: continuous, with no start word (PRBS31: x³¹ + x²⁸ + 1, seed all ones, b = s[30] ^ s[27]).

## Control from a testbench

The model reads its plusargs at time 0, so a testbench waits 1 ps before it calls these. The instance name
below is `link`.

| task, function or variable | meaning |
|---|---|
| `link.set_line0(phi)` | the far end restarts its pattern at bit 0, and the next rising edge of clk_adc begins line 0, with sample 0 at phi + d_clk. Call it on the falling edge of clk_word before the write of kea_rx's run bit, 8 clk_adc cycles before word 0 (rtl/README.md, "Clocks, reset, word 0"), so line 0 is the first line of word 0. |
| `link.set_ppm(x)` | a new ADC clock offset from the next A sample on; the sample times stay continuous |
| `link.silent = 1` / `0` | far-end bits sent while it is set are silent (a_n = 0) |
| `link.set_pattern(name)` | another pattern, from the next bit the far end sends |
| `link.sample_time(s)` | jitter-free far-end time (ps) of the fractional sample position s, counted from sample 0; valid after the last set_ppm |
| `link.symbol(n)` | a_n of a bit already sent, the last 16,384 bits are kept |
| `link.wave(t)` | noise-free held voltage (V) at far-end time t |
| `link.eye_centre_ps` | decision time after a bit's launch: the mean zero crossing of a noise-free PRBS7 waveform plus UI/2, taken within half a UI of the pulse's peak |
| `link.crossing_ps` | that mean crossing, modulo one UI |
| `link.line` | the current line (clk_adc cycle from line 0) |
| `link.ui_ps`, `link.noise_mv_rms`, `link.jitter_ps_rms`, `link.dclk_ps`, `link.thr_mv[i]`, `link.cal_off_mv[i]`, `link.trim_mv[c]` | the parameters in use |

## Parameter file

Plain text, one `key value [value ...]` a line, and `#` starts a comment. The model fails on an unknown key, a
missing key, a key given twice, a value that is not a number, and a line with too few or too many values.

| key | values | meaning |
|---|---|---|
| corner | 1 | tt, ss, ff, or a case name |
| ui_ps | 1 | far-end unit interval |
| pulse_dt_ps | 1 | grid step of the two pulse responses |
| pulse_t0_ps | 1 | time of the first entry after the launch of the symbol's leading edge |
| pulse_v | ≥ 2 | pulse response at kea_th's input (V), for one isolated +1 symbol |
| held_v | ≥ 2 | the same through the T/H's track response: what the comparators sample |
| thr_mv | 14 | thresholds at trim code 8, A's comparators 0…6 then B's |
| cal_off_mv | 14 | threshold of each comparator with cal high, at code 8 |
| trim_mv | 16 | threshold shift of code c against code 8 (trim_mv[8] = 0) |
| noise_mv_rms | 1 | Gaussian noise at each decision |
| jitter_ps_rms | 1 | random jitter of a sampling instant |
| dclk_ps | 1 | delay from a bench early phase's falling edge to the T/H's sampling instant |
| th_gain, th_bw_ghz | 1 each | T/H gain and track bandwidth, for the record |

All voltages are referred to kea_th's input. The development files come from tests/cases/gen_params.py
(a one-pole link and a peaked CTLE-like link), and benches/modelblocks.py writes the files of the corners.
