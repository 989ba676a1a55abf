* kea_ctle2: the second CTLE stage, NMOS pair with split tails, Rs || Cs between the sources, rppd loads to vdd
.subckt kea_ctle2 inp inn outp outn vbn vdd vss
* The loads hang from vdd: the stage's whole drop is on them, so they are as large as the output common mode allows.
XRLP vdd outn vss rppd w=2u l=4.123u $ load 571 ohm: 0.66 mA gives 0.38 V, out CM ~0.82 V; with the ADC's ~0.86 pF the output pole sits near 300 MHz
XRLN vdd outp vss rppd w=2u l=4.123u $ load 571 ohm, as XRLP
XMP outn inp sp vss sg13_lv_nmos w=120u l=0.13u ng=12 $ input pair: stage 1's current density at 0.66 mA, gm about 1.5 times stage 1's; min L for speed
XMN outp inn sn vss sg13_lv_nmos w=120u l=0.13u ng=12 $ input pair, as XMP
* The tail must carry the 1010's current into the ADC's sampling caps at the run level, which takes about 0.35 mA a
* side at 500 MHz; at ss -40 C, where the tail is smallest (0.51 mA), that costs 0.4 dB of compression.
XMTP sp vbn vss vss sg13_lv_nmos w=224u l=1u ng=28 $ tail 0.66 mA: 28 fingers of 8/1 um, fourteen times kea_bias's diode MN1; 0.86 mA at ff 1.14 V 125 C keeps the stage under 2 mA
XMTN sn vbn vss vss sg13_lv_nmos w=224u l=1u ng=28 $ tail, as XMTP
XRS sp sn vss rppd w=2u l=3.477u $ Rs 487 ohm: two thirds of stage 1's for 1.5 times its gm, so gm*Rs/2 and the boost stay stage 1's
XCS sp sn cap_cmim w=38.5u l=38.5u $ Cs 2.25 pF: zero near 145 MHz, with stage 1's Cs for the held pulse's first post-cursor
Cw_outp outp vss 10f $ * wire load: 50 um planned route to both T/H inputs
Cw_outn outn vss 10f $ * wire load: 50 um planned route to both T/H inputs
Cw_sp sp vss 4f $ * wire load: 20 um planned route, source to tail and Cs
Cw_sn sn vss 4f $ * wire load: 20 um planned route, source to tail and Cs
.ends kea_ctle2
