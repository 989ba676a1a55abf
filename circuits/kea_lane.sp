.subckt kea_lane padp padn clk0 clk180 clk0_e clk180_e cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 clk_adc vddck vdd vss
* trim0..trim27 are interleave A's (comparator i on trim[4i..4i+3], LSB first), trim28..trim55 B's
* front end: the ADC input (kea_th input) is thp/thn
xfe padp padn thp thn vdd vss kea_frontend
* clock buffers, one a bench phase, on their own supply vddck; cX = buffered phase, cXd = its delayed copy for the
* comparators; the early phases have no delayed copy
xck0   clk0     c0    c0d     vddck vss kea_clkbuf
xck180 clk180   c180  c180d   vddck vss kea_clkbuf
xck0e  clk0_e   c0e           vddck vss kea_clkbuf_early
xck180e clk180_e c180e        vddck vss kea_clkbuf_early
* capture clock: qa is captured on clk_adc's fall and qb on its rise, 500 ps + D after each interleave's strobe.
* D (381 / 527 / 278 ps at tt / ss / ff) is long on purpose: a decision within a few mV of threshold took up to
* 852 ps at ss, and the hold rests on the fastest decision, about 180 ps.
xcap   c180d    clk_adc       vddck vss kea_clkdly
* reference ladder shared by both interleaves; vcm is the ADC common mode for the T/H bottom plates
xlad refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6 vcm vdd vss kea_ladder
* interleave A: tracks while clk0 is high, strobed by c180d
xadca thp thn c0 c180 c0e c180e c180d cal vcm refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 vdd vss kea_adc
* interleave B: tracks while clk180 is high, strobed by c0d
xadcb thp thn c180 c0 c180e c0e c0d cal vcm refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6
+ trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 vdd vss kea_adc
.ends kea_lane
