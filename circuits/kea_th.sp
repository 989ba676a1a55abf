.subckt kea_th inp inn outp outn vcm clk clkb clk_e clk_eb cal vdd vss

* ---- sampling capacitors ----
* The input-side plate (MINUS, the Metal5 plate with the larger parasitic) is ap / an; the other plate is the
* output, crossed, because the redistribution in hold inverts: outp - outn = +Cs/(Cs + Cp) x the sampled input.
XCsp outn ap cap_cmim w=14.14u l=14.14u $ Cs p side: 300 fF, top of the 200-300 fF budget for gain into 7 comparators (Cs/(Cs+Cp))
XCsn outp an cap_cmim w=14.14u l=14.14u $ Cs n side: matched to XCsp

* ---- input switches (open in hold and in cal) ----
XMip ap gin_p inp inp sg13_lv_pmos w=80u l=0.13u ng=16 $ input switch PMOS: 86 ohm at 0.7 V, ss (6.7 kohm.um, n-well on the input, no body effect), with the bottom-plate switch >2 GHz at ss; 5 um fingers
XMin ap gin_n inp vss sg13_lv_nmos w=4u l=0.13u $ input switch NMOS: conducts at tt/ff and below 0.65 V; small, it adds little above 0.7 V at ss
XMip2 an gin_p inn inn sg13_lv_pmos w=80u l=0.13u ng=16 $ input switch PMOS n side: matched to XMip
XMin2 an gin_n inn vss sg13_lv_nmos w=4u l=0.13u $ input switch NMOS n side: matched to XMin

* ---- bottom-plate switches (the sampling instant), gates straight from the buffered early phases ----
* clk_e falls and floats the output plates: that is the sampling instant. The input switches open one gate delay
* later and the hold switch closes on clk about 50 ps after, break before make on both edges. The PMOS carries the
* current at vcm (0.70 V), where an NMOS at ss hardly conducts; its n-well sits at vcm.
XMbd outn clk_eb outp vcm sg13_lv_pmos w=42u l=0.13u ng=7 $ differential bottom-plate switch PMOS: 175 ohm at 0.7 V, ss = 87 ohm a side; n-well at vcm; odd ng so both plates see the same junction (no offset from its injection)
XMbdn outn clk_e outp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ differential bottom-plate switch NMOS: conducts at tt/ff only; small, its junction loads the floating node
XMbcp outn clk_eb vcm vcm sg13_lv_pmos w=6u l=0.13u ng=2 $ common-mode switch PMOS p side: 1.1 kohm at ss, the common mode settles over the 450 ps track
XMbcn outn clk_e vcm vss sg13_lv_nmos w=1u l=0.13u $ common-mode switch NMOS p side: minimum, CMOS for tt/ff
XMbcp2 outp clk_eb vcm vcm sg13_lv_pmos w=6u l=0.13u ng=2 $ common-mode switch PMOS n side: matched to XMbcp
XMbcn2 outp clk_e vcm vss sg13_lv_nmos w=1u l=0.13u $ common-mode switch NMOS n side: matched to XMbcn

* ---- hold switch joining the input-side plates, gates straight from the buffered phases ----
XMhp ap clk an vdd sg13_lv_pmos w=36u l=0.13u ng=9 $ hold switch PMOS: ~160 ohm at 0.8 V, ss; tau ~ 16 ps on ~150 fF a node, settled to 2 mV before the strobe; odd ng, symmetric
XMhn ap clkb an vss sg13_lv_nmos w=4u l=0.13u ng=1 $ hold switch NMOS: conducts only at the low end of the common-mode range and at tt/ff; small

* ---- cal switches: tie ap, an to vcm ----
* In cal the input switches stay open and every comparator sees zero while the hold switch keeps running.
XMcp ap calb vcm vdd sg13_lv_pmos w=2u l=0.13u $ cal switch PMOS: static, settles over many cycles of cal; minimum junction on ap
XMcn ap cal vcm vss sg13_lv_nmos w=1u l=0.13u $ cal switch NMOS: minimum
XMcp2 an calb vcm vdd sg13_lv_pmos w=2u l=0.13u $ cal switch PMOS n side: matched to XMcp
XMcn2 an cal vcm vss sg13_lv_nmos w=1u l=0.13u $ cal switch NMOS n side: matched to XMcn

* ---- input-switch drivers: the input switch tracks only while clk_e and clk are both high and cal is low ----
* It opens one gate delay after the sampling edge (clk_e falls), so always after the bottom-plate switch
* and before the hold switch closes on clk (~50 ps later); it closes one gate delay after clk rises,
* after the hold switch has opened. cal keeps it open.
XIcp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ cal inverter: static, minimum
XIcn calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ cal inverter: static, minimum
* gin_p = NAND3(clk_e, clk, calb): input PMOS gates, load 2 x 80 um ~230 fF
XAp1 gin_p clk_e vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ NAND pull-up on clk_e: opens the input switch ~40 ps (ss) after the sampling edge, before clk closes the hold switch
XAp2 gin_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ NAND pull-up on clk: only holds gin_p high between clk_e and clk rising
XAp3 gin_p calb vdd vdd sg13_lv_pmos w=1u l=0.13u $ NAND pull-up (cal): static
XAn1 gin_p clk ai1 vss sg13_lv_nmos w=20u l=0.13u ng=4 $ NAND stack, clk (last to rise) next to the output: closes the input switch ~60 ps after clk rises
XAn2 ai1 clk_e ai2 vss sg13_lv_nmos w=20u l=0.13u ng=4 $ NAND stack
XAn3 ai2 calb vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ NAND stack, static gate: wide so it costs the clock pins nothing
* gin_n = NOR3(clk_eb, clkb, cal): input NMOS gates, load 2 x 4 um ~12 fF
XBp3 bi2 cal vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ NOR stack (cal): static
XBp2 bi1 clk_eb bi2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ NOR stack
XBp1 gin_n clkb bi1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ NOR stack, clkb (last to fall) next to the output: ~40 ps into 20 fF
XBn1 gin_n clk_eb vss vss sg13_lv_nmos w=2u l=0.13u $ NOR pull-down on clk_eb: opens the input NMOS with the PMOS
XBn2 gin_n clkb vss vss sg13_lv_nmos w=1u l=0.13u $ NOR pull-down on clkb: holds gin_n low until clk rises
XBn3 gin_n cal vss vss sg13_lv_nmos w=1u l=0.13u $ NOR pull-down (cal): static

.ends kea_th
