.subckt kea_cmp inp inn refp refn clk trim0 trim1 trim2 trim3 cal q qb vdd vss

* INPUT PAIRS AND TAIL
* xa collects the inp and refn-side devices, xb the inn and refp-side devices, so xa falls first, and
* oa with it, when inp - inn > refp - refn; oa falling sets q.
XMt tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tail switch: scaled with the inputs, 4 um fingers
XM1 xa inp tail vss sg13_lv_nmos w=4u l=0.25u $ signal input: 1 um2; 8 um inputs kicked the floating held node to a T/H gain of 0.31
XM2 xb inn tail vss sg13_lv_nmos w=4u l=0.25u $ signal input: matched to XM1
XM3 xb rpg tail vss sg13_lv_nmos w=4u l=0.25u $ reference input (refp side): matched to XM1 so the reference adds one-to-one
XM4 xa rng tail vss sg13_lv_nmos w=4u l=0.25u $ reference input (refn side): matched to XM1

* NMOS LATCH
* Only the NMOS pair regenerates. At 1.14 V an inverter pair near mid-rail barely conducts (Vtn + |Vtp|
* is close to the supply, worst at ss -40 C), so the loads XL1/XL2 (gates at 0 V) hold oa and ob up while
* the NMOS pair works. Each load is turned off by its own output's inverter once that side falls.
XM5 oa ob xa vss sg13_lv_nmos w=2u l=0.13u $ latch NMOS: min L; 3 and 4 um were slower (gate load on the other side)
XM6 ob oa xb vss sg13_lv_nmos w=2u l=0.13u $ latch NMOS: matched to XM5
XL1 oa sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ load: 0.3 um keeps gm(XM5) x r(load) above 1; 0.5 um held oa and ob apart with no decision
XL2 ob sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ load: matched to XL1
XIap sa oa vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ oa inverter: 1.4 um lifts sa sooner than 1 um
XIan sa oa vss vss sg13_lv_nmos w=0.6u l=0.13u $ oa inverter NMOS: trip point below the level the loads hold
XIbp sb ob vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ ob inverter: matched to XIap
XIbn sb ob vss vss sg13_lv_nmos w=0.6u l=0.13u $ ob inverter NMOS: matched to XIan

* RESET
XMr1 oa clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ output precharge: 1 um left oa 50 mV short at ss and a memory of the last decision
XMr2 ob clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ output precharge: matched to XMr1
XMpa xa clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ integrating node precharge: scaled with the trim bank; 0.7 um left -3 mV of hysteresis on it
XMpb xb clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ integrating node precharge: matched to XMpa
XMeq xa clk xb vdd sg13_lv_pmos w=1.5u l=0.13u $ equaliser: xa and xb end the reset equal whichever side fell last

* TRIM BANK
* NMOS varactors (source and drain on the line, bulk vss) stay inverted while the precharged node is
* above Vtn, which covers the integration at every corner. Bit k = 1 (line at vdd) turns its units off,
* xb falls faster and the threshold moves up. xa carries the fixed half: 7 units always on and 8 always
* off, the state of the bank at code 8 (1000), so code 8 balances.
XCb0 trim0 xb trim0 vss sg13_lv_nmos w=0.5u l=0.2u m=1 $ trim LSB unit: 0.5 um for +-35 mV at ss -40 C and the wiring (0.45 um reached 40 mV there); 0.65 um stepped 10.1 mV at tt
XCb1 trim1 xb trim1 vss sg13_lv_nmos w=0.5u l=0.2u m=2 $ trim bit 1: 2 units
XCb2 trim2 xb trim2 vss sg13_lv_nmos w=0.5u l=0.2u m=4 $ trim bit 2: 4 units
XCb3 trim3 xb trim3 vss sg13_lv_nmos w=0.5u l=0.2u m=8 $ trim MSB: 8 units
XCa1 vss xa vss vss sg13_lv_nmos w=0.5u l=0.2u m=7 $ fixed half on xa, always on: the 7 units bits 0-2 leave on at code 8
XCa0 vdd xa vdd vss sg13_lv_nmos w=0.5u l=0.2u m=8 $ fixed half on xa, always off: the 8 units of bit 3 at code 8

* HALF STEP FOR CAL
* kea_cal ends on the largest code whose threshold in cal is below zero, up to a whole step low. A half
* unit on xa that is on only outside cal raises every threshold by half a step after the search, so the
* trimmed threshold lands within half a step of zero.
XCah cal xa cal vss sg13_lv_nmos w=0.25u l=0.2u $ half unit on xa: on at cal 0, off at cal 1
XCbh vss xb vss vss sg13_lv_nmos w=0.25u l=0.2u $ half unit on xb, always on: balances XCah outside cal

* CAL SWITCHES
* cal = 1 switches the refn-side gate to refp, so the reference pair sees zero. Both gates see the same
* two switches in both modes.
XGpn rng cal refn vdd sg13_lv_pmos w=12u l=0.13u $ refn switch (on at cal 0): 12 um; 8 um weighed the reference 0.82 at ss -40 C with revision 4's inputs
XGnn rng cal refp vss sg13_lv_nmos w=1u l=0.13u $ cal switch (on at cal 1): ties the refn-side gate to refp; static, so 1 um
XGpp rpg cal refp vdd sg13_lv_pmos w=12u l=0.13u $ refp switch (on at cal 0): matched to XGpn
XGnp rpg cal refp vss sg13_lv_nmos w=1u l=0.13u $ refp switch (on at cal 1): matched to XGnn
XCrn rng vss cap_cmim w=2u l=2u $ reference gate reservoir: weight 1.06 to 1.03 at ss; 20 fF took ss -40 C to 0.93
XCrp rpg vss cap_cmim w=2u l=2u $ reference gate reservoir: matched to XCrn

* OUTPUT LATCH
* No device gated by oa or ob has q or qb on its drain: the pull-ups are driven two inverters behind.
* A pull-up gated by oa itself loaded oa differently after a 1 and after a 0 and left -2.3 mV of
* hysteresis at tt.
XJap san sa vdd vdd sg13_lv_pmos w=0.22u l=0.13u $ second oa inverter: skewed low so san falls early
XJan san sa vss vss sg13_lv_nmos w=0.8u l=0.13u $ second oa inverter NMOS: 0.8 um pulls XQp's gate down fast
XJbp sbn sb vdd vdd sg13_lv_pmos w=0.22u l=0.13u $ second ob inverter: matched to XJap
XJbn sbn sb vss vss sg13_lv_nmos w=0.8u l=0.13u $ second ob inverter NMOS: matched to XJan
XQp q san vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ q pull-up: drives the 9 fF capture load
XQn q sb vss vss sg13_lv_nmos w=1.5u l=0.13u $ q pull-down on ob's inverter: 1.5 um into the capture load
XRp qb sbn vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ qb pull-up: matched to XQp
XRn qb sa vss vss sg13_lv_nmos w=1.5u l=0.13u $ qb pull-down: matched to XQn
XKqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper: holds q through the reset only
XKqn q qb vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper: weak
XKbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper: weak
XKbn qb q vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper: weak

.ends kea_cmp
