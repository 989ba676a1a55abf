* kea_ctle: one continuous-time linear equaliser stage. NMOS differential pair with split tails (one per side),
* source degeneration Rs || Cs between the two sources, rppd loads. DC gain ~ gm*RL/(1 + gm*Rs/2); the zero at
* 1/(2*pi*Rs*Cs) lifts the gain towards gm*RL above it. Input common mode 0.80 V (pads, or the stage before),
* output common mode VDD - I*RL ~ 0.80 V, so two stages cascade directly. Tails mirror kea_bias's vbn (1:18).
.subckt kea_ctle inp inn outp outn vbn vdd vss
XRLP vdd outn vss rppd w=3u l=4.8u $ load 438 ohm: 0.88 mA drops 0.39 V (output CM 0.81 V); W 3 um for 0.3 mA/um
XRLN vdd outp vss rppd w=3u l=4.8u $ load 438 ohm, as XRLP
XMP outn inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8 $ input pair: gm ~11 mS at 0.88 mA (gm*RL ~4.8 caps the peaking), 10 um fingers, min L for speed
XMN outp inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8 $ input pair, as XMP
XMTP sp vbn vss vss sg13_lv_nmos w=288u l=1u ng=36 $ tail 0.88 mA: 36 units of kea_bias's 8/1 um diode finger; Vdsat ~0.15 V under the 0.26 V source
XMTN sn vbn vss vss sg13_lv_nmos w=288u l=1u ng=36 $ tail, as XMTP
XRS sp sn vss rppd w=2u l=7u $ Rs 945 ohm: DC gain ~ -2.2 dB (gm*Rs/2 ~ 5.2), inside -3...0 dB at all corners
XCS sp sn cap_cmim w=32u l=32u $ Cs 1.54 pF: zero at 1/(2*pi*Rs*Cs) ~ 110 MHz; peaking 7.9-9.9 dB at 500 MHz over corners (>= 7)
Cw_outp outp vss 10f $ * wire load: 50 um planned route to the next stage or the T/H
Cw_outn outn vss 10f $ * wire load: 50 um planned route to the next stage or the T/H
Cw_sp sp vss 4f $ * wire load: 20 um planned route, source to tail and Cs
Cw_sn sn vss 4f $ * wire load: 20 um planned route, source to tail and Cs
.ends kea_ctle
