* kea_adc: one ADC interleave, the bottom-plate track-and-hold and its seven comparators (parent;
* .included by decks, never listed as a cell; it instantiates the leaves by name).
* Comparator i compares the held difference v(thp) - v(thn) with refp_i - refn_i and drives
* thermometer bit q_i; it takes trim[4i..4i+3], LSB first. clk/clkb/clk_e/clk_eb are the T/H's
* buffered phases, cmpclk the comparators' strobe (the buffered clock's delayed copy).
.subckt kea_adc inp inn clk clkb clk_e clk_eb cmpclk cal vcm
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ q0 q1 q2 q3 q4 q5 q6 vdd vss
xth inp inn thp thn vcm clk clkb clk_e clk_eb cal vdd vss kea_th
xc0 thp thn refp0 refn0 cmpclk trim0 trim1 trim2 trim3 cal q0 qb0 vdd vss kea_cmp
xc1 thp thn refp1 refn1 cmpclk trim4 trim5 trim6 trim7 cal q1 qb1 vdd vss kea_cmp
xc2 thp thn refp2 refn2 cmpclk trim8 trim9 trim10 trim11 cal q2 qb2 vdd vss kea_cmp
xc3 thp thn refp3 refn3 cmpclk trim12 trim13 trim14 trim15 cal q3 qb3 vdd vss kea_cmp
xc4 thp thn refp4 refn4 cmpclk trim16 trim17 trim18 trim19 cal q4 qb4 vdd vss kea_cmp
xc5 thp thn refp5 refn5 cmpclk trim20 trim21 trim22 trim23 cal q5 qb5 vdd vss kea_cmp
xc6 thp thn refp6 refn6 cmpclk trim24 trim25 trim26 trim27 cal q6 qb6 vdd vss kea_cmp
* ---- wire loads (0.2 fF/um of planned route) ----
Cw_thp thp vss 8f $ * wire load: 40 um planned route, T/H output along the bank of seven comparators
Cw_thn thn vss 8f $ * wire load: 40 um planned route
Cw_qb0 qb0 vss 1f $ * wire load: 5 um planned route, unused complementary output
Cw_qb1 qb1 vss 1f $ * wire load: 5 um planned route, unused complementary output
Cw_qb2 qb2 vss 1f $ * wire load: 5 um planned route, unused complementary output
Cw_qb3 qb3 vss 1f $ * wire load: 5 um planned route, unused complementary output
Cw_qb4 qb4 vss 1f $ * wire load: 5 um planned route, unused complementary output
Cw_qb5 qb5 vss 1f $ * wire load: 5 um planned route, unused complementary output
Cw_qb6 qb6 vss 1f $ * wire load: 5 um planned route, unused complementary output
.ends kea_adc
