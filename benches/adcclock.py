"""Shared pieces of the th and adc benches: the four bench phases through kea_clkbuf, and edge crossings.

Both benches drive kea_th (and kea_adc) from ideal 1 GHz bench phases through the four clock buffers, as kea_lane
does; their first sampling edge (clk0_e's 50 % fall, before buffering) is at T0.
"""
import numpy as np

PER = 1e-9          # bench clock period
T0 = 1.0e-9         # first sampling edge (clk0_e 50 % fall, before buffering); one warm-up cycle
TEDGE = 30e-12      # bench phase edges


def phase(name, t_edge, high_first):
    """A 1 GHz, 50 % bench phase; its first edge (falling if high_first) has its 50 % point at t_edge."""
    td = t_edge - TEDGE / 2
    pw = PER / 2 - TEDGE
    lv = ("{vdd} 0", "0 {vdd}")[0 if high_first else 1]
    return "V%s %s 0 PULSE(%s %.6g %.3g %.3g %.6g %.6g)\n" % (name, name, lv, td, TEDGE, TEDGE, pw, PER)


CLOCKS = ("* bench phases: clk0 high = A tracks; the early copies lead by 50 ps\n" +
          phase("clk0_e", T0, True) + phase("clk0", T0 + 50e-12, True) +
          phase("clk180_e", T0, False) + phase("clk180", T0 + 50e-12, False) +
          "xck0 clk0 c0 c0d vdd vss kea_clkbuf\n"
          "xck180 clk180 c180 c180d vdd vss kea_clkbuf\n"
          "xck0e clk0_e c0e c0ed vdd vss kea_clkbuf\n"
          "xck180e clk180_e c180e c180ed vdd vss kea_clkbuf\n")


def crossings(t, v, level, rising):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    s_ = v - level
    if rising:
        idx = np.where((s_[:-1] < 0) & (s_[1:] >= 0))[0]
    else:
        idx = np.where((s_[:-1] > 0) & (s_[1:] <= 0))[0]
    return np.array([t[i] + (t[i + 1] - t[i]) * (-s_[i]) / (s_[i + 1] - s_[i]) for i in idx])
