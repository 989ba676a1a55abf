* kea_cmp: 4-input StrongARM comparator, NAND set/reset latch, 4-bit MOS-varactor offset trim, cal switches.
* Revision 2: 32 devices (the first cut had 58), for the lane's run time, with reservoirs on the reference gates.
*
* Decision: q = 1 when v(inp) - v(inn) > v(refp) - v(refn) (+ offset). clk high = evaluate,
* clk low = reset; the NAND latch holds the last decision while the StrongARM is reset.
* The signal pair (inp/inn) and the reference pair (refp/refn) share the tail and the two
* integrating nodes: xa collects the inp and refn devices, xb the inn and refp devices, so xa
* falls first, and oa with it, when inp - inn > refp - refn; oa low sets q.
* Reset: oa/ob are precharged to vdd; xa/xb are not precharged but follow oa/ob through the
* latch NMOS to about vdd - Vt, and an equaliser makes them equal. Starting the integrating
* nodes at ~0.6 V instead of vdd saves energy and lowers the drain step seen by the inputs.
* Trim: PMOS varactors (bulk vdd, source/drain on the trim port) on xa only. Bit k = 1 puts
* vdd on its source/drain, so the channel inverts once xa falls below vdd - |Vt| and adds
* capacitance to xa: xa falls more slowly and the threshold moves UP. Bit k = 0 (0 V on
* source/drain) leaves the varactor depleted. xb carries the fixed half: 8 units always on and
* 7 units always off, so code 8 is the mid code. The trim ports drive the varactors directly
* (static lines from the logic's flops), so the bank needs no inverters.
* cal = 1: the refn-side gate is switched to refp, so the reference pair sees zero. Each
* reference gate has the same two switches (PMOS on at cal 0, NMOS on at cal 1), so both
* gates see the same series impedance in both modes.
.subckt kea_cmp inp inn refp refn clk trim0 trim1 trim2 trim3 cal q qb vdd vss

* ---- StrongARM core ----
XMt tail clk vss vss sg13_lv_nmos w=8u l=0.13u $ tail switch: min L; 8 um pulls the tail to ~50 mV within 20 ps so the four inputs start integrating at once
XM1 xa inp tail vss sg13_lv_nmos w=4u l=0.25u $ signal input: 4 x 0.25 = 1 um2 for sigma(Vt) 3.9 mV at A_VT 3.9 mV.um; short L for current at ss
XM2 xb inn tail vss sg13_lv_nmos w=4u l=0.25u $ signal input: matched to XM1
XM3 xb rpg tail vss sg13_lv_nmos w=4u l=0.25u $ reference input (refp side): matched to XM1 so the reference adds one-to-one
XM4 xa rng tail vss sg13_lv_nmos w=4u l=0.25u $ reference input (refn side): matched to XM1
XM5 oa ob xa vss sg13_lv_nmos w=2u l=0.13u $ latch NMOS: min L; 2 um regenerates faster than 3.5 um (less self-load on oa/ob)
XM6 ob oa xb vss sg13_lv_nmos w=2u l=0.13u $ latch NMOS: matched to XM5
XM7 oa ob vdd vdd sg13_lv_pmos w=1u l=0.13u $ latch PMOS: min L; 0.5 um slowed the regeneration, wider self-loads oa/ob
XM8 ob oa vdd vdd sg13_lv_pmos w=1u l=0.13u $ latch PMOS: matched to XM7
XMr1 oa clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ output precharge: 2 um restores oa, and xa through XM5, within the low phase; 1 um left 100 mV of memory (anti-hysteresis)
XMr2 ob clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ output precharge: matched to XMr1
XMeq xa clk xb vdd sg13_lv_pmos w=2u l=0.13u $ equaliser: xa and xb end the reset equal, whichever side fell last; 2 um for the varactor load

* ---- trim bank: PMOS varactors, gate on the integrating node, source/drain on the trim port, bulk vdd ----
XCa0 trim0 xa trim0 vdd sg13_lv_pmos w=0.9u l=0.2u m=1 $ trim LSB varactor on xa: unit 0.9 x 0.2 um gives ~4.7 mV a code at tt
XCa1 trim1 xa trim1 vdd sg13_lv_pmos w=0.9u l=0.2u m=2 $ trim bit 1 varactor on xa: 2 units
XCa2 trim2 xa trim2 vdd sg13_lv_pmos w=0.9u l=0.2u m=4 $ trim bit 2 varactor on xa: 4 units
XCa3 trim3 xa trim3 vdd sg13_lv_pmos w=0.9u l=0.2u m=8 $ trim MSB varactor on xa: 8 units
XCb1 vdd xb vdd vdd sg13_lv_pmos w=0.9u l=0.2u m=8 $ fixed half on xb, always on: balances code 8 on xa
XCb0 vss xb vss vdd sg13_lv_pmos w=0.9u l=0.2u m=7 $ fixed half on xb, always off: matches the off units on xa at code 8

* ---- cal: each reference gate has a PMOS (on at cal 0) and an NMOS (on at cal 1) ----
XGpn rng cal refn vdd sg13_lv_pmos w=3u l=0.13u $ refn switch (on at cal 0): 3 um so the gate recovers from the strobe's kick within ~20 ps
XGnn rng cal refp vss sg13_lv_nmos w=1u l=0.13u $ cal switch (on at cal 1): ties the refn-side gate to refp; static in cal, so 1 um
XGpp rpg cal refp vdd sg13_lv_pmos w=3u l=0.13u $ refp switch (on at cal 0): matched to XGpn so both gates see the same series impedance
XGnp rpg cal refp vss sg13_lv_nmos w=1u l=0.13u $ refp cal switch (on at cal 1): matched to XGnn
XDn vss rng vss vss sg13_lv_nmos w=4u l=1u $ reference gate reservoir: ~50 fF holds the gate against the strobe's kick, which the 1 um cal switch alone let pump up by ~0.4 V with a memory of the last decision
XDp vss rpg vss vss sg13_lv_nmos w=4u l=1u $ reference gate reservoir: matched to XDn

* ---- NAND set/reset latch: q = NAND(oa, qb), qb = NAND(ob, q) ----
* oa falling lifts q in one stage; the oa/ob-gated NMOS sits at the bottom of each stack, with
* its source on vss and its channel on during reset whatever the state, so oa and ob see the
* same load after a 1 or a 0.
XQp1 q oa vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ set PMOS: lifts q (10 fF) as oa falls; wider only loads oa
XQp2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ hold PMOS: keeps q high through reset; small so qb's load stays light
XQn2 q qb n1 vss sg13_lv_nmos w=2u l=0.13u $ clear NMOS (top): pulls q down once qb rises; 2 um halved the qb-to-q delay of 1 um
XQn1 n1 oa vss vss sg13_lv_nmos w=2u l=0.13u $ clear NMOS (bottom, gate oa): matched to XQn2
XRp1 qb ob vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ set PMOS of qb: matched to XQp1
XRp2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ hold PMOS of qb: matched to XQp2
XRn2 qb q n2 vss sg13_lv_nmos w=2u l=0.13u $ clear NMOS of qb (top): matched to XQn2
XRn1 n2 ob vss vss sg13_lv_nmos w=2u l=0.13u $ clear NMOS of qb (bottom, gate ob): matched to XQn1

.ends kea_cmp
