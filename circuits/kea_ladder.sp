* kea_ladder: reference ladder of the flash ADC, one rppd string from vdd to vss centred on vcm.
*
* Taps every 25 mV x g around vcm, g = gain of kea_th into its 7 comparators, so that
* comparator i (0..6) sees refp_i - refn_i = (i-3) x 50 mV x g at the held node, i.e. a threshold of
* (i-3) x 50 mV at the T/H input. refp_i = vcm + (i-3) x 25 mV x g, refn_i = vcm - (i-3) x 25 mV x g,
* so refp_i and refn_(6-i) are one tap; refp3 = refn3 = vcm.
*
* SIZING CHOICE g = 1.111: the reference difference a comparator needs for each volt at the T/H input,
* measured through the drawn kea_th and kea_cmp by the adc bench at tt, where a ladder for 1.516 put the
* thresholds at -222.9 ... +196.4 mV with a fitted gain of 1.110. The schematics without the reference-gate
* reservoirs needed 1.91, as the strobe's kick on loosely held reference gates weighed the reference at ~0.77.
* Realised: a tap step of 9/16 U in a 24.3125 U string, 43.22 steps across VDD, step = 27.8 mV at 1.20 V.
* For another g, the string is 2 x 9/16 U x VDD / (g x 50 mV), and the sections below refp0 and above
* refp6 keep vcm near 0.70 V.
*
* Ratiometric by construction: every resistor is the same rppd unit (w=4u l=3.64u, ~254 ohm with the
* two 35 ohm.um/W ends counted) in series or in parallel (m = 2, 4, 8, 16), so each tap is an exact
* fraction of VDD whatever the sheet resistance, the end resistance and their temperature
* coefficients do. In units U:
*   vss -> refp0 : 12 U + U/2 = 12.5 U
*   refp0 .. refp6: six steps of U/2 + U/16 = 9/16 U each
*   refp6 -> vdd : 8 U + U/4 + U/8 + U/16 = 8.4375 U
*   vcm = refp3 tap = 14.1875/24.3125 VDD = 0.7003 V at 1.20 V.
* String: 24.3125 U ~ 6.18 kohm, 0.194 mA at tt: <= 0.4 mA at every corner.
* Charge budget (design review R9): 2 pF MIM from each tap to vss, 10 pF on vcm (vcm also feeds
* both T/H bottom-plate switches), and 2 pF across each symmetric tap pair (refp_i to refn_i);
* area carried: 6 x 2 pF + 3 x 2 pF + 10 pF = 28 pF of MIM, ~18,700 um2 (architecture carried
* ~14 pF: this is twice that).
.subckt kea_ladder refp0 refp1 refp2 refp3 refp4 refp5 refp6 refn0 refn1 refn2 refn3 refn4 refn5 refn6 vcm vdd vss

* ---- bottom section, vss to refp0: 12.5 U ----
XRb1 nb1 vss vss rppd w=4u l=3.64u $ ladder unit U: 4 um wide so the 35 ohm.um/W ends stay fixed fractions; 254 ohm a unit, 0.194 mA through the string
XRb2 nb2 nb1 vss rppd w=4u l=3.64u $ ladder unit U
XRb3 nb3 nb2 vss rppd w=4u l=3.64u $ ladder unit U
XRb4 nb4 nb3 vss rppd w=4u l=3.64u $ ladder unit U
XRb5 nb5 nb4 vss rppd w=4u l=3.64u $ ladder unit U
XRb6 nb6 nb5 vss rppd w=4u l=3.64u $ ladder unit U
XRb7 nb7 nb6 vss rppd w=4u l=3.64u $ ladder unit U
XRb8 nb8 nb7 vss rppd w=4u l=3.64u $ ladder unit U
XRb9 nb9 nb8 vss rppd w=4u l=3.64u $ ladder unit U
XRb10 nb10 nb9 vss rppd w=4u l=3.64u $ ladder unit U
XRb11 nb11 nb10 vss rppd w=4u l=3.64u $ ladder unit U
XRb12 nb12 nb11 vss rppd w=4u l=3.64u $ ladder unit U
XRb13 refp0 nb12 vss rppd w=4u l=3.64u m=2 $ U/2: 2 units in parallel

