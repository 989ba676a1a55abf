"""Shared pieces of the th and adc benches: the four bench phases through the clock buffers, and edge crossings.

Both benches drive kea_th (and kea_adc) from the bench phases of spicelib.clock_sources through the four clock
buffers, as kea_lane does; their first sampling edge (clk0_e's 50 % fall at the source) is at T0. The phases carry no
jitter here: both benches hold the input through each sampling edge and read averages, so jitter would only add
noise to their figures.
"""
import numpy as np

import spicelib

PER = 1e-9          # bench clock period
T0 = 1.0e-9         # first sampling edge (clk0_e 50 % fall at the source); one warm-up cycle
LEAD = 50e-12       # the early copies lead by 50 ps


def clocks(t_stop):
    """The four bench phases (clk0 high = A tracks) and the clock buffers, for a run of t_stop."""
    sources, _ = spicelib.clock_sources([("clk0_e", T0, True), ("clk0", T0 + LEAD, True),
                                         ("clk180_e", T0, False), ("clk180", T0 + LEAD, False)], PER, t_stop)
    return (sources +
            "xck0 clk0 c0 c0d vdd vss kea_clkbuf\n"
            "xck180 clk180 c180 c180d vdd vss kea_clkbuf\n"
            "xck0e clk0_e c0e vdd vss kea_clkbuf_early\n"
            "xck180e clk180_e c180e vdd vss kea_clkbuf_early\n")


def crossings(t, v, level, rising):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    s_ = v - level
    if rising:
        idx = np.where((s_[:-1] < 0) & (s_[1:] >= 0))[0]
    else:
        idx = np.where((s_[:-1] > 0) & (s_[1:] <= 0))[0]
    return np.array([t[i] + (t[i + 1] - t[i]) * (-s_[i]) / (s_[i + 1] - s_[i]) for i in idx])
