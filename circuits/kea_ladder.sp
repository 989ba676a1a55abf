.subckt kea_ladder refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6 vcm vdd vss

* Every resistor is one rppd unit U (4 x 3.64 um, ~254 ohm with its ends), alone or m in parallel, so each
* tap is an exact fraction of VDD whatever the sheet, the ends and their temperature coefficients do.
* The references are centred on their own tap, refp3, at the held common mode. The comparators kick the
* floating held nodes about 0.23 V above vcm, and vcm stays at 0.70 V, where kea_th's switches conduct.

* ---- vss to vcm: 15.9375 U ----
XRb1 nb1 vss vss rppd w=4u l=3.64u $ unit U: 4 um wide so the 35 ohm.um/W ends stay a fixed share of every unit
XRb2 nb2 nb1 vss rppd w=4u l=3.64u $ unit U
XRb3 nb3 nb2 vss rppd w=4u l=3.64u $ unit U
XRb4 nb4 nb3 vss rppd w=4u l=3.64u $ unit U
XRb5 nb5 nb4 vss rppd w=4u l=3.64u $ unit U
XRb6 nb6 nb5 vss rppd w=4u l=3.64u $ unit U
XRb7 nb7 nb6 vss rppd w=4u l=3.64u $ unit U
XRb8 nb8 nb7 vss rppd w=4u l=3.64u $ unit U
XRb9 nb9 nb8 vss rppd w=4u l=3.64u $ unit U
XRb10 nb10 nb9 vss rppd w=4u l=3.64u $ unit U
XRb11 nb11 nb10 vss rppd w=4u l=3.64u $ unit U
XRb12 nb12 nb11 vss rppd w=4u l=3.64u $ unit U
XRb13 nb13 nb12 vss rppd w=4u l=3.64u $ unit U
XRb14 nb14 nb13 vss rppd w=4u l=3.64u $ unit U
XRb15 nb15 nb14 vss rppd w=4u l=3.64u $ unit U
XRb16 nb16 nb15 vss rppd w=4u l=3.64u m=2 $ U/2
XRb17 nb17 nb16 vss rppd w=4u l=3.64u m=4 $ U/4
XRb18 nb18 nb17 vss rppd w=4u l=3.64u m=8 $ U/8
XRb19 vcm nb18 vss rppd w=4u l=3.64u m=16 $ U/16: vcm = 15.9375/27.3125 VDD, 0.700 V at 1.20 V, where kea_th's switches were sized

* ---- vcm to refp0: 4.328125 U ----
XRm1 nm1 vcm vss rppd w=4u l=3.64u $ unit U
XRm2 nm2 nm1 vss rppd w=4u l=3.64u $ unit U
XRm3 nm3 nm2 vss rppd w=4u l=3.64u $ unit U
XRm4 nm4 nm3 vss rppd w=4u l=3.64u $ unit U
XRm5 nm5 nm4 vss rppd w=4u l=3.64u m=4 $ U/4
XRm6 nm6 nm5 vss rppd w=4u l=3.64u m=16 $ U/16
XRm7 refp0 nm6 vss rppd w=4u l=3.64u m=64 $ U/64: refp3 = 21.0625/27.3125 VDD, 0.925 V at 1.20 V, the held common mode at the strobe at tt

* ---- tap steps: 17/64 U each ----
XRs1a ns1a refp0 vss rppd w=4u l=3.64u m=4 $ tap step U/4 + U/64: 11.7 mV at 1.20 V, fitted for 400 mVppd at tt on the schematics (gain 0.47); 436 mVppd drawn
XRs1b refp1 ns1a vss rppd w=4u l=3.64u m=64 $ tap step, U/64
XRs2a ns2a refp1 vss rppd w=4u l=3.64u m=4 $ tap step, U/4
XRs2b refp2 ns2a vss rppd w=4u l=3.64u m=64 $ tap step, U/64
XRs3a ns3a refp2 vss rppd w=4u l=3.64u m=4 $ tap step, U/4
XRs3b refp3 ns3a vss rppd w=4u l=3.64u m=64 $ tap step, U/64
XRs4a ns4a refp3 vss rppd w=4u l=3.64u m=4 $ tap step, U/4
XRs4b refp4 ns4a vss rppd w=4u l=3.64u m=64 $ tap step, U/64
XRs5a ns5a refp4 vss rppd w=4u l=3.64u m=4 $ tap step, U/4
XRs5b refp5 ns5a vss rppd w=4u l=3.64u m=64 $ tap step, U/64
XRs6a ns6a refp5 vss rppd w=4u l=3.64u m=4 $ tap step, U/4
XRs6b refp6 ns6a vss rppd w=4u l=3.64u m=64 $ tap step, U/64