XRs1a m1 refp0 vss rppd w=4u l=3.64u m=2 $ tap step, first part: U/2
XRs1b refp1 m1 vss rppd w=4u l=3.64u m=16 $ tap step, second part: U/16, so a step is 9/16 U (27.8 mV at 1.20 V)
XRs2a m2 refp1 vss rppd w=4u l=3.64u m=2 $ tap step, first part: U/2
XRs2b refp2 m2 vss rppd w=4u l=3.64u m=16 $ tap step, second part: U/16, so a step is 9/16 U (27.8 mV at 1.20 V)
XRs3a m3 refp2 vss rppd w=4u l=3.64u m=2 $ tap step, first part: U/2
XRs3b vcm m3 vss rppd w=4u l=3.64u m=16 $ tap step, second part: U/16, so a step is 9/16 U (27.8 mV at 1.20 V)
XRs4a m4 vcm vss rppd w=4u l=3.64u m=2 $ tap step, first part: U/2
XRs4b refp4 m4 vss rppd w=4u l=3.64u m=16 $ tap step, second part: U/16, so a step is 9/16 U (27.8 mV at 1.20 V)
XRs5a m5 refp4 vss rppd w=4u l=3.64u m=2 $ tap step, first part: U/2
XRs5b refp5 m5 vss rppd w=4u l=3.64u m=16 $ tap step, second part: U/16, so a step is 9/16 U (27.8 mV at 1.20 V)
XRs6a m6 refp5 vss rppd w=4u l=3.64u m=2 $ tap step, first part: U/2
XRs6b refp6 m6 vss rppd w=4u l=3.64u m=16 $ tap step, second part: U/16, so a step is 9/16 U (27.8 mV at 1.20 V)

XRt1 nt1 refp6 vss rppd w=4u l=3.64u $ ladder unit U
XRt2 nt2 nt1 vss rppd w=4u l=3.64u $ ladder unit U
XRt3 nt3 nt2 vss rppd w=4u l=3.64u $ ladder unit U
XRt4 nt4 nt3 vss rppd w=4u l=3.64u $ ladder unit U
XRt5 nt5 nt4 vss rppd w=4u l=3.64u $ ladder unit U
XRt6 nt6 nt5 vss rppd w=4u l=3.64u $ ladder unit U
XRt7 nt7 nt6 vss rppd w=4u l=3.64u $ ladder unit U
XRt8 nt8 nt7 vss rppd w=4u l=3.64u $ ladder unit U
XRt9 nt9 nt8 vss rppd w=4u l=3.64u m=4 $ U/4: 4 units in parallel
XRt10 nt10 nt9 vss rppd w=4u l=3.64u m=8 $ U/8: 8 units in parallel
XRt11 vdd nt10 vss rppd w=4u l=3.64u m=16 $ U/16: 16 units in parallel

Rr_n6 refn6 refp0 2 $ route tap to the refn6 bus: ~40 um of 2 um Metal2 (~0.1 ohm/sq); no DC current flows
Rr_n5 refn5 refp1 2 $ route tap to the refn5 bus, as Rr_n6
Rr_n4 refn4 refp2 2 $ route tap to the refn4 bus, as Rr_n6
Rr_p3 refp3 vcm 2 $ route centre tap to the refp3 bus, as Rr_n6
Rr_n3 refn3 vcm 2 $ route centre tap to the refn3 bus, as Rr_n6
Rr_n2 refn2 refp4 2 $ route tap to the refn2 bus, as Rr_n6
Rr_n1 refn1 refp5 2 $ route tap to the refn1 bus, as Rr_n6
Rr_n0 refn0 refp6 2 $ route tap to the refn0 bus, as Rr_n6

