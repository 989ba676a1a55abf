* kea_clkdly: the logic's capture clock, clk180's delayed copy (c180d) delayed once more by about 380 ps at tt.
* The delay sits in two long-channel inverters of small width, so it slows at ss and speeds up at ff with the
* comparator's decision (about 1.4x and 0.7x of tt for both). Four inverters keep c180d's polarity. The delay grows
* by about 1 ps for each fF on out.
.subckt kea_clkdly in out vdd vss

* ---- input ----
XMP1 n1 in vdd vdd sg13_lv_pmos w=1u l=0.13u $ input: about 3 fF on c180d with its route, less than the 10 fF capture load it replaces, so A's strobe keeps its time
XMN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u $ input

* ---- delay ----
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=1.1u l=0.36u $ delay stage: 0.36 um sets about 380 ps at tt and 530 ps at ss, the middle of A's capture window at ss (0.18 um gave 250 and 350 ps)
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.3u l=0.36u $ delay stage: P/N 3.7 puts rise and fall within 10 ps at tt and ff (P/N 2.8 left the fall 26 ps late)
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=1.1u l=0.36u $ delay stage: the output stage's gate is its load and sets most of the delay
XMN3 n3 n2 vss vss sg13_lv_nmos w=0.3u l=0.36u $ delay stage

* ---- output ----
XMP4 out n3 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 $ clk_adc driver: 10 fF of capture flops and 20 fF of route with a sharp edge for the logic's clock gates
XMN4 out n3 vss vss sg13_lv_nmos w=2u l=0.13u $ clk_adc driver: the NMOS at about half the PMOS width, for equal edges

* ---- wire loads (0.2 fF/um of planned route) ----
Cw_in in vss 1f $ * wire load: 5 um planned route from the end of A's comparator row
Cw_n1 n1 vss 0.6f $ * wire load: 3 um planned route
Cw_n2 n2 vss 0.6f $ * wire load: 3 um planned route
Cw_n3 n3 vss 0.6f $ * wire load: 3 um planned route
Cw_out out vss 20f $ * wire load: 100 um planned route to the logic's clk_adc input
.ends kea_clkdly