* ---- refp6 to vdd: 5.453125 U ----
XRt1 nt1 refp6 vss rppd w=4u l=3.64u $ unit U
XRt2 nt2 nt1 vss rppd w=4u l=3.64u $ unit U
XRt3 nt3 nt2 vss rppd w=4u l=3.64u $ unit U
XRt4 nt4 nt3 vss rppd w=4u l=3.64u $ unit U
XRt5 nt5 nt4 vss rppd w=4u l=3.64u $ unit U
XRt6 nt6 nt5 vss rppd w=4u l=3.64u m=4 $ U/4
XRt7 nt7 nt6 vss rppd w=4u l=3.64u m=8 $ U/8
XRt8 nt8 nt7 vss rppd w=4u l=3.64u m=16 $ U/16
XRt9 vdd nt8 vss rppd w=4u l=3.64u m=64 $ U/64: string 27.3125 U, ~6.9 kohm, 0.17 mA at tt

* ---- routes to the refn buses ----
Rr_n0 refn0 refp6 2 $ ~40 um of 2 um Metal2; no DC current
Rr_n1 refn1 refp5 2 $ route
Rr_n2 refn2 refp4 2 $ route
Rr_n3 refn3 refp3 2 $ route
Rr_n4 refn4 refp2 2 $ route
Rr_n5 refn5 refp1 2 $ route
Rr_n6 refn6 refp0 2 $ route

* ---- tap reservoirs (design review R9) ----
XC0 refp0 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF: 5 fC of kickback moves a tap <= 2.5 mV before the string spreads it
XC1 refp1 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
XC2 refp2 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
XC3 refp3 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
XC4 refp4 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
XC5 refp5 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
XC6 refp6 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF
* A decision-dependent kick is differential across a comparator's pair, and a floating MIM across the
* pair holds that difference as 4 pF to ground at each end would.
XF06 refp0 refp6 cap_cmim w=36.5u l=36.5u $ 2.0 pF across the pair of comparators 0 and 6
XF15 refp1 refp5 cap_cmim w=36.5u l=36.5u $ 2.0 pF across the pair of comparators 1 and 5
XF24 refp2 refp4 cap_cmim w=36.5u l=36.5u $ 2.0 pF across the pair of comparators 2 and 4
XCm1 vcm vss cap_cmim w=57.8u l=57.8u $ 5.0 pF: both T/H bottom-plate switch banks
XCm2 vcm vss cap_cmim w=57.8u l=57.8u $ 5.0 pF: one plate <= 75 um a side
* 7 x 2 + 3 x 2 + 10 pF = 30 pF of MIM, ~20,000 um2

