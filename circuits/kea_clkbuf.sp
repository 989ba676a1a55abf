* kea_clkbuf: clock buffer for one bench phase (four in the lane: clk0, clk180, clk0_e, clk180_e).
*
* out  = the buffered phase, same polarity as in: six inverters, in -> n1 -> ne1 -> ne2 -> n2 -> n3 -> out.
* outd = out delayed by d ~ 128 ps for the comparator strobes (clkbuf bench: 126-131 ps at tt, ss, ff): a branch from n1 through an RC delay,
*        n1 -> na -> (rppd string, MOS capacitance) -> nrc -> nb -> outd.
*
* Why d tracks over tt/ss/ff (d must stay within 100-150 ps at every corner): d is the difference of
* two paths from n1. The branch is mostly an RC delay (R = end-heavy rppd, C = gate capacitance), which
* moves only ~+15/-11 % from ss to ff; the main path is five inverter delays, which move ~+39/-26 %.
* The main path is made slower than the branch's three inverters (the two delay stages XMPe*/XMNe*),
* so the inverter part of d is negative and grows at ss as the RC part grows: the two cancel to first
* order. The RC and the delay stages were sized together by a sweep at tt, ss and ff.
*
* Loads planned for (per instance, identical for all four; the lane adds dummies to make them so):
*   out : 60 fF of T/H switch gates (early phases: 30 fF of bottom-plate switch gates + 30 fF dummy)
*         plus the in-cell route Cw_out.
*   outd: 7 comparator clocks x 8 fF + 10 fF (clk_adc, or a 10 fF dummy) = 66 fF (early phases: a
*         66 fF dummy) plus the in-cell route Cw_outd.
* Energy: ~0.70 pJ a cycle at tt with these loads, 2.79 pJ/bit for the four (budget ~2.5: over by 11 %).
.subckt kea_clkbuf in out outd vdd vss

* ---- input stage ----
XMP1 n1 in vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ input inverter: ~4 fF on the bench phase; FO 2 into the main path and the RC driver
XMN1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u $ input inverter: P/N 2.6 throughout the main path, which centres rise against fall over tt/ss/ff

* ---- main path: two delay stages, then a taper to the switch gates ----
* Stages pair up with equal fan-out (1-2: FO 2, 3-4: FO 1.1, 5-6: FO ~3.7), so a rise/fall imbalance of
* one stage is undone by the next at every corner: the pair c0/c180 stays aligned edge to opposite edge.
XMPe1 ne1 n1 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ delay stage: with XMPe2 adds the main-path delay that cancels the RC spread of d (header)
XMNe1 ne1 n1 vss vss sg13_lv_nmos w=1u l=0.13u $ delay stage: FO 2, pairs with the input inverter
XMPe2 ne2 ne1 vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=3 $ delay stage 2: FO 1.1 into the taper, pairs with XMP2
XMNe2 ne2 ne1 vss vss sg13_lv_nmos w=2u l=0.13u $ delay stage 2
XMP2 n2 ne2 vdd vdd sg13_lv_pmos w=5.7u l=0.13u ng=3 $ taper stage 1: FO 1.1 into XMP3/XMN3
XMN2 n2 ne2 vss vss sg13_lv_nmos w=2.2u l=0.13u $ taper stage 1
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=3 $ taper stage 2: FO 3.7 into the output stage, pairs with it
XMN3 n3 n2 vss vss sg13_lv_nmos w=2.4u l=0.13u $ taper stage 2
XMP4 out n3 vdd vdd sg13_lv_pmos w=23.4u l=0.13u ng=10 $ output stage: ~90 fF (gates + route) at ~33 ps 20-80 % edges (tt); 2.5 um fingers cut the drain capacitance
XMN4 out n3 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 $ output stage

* ---- delay branch: RC delay, then a buffer for the comparator clocks ----
XMPa na n1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u $ RC driver: ~1 kohm, small against the ~2.8 kohm string
XMNa na n1 vss vss sg13_lv_nmos w=1u l=0.13u $ RC driver
XRd1 na nr1 vss rppd w=0.5u l=0.5u $ delay resistor unit, ~395 ohm: minimum rppd (Rppd.a, Rppd.e), so its ends (-950 ppm/K) offset the sheet's +10/-10 % corner spread
XRd2 nr1 nr2 vss rppd w=0.5u l=0.5u $ delay resistor unit, as XRd1
XRd3 nr2 nr3 vss rppd w=0.5u l=0.5u $ delay resistor unit, as XRd1
XRd4 nr3 nr4 vss rppd w=0.5u l=0.5u $ delay resistor unit, as XRd1
XRd5 nr4 nr5 vss rppd w=0.5u l=0.5u $ delay resistor unit, as XRd1
XRd6 nr5 nr6 vss rppd w=0.5u l=0.5u $ delay resistor unit, as XRd1
XRd7 nr6 nrc vss rppd w=0.5u l=0.5u $ delay resistor unit: seven set d ~ 128 ps with the capacitance below (swept 6-10)
XMCn vss nrc vss vss sg13_lv_nmos w=1.5u l=1u $ delay capacitance, ~17 fF of gate: on while nrc is high; gate oxide, not MIM, so only -4 % at ss
XMCp vdd nrc vdd vdd sg13_lv_pmos w=1.5u l=1u $ delay capacitance, ~17 fF of gate: on while nrc is low, so the pair is near flat over the swing
XMPb nb nrc vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 $ RC receiver: P/N 1.8 puts its threshold where d rises and falls alike
XMNb nb nrc vss vss sg13_lv_nmos w=2.5u l=0.13u $ RC receiver: 2.5 um sharpens the slow RC edge for the driver
XMPc outd nb vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=7 $ outd driver: ~106 fF (7 comparator clocks + 10 fF + route) at ~50 ps edges (tt)
XMNc outd nb vss vss sg13_lv_nmos w=7u l=0.13u ng=3 $ outd driver

* ---- wire loads (0.2 fF/um of planned route) ----
Cw_n1 n1 vss 1f $ * wire load: 5 um planned route
Cw_ne1 ne1 vss 0.6f $ * wire load: 3 um planned route
Cw_ne2 ne2 vss 0.6f $ * wire load: 3 um planned route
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
Cw_nrc nrc vss 0.6f $ * wire load: 3 um planned route
Cw_nb nb vss 1f $ * wire load: 5 um planned route
Cw_outd outd vss 40f $ * wire load: 200 um planned route along one interleave's 7 comparators
.ends kea_clkbuf
