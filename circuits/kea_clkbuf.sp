.subckt kea_clkbuf in out outd vdd vss

* ---- main path ----
XMP1 n1 in vdd vdd sg13_lv_pmos w=1.1u l=0.13u $ input: about 3 fF on the bench phase; P/N 2.2 through the path keeps rise and fall within 5 ps
XMN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u $ input
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=1.43u l=0.13u $ small on purpose: its delay sets the early lead against kea_clkbuf_early and the inverter part of d
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.65u l=0.13u $ the inverter's NMOS at about half the PMOS width, for equal edges
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=2 $ taper into the output stage, FO 4
XMN3 n3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u $ the inverter's NMOS at about half the PMOS width, for equal edges
XMP4 out n3 vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=6 $ output: about 150 fF (T/H hold and input-switch gates of both interleaves, route) at FO 4
XMN4 out n3 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=3 $ output: P/N 2 here, as the T/H's clock pins load the fall more than the rise

* ---- delay branch ----
* outd is mostly an RC delay. Minimum rppd units have ends whose resistance falls with temperature, so the RC
* is shortest at ss, where the branch inverters are slowest.
XMPa na n1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u $ RC driver: about 1 kohm, small against the 4 kohm string
XMNa na n1 vss vss sg13_lv_nmos w=1u l=0.13u $ RC driver
XRd1 na nr1 vss rppd w=0.5u l=0.5u $ delay unit, about 400 ohm: minimum rppd, so its ends set the temperature slope
XRd2 nr1 nr2 vss rppd w=0.5u l=0.5u $ delay unit
XRd3 nr2 nr3 vss rppd w=0.5u l=0.5u $ delay unit
XRd4 nr3 nr4 vss rppd w=0.5u l=0.5u $ delay unit
XRd5 nr4 nr5 vss rppd w=0.5u l=0.5u $ delay unit
XRd6 nr5 nr6 vss rppd w=0.5u l=0.5u $ delay unit
XRd7 nr6 nr7 vss rppd w=0.5u l=0.5u $ delay unit
XRd8 nr7 nr8 vss rppd w=0.5u l=0.5u $ delay unit
XRd9 nr8 nr9 vss rppd w=0.5u l=0.5u $ delay unit
XRd10 nr9 nrc vss rppd w=0.5u l=0.5u $ delay unit: ten set d near 130 ps (swept 4-10)
XMCn vss nrc vss vss sg13_lv_nmos w=0.5u l=1u $ delay capacitance while nrc is high: gate oxide moves less over corners than MIM
XMCp vdd nrc vdd vdd sg13_lv_pmos w=0.5u l=1u $ delay capacitance while nrc is low
XMPb nb nrc vdd vdd sg13_lv_pmos w=8.55u l=0.13u ng=4 $ receiver: its gate is most of the delay capacitance; P/N 1.9 sets d's rise against its fall (1.8 and 2.0 moved them 10 ps apart)
XMNb nb nrc vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 $ receiver: wide, so the slow RC edge leaves it quickly
XMPc outd nb vdd vdd sg13_lv_pmos w=23.1u l=0.13u ng=10 $ outd driver: 7 comparator clocks (about 25 fF each) and route; 10 fF of clk_adc moves it under 3 ps
XMNc outd nb vss vss sg13_lv_nmos w=10.5u l=0.13u ng=5 $ outd driver

* ---- wire loads (0.2 fF/um of planned route) ----
Cw_n1 n1 vss 1f $ * wire load: 5 um planned route
Cw_n2 n2 vss 0.6f $ * wire load: 3 um planned route
Cw_n3 n3 vss 1f $ * wire load: 5 um planned route
Cw_out out vss 30f $ * wire load: 150 um planned route to the switch gates of both T/H
Cw_na na vss 0.6f $ * wire load: 3 um planned route
Cw_nr1 nr1 vss 0.2f $ * wire load: 1 um planned route between resistor units
Cw_nr2 nr2 vss 0.2f $ * wire load: 1 um planned route
Cw_nr3 nr3 vss 0.2f $ * wire load: 1 um planned route
Cw_nr4 nr4 vss 0.2f $ * wire load: 1 um planned route
Cw_nr5 nr5 vss 0.2f $ * wire load: 1 um planned route
Cw_nr6 nr6 vss 0.2f $ * wire load: 1 um planned route
Cw_nr7 nr7 vss 0.2f $ * wire load: 1 um planned route
Cw_nr8 nr8 vss 0.2f $ * wire load: 1 um planned route
Cw_nr9 nr9 vss 0.2f $ * wire load: 1 um planned route
Cw_nrc nrc vss 0.6f $ * wire load: 3 um planned route
Cw_nb nb vss 1f $ * wire load: 5 um planned route
Cw_outd outd vss 40f $ * wire load: 200 um planned route along one interleave's 7 comparators
.ends kea_clkbuf