* ---- wire loads (0.2 fF/um of planned route) ----
Cw_nb1 nb1 vss 0.8f $ * wire load: 4 um between string units
Cw_nb2 nb2 vss 0.8f $ * wire load: 4 um between string units
Cw_nb3 nb3 vss 0.8f $ * wire load: 4 um between string units
Cw_nb4 nb4 vss 0.8f $ * wire load: 4 um between string units
Cw_nb5 nb5 vss 0.8f $ * wire load: 4 um between string units
Cw_nb6 nb6 vss 0.8f $ * wire load: 4 um between string units
Cw_nb7 nb7 vss 0.8f $ * wire load: 4 um between string units
Cw_nb8 nb8 vss 0.8f $ * wire load: 4 um between string units
Cw_nb9 nb9 vss 0.8f $ * wire load: 4 um between string units
Cw_nb10 nb10 vss 0.8f $ * wire load: 4 um between string units
Cw_nb11 nb11 vss 0.8f $ * wire load: 4 um between string units
Cw_nb12 nb12 vss 0.8f $ * wire load: 4 um between string units
Cw_nb13 nb13 vss 0.8f $ * wire load: 4 um between string units
Cw_nb14 nb14 vss 0.8f $ * wire load: 4 um between string units
Cw_nb15 nb15 vss 0.8f $ * wire load: 4 um between string units
Cw_nb16 nb16 vss 0.8f $ * wire load: 4 um between string units
Cw_nb17 nb17 vss 0.8f $ * wire load: 4 um between string units
Cw_nb18 nb18 vss 0.8f $ * wire load: 4 um between string units
Cw_nm1 nm1 vss 0.8f $ * wire load: 4 um between string units
Cw_nm2 nm2 vss 0.8f $ * wire load: 4 um between string units
Cw_nm3 nm3 vss 0.8f $ * wire load: 4 um between string units
Cw_nm4 nm4 vss 0.8f $ * wire load: 4 um between string units
Cw_nm5 nm5 vss 0.8f $ * wire load: 4 um between string units
Cw_nm6 nm6 vss 0.8f $ * wire load: 4 um between string units
Cw_ns1a ns1a vss 0.8f $ * wire load: 4 um between string units
Cw_ns2a ns2a vss 0.8f $ * wire load: 4 um between string units
Cw_ns3a ns3a vss 0.8f $ * wire load: 4 um between string units
Cw_ns4a ns4a vss 0.8f $ * wire load: 4 um between string units
Cw_ns5a ns5a vss 0.8f $ * wire load: 4 um between string units
Cw_ns6a ns6a vss 0.8f $ * wire load: 4 um between string units
Cw_nt1 nt1 vss 0.8f $ * wire load: 4 um between string units
Cw_nt2 nt2 vss 0.8f $ * wire load: 4 um between string units
Cw_nt3 nt3 vss 0.8f $ * wire load: 4 um between string units
Cw_nt4 nt4 vss 0.8f $ * wire load: 4 um between string units
Cw_nt5 nt5 vss 0.8f $ * wire load: 4 um between string units
Cw_nt6 nt6 vss 0.8f $ * wire load: 4 um between string units
Cw_nt7 nt7 vss 0.8f $ * wire load: 4 um between string units
Cw_nt8 nt8 vss 0.8f $ * wire load: 4 um between string units
Cw_refp0 refp0 vss 60f $ * wire load: 300 um, tap to comparator 0 of both interleaves
Cw_refp1 refp1 vss 60f $ * wire load: 300 um, tap to comparator 1 of both interleaves
Cw_refp2 refp2 vss 60f $ * wire load: 300 um, tap to comparator 2 of both interleaves
Cw_refp3 refp3 vss 60f $ * wire load: 300 um, tap to comparator 3 of both interleaves
Cw_refp4 refp4 vss 60f $ * wire load: 300 um, tap to comparator 4 of both interleaves
Cw_refp5 refp5 vss 60f $ * wire load: 300 um, tap to comparator 5 of both interleaves
Cw_refp6 refp6 vss 60f $ * wire load: 300 um, tap to comparator 6 of both interleaves
Cw_refn0 refn0 vss 60f $ * wire load: 300 um, refn bus of comparator 0
Cw_refn1 refn1 vss 60f $ * wire load: 300 um, refn bus of comparator 1
Cw_refn2 refn2 vss 60f $ * wire load: 300 um, refn bus of comparator 2
Cw_refn3 refn3 vss 60f $ * wire load: 300 um, refn bus of comparator 3
Cw_refn4 refn4 vss 60f $ * wire load: 300 um, refn bus of comparator 4
Cw_refn5 refn5 vss 60f $ * wire load: 300 um, refn bus of comparator 5
Cw_refn6 refn6 vss 60f $ * wire load: 300 um, refn bus of comparator 6
Cw_vcm vcm vss 100f $ * wire load: 500 um to both T/H
.ends kea_ladder
