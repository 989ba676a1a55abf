* kea_clkbuf_early: clock buffer of an early phase (clk0_e, clk180_e) for the T/H bottom-plate switches.
* Four inverters like kea_clkbuf's main path and sized against it, so the two delays track over corners and the
* early lead stays near the bench's 50 ps.
.subckt kea_clkbuf_early in out vdd vss

XMP1 n1 in vdd vdd sg13_lv_pmos w=0.66u l=0.13u $ input: about 2 fF on the bench phase; smaller than kea_clkbuf's, whose n1 also drives the delay branch
XMN1 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u $ input
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=1.54u l=0.13u $ small on purpose, as kea_clkbuf's n2: together they set the early lead
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.7u l=0.13u $ the inverter's NMOS at about half the PMOS width, for equal edges
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=3.52u l=0.13u ng=2 $ taper into the output stage, FO 4
XMN3 n3 n2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ the inverter's NMOS at about half the PMOS width, for equal edges
XMP4 out n3 vdd vdd sg13_lv_pmos w=15.4u l=0.13u ng=7 $ output: about 200 fF (bottom-plate switches and input-switch NAND/NOR of both T/H, route) at FO 5
XMN4 out n3 vss vss sg13_lv_nmos w=7u l=0.13u ng=3 $ output

* ---- wire loads (0.2 fF/um of planned route) ----
Cw_n1 n1 vss 1f $ * wire load: 5 um planned route
Cw_n2 n2 vss 0.6f $ * wire load: 3 um planned route
Cw_n3 n3 vss 1f $ * wire load: 5 um planned route
Cw_out out vss 30f $ * wire load: 150 um planned route to the switch gates of both T/H
.ends kea_clkbuf_early