* ---- tap reservoirs: kickback charge budget (design review R9) ----
XC0 refp0 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF at 1.5 fF/um2: >= 2 pF a tap, 5 fC of kickback moves it <= 2.5 mV before the string spreads it
XC1 refp1 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF tap reservoir, as XC0
XC2 refp2 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF tap reservoir, as XC0
XC4 refp4 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF tap reservoir, as XC0
XC5 refp5 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF tap reservoir, as XC0
XC6 refp6 vss cap_cmim w=36.5u l=36.5u $ 2.0 pF tap reservoir, as XC0
* differential reservoirs between the two taps of one comparator's pair: a decision-dependent kick
* is differential across refp_i / refn_i, and a floating MIM holds that difference like 4 pF to
* ground at each end would; with them the ladder bench's mixed pattern leaves 0.41 mV at the next
* strobe instead of 0.82 mV
XF06 refp0 refp6 cap_cmim w=36.5u l=36.5u $ 2.0 pF across comparator 0's and 6's pair (taps -3, +3)
XF15 refp1 refp5 cap_cmim w=36.5u l=36.5u $ 2.0 pF across comparator 1's and 5's pair (taps -2, +2)
XF24 refp2 refp4 cap_cmim w=36.5u l=36.5u $ 2.0 pF across comparator 2's and 4's pair (taps -1, +1)
XCm1 vcm vss cap_cmim w=57.8u l=57.8u $ 5.0 pF: half of the >= 10 pF on vcm (T/H bottom plates and refp3/refn3)
XCm2 vcm vss cap_cmim w=57.8u l=57.8u $ 5.0 pF: second half of the vcm reservoir (one plate <= 75 um a side)

* ---- wire loads (0.2 fF/um of planned route) ----
Cw_nb1 nb1 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb2 nb2 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb3 nb3 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb4 nb4 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb5 nb5 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb6 nb6 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb7 nb7 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb8 nb8 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb9 nb9 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb10 nb10 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb11 nb11 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nb12 nb12 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt1 nt1 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt2 nt2 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt3 nt3 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt4 nt4 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt5 nt5 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt6 nt6 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt7 nt7 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt8 nt8 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt9 nt9 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_nt10 nt10 vss 0.8f $ * wire load: 4 um planned route between string units
Cw_m1 m1 vss 0.8f $ * wire load: 4 um planned route inside a tap step
Cw_m2 m2 vss 0.8f $ * wire load: 4 um planned route inside a tap step
Cw_m3 m3 vss 0.8f $ * wire load: 4 um planned route inside a tap step
Cw_m4 m4 vss 0.8f $ * wire load: 4 um planned route inside a tap step
Cw_m5 m5 vss 0.8f $ * wire load: 4 um planned route inside a tap step
Cw_m6 m6 vss 0.8f $ * wire load: 4 um planned route inside a tap step
Cw_refp0 refp0 vss 60f $ * wire load: 300 um planned route, tap to comparator 0 of both interleaves
Cw_refp1 refp1 vss 60f $ * wire load: 300 um planned route
Cw_refp2 refp2 vss 60f $ * wire load: 300 um planned route
Cw_refp3 refp3 vss 60f $ * wire load: 300 um planned route
Cw_refp4 refp4 vss 60f $ * wire load: 300 um planned route
Cw_refp5 refp5 vss 60f $ * wire load: 300 um planned route
Cw_refp6 refp6 vss 60f $ * wire load: 300 um planned route
Cw_refn0 refn0 vss 60f $ * wire load: 300 um planned route, tap to comparator 0's refn of both interleaves
Cw_refn1 refn1 vss 60f $ * wire load: 300 um planned route
Cw_refn2 refn2 vss 60f $ * wire load: 300 um planned route
Cw_refn3 refn3 vss 60f $ * wire load: 300 um planned route
Cw_refn4 refn4 vss 60f $ * wire load: 300 um planned route
Cw_refn5 refn5 vss 60f $ * wire load: 300 um planned route
Cw_refn6 refn6 vss 60f $ * wire load: 300 um planned route
Cw_vcm vcm vss 100f $ * wire load: 500 um planned route to both T/H bottom-plate switches
.ends kea_ladder
