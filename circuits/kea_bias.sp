* kea_bias: tail bias for both CTLE stages, the sum of a Vsg/R reference and a constant-gm (beta-multiplier) one
* The flat Vsg/R current alone lets gm*R fall by 1.7 dB a stage from cold to hot; the half in proportion to
* kT/(q*R) holds the pair's gm*R, so the run level at the ADC input holds over temperature and resistor corners.
.subckt kea_bias vbn vdd vss
XRREF vdd na vss rppd w=1u l=82.04u $ 21.4 kohm: M1's Vsg over it sets the flat half, about 25 uA
XM1 nb na vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ reference device; fingers of 4 um (a wider finger shows a higher Vth in the kit's model)
XM2 vbn nb na na sg13_lv_pmos w=80u l=0.5u ng=20 $ follower, own n-well (bulk at source): wide for low Vsg, so nb keeps MN2 saturated at ss
XMN1 vbn vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 $ tail-mirror diode: both halves, about 47 uA; a tail of stage 1 is 9 of its 2-finger units, of stage 2 14
XMN2 nb vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 $ copies MN1's current into M1, which closes the Vsg/R loop
XMS1 nb su vss vss sg13_lv_nmos w=0.15u l=4u $ start-up: pulls nb low to turn M2 on from the zero state; weak, L 4 um
XMS2 su vbn vss vss sg13_lv_nmos w=4u l=0.5u $ start-up off switch: vbn up pulls su to vss
XMS3 su vss vdd vdd sg13_lv_pmos w=0.15u l=40u $ start-up pull-up, about 0.15 uA
XMNA pa pa vss vss sg13_lv_nmos w=16u l=1u ng=2 $ beta multiplier: weak inversion at about 22 uA
XMNB pb pa sb vss sg13_lv_nmos w=64u l=1u ng=8 $ four times MNA: n*kT/q*ln(4), about 46 mV at 25 C, falls across RB
XRB sb vss vss rppd w=2u l=25.12u $ 3.3 kohm: about 22 uA at tt, in proportion to kT/(q*R)
XMPB pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ PMOS mirror diode of the beta multiplier
XMPA pa pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ feeds MNA, 1:1
XMPC vbn pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ adds the constant-gm half into MN1, 1:1
XMS4 pb sq vss vss sg13_lv_nmos w=0.15u l=4u $ start-up of the beta multiplier, as MS1
XMS5 sq pa vss vss sg13_lv_nmos w=4u l=0.5u $ its off switch: pa up pulls sq to vss
XMS6 sq vss vdd vdd sg13_lv_pmos w=0.15u l=40u $ its pull-up, about 0.15 uA
Cw_vbn vbn vss 40f $ * wire load: 200 um planned route to both CTLE stages
Cw_na na vss 2f $ * wire load: 10 um planned route
Cw_nb nb vss 2f $ * wire load: 10 um planned route
Cw_su su vss 1f $ * wire load: 5 um planned route
Cw_pa pa vss 2f $ * wire load: 10 um planned route
Cw_pb pb vss 2f $ * wire load: 10 um planned route
Cw_sb sb vss 2f $ * wire load: 10 um planned route
Cw_sq sq vss 1f $ * wire load: 5 um planned route
.ends kea_bias
