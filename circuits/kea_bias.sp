* kea_bias: tail bias for the two CTLE stages. A self-biased Vsg/R reference: the loop M1-M2 holds the source-gate
* voltage of M1 across the rppd RREF, so I = Vsg(M1)/RREF (about 50 uA), independent of VDD to first order. M1 runs at
* a current density high enough that its Vsg rises at the slow-hot corner and falls at the fast-cold corner, partly
* cancelling rppd's +-11 % corner spread. MN1 is the diode of the tail mirror (vbn); each CTLE tail is 18 of its units.
* MS1-MS3 start the loop from its zero-current state and are off once vbn is up.
.subckt kea_bias vbn vdd vss
XRREF vdd na vss rppd w=1u l=41u $ 10.7 kohm: M1's Vsg (~0.54 V) over it gives ~49 uA; W 1 um keeps the ends (70 ohm) minor
XM1 nb na vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ reference device: 3 uA/um puts Vsg (0.54 V at tt) where it tracks rppd's corners; L 0.5 um for CLM
XM2 vbn nb na na sg13_lv_pmos w=80u l=0.5u ng=20 $ follower, own n-well (bulk at source): wide for low Vsg, so nb stays ~0.2 V (MN2 saturated) at ss
XMN1 vbn vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 $ tail-mirror diode: 2 fingers of the 8/1 um unit at 50 uA, the CTLE tails are 36
XMN2 nb vbn vss vss sg13_lv_nmos w=16u l=1u ng=2 $ sinks the reference current from M1 (copy of MN1), closes the loop
XMS1 nb su vss vss sg13_lv_nmos w=0.15u l=4u $ start-up: pulls nb low to turn M2 on from the zero state; weak, L 4 um
XMS2 su vbn vss vss sg13_lv_nmos w=4u l=0.5u $ start-up off switch: vbn up pulls su to vss
XMS3 su vss vdd vdd sg13_lv_pmos w=0.15u l=40u $ start-up pull-up, about 0.15 uA (W/L 0.15/40 um)
Cw_vbn vbn vss 40f $ * wire load: 200 um planned route to both CTLE stages
Cw_na na vss 2f $ * wire load: 10 um planned route
Cw_nb nb vss 2f $ * wire load: 10 um planned route
Cw_su su vss 1f $ * wire load: 5 um planned route
.ends kea_bias
