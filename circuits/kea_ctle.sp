* kea_ctle: one CTLE stage, NMOS pair with split tails, Rs || Cs between the sources and rppd loads
* The loads hang from a shared resistor RC that carries both tails, so the output common mode stays near 0.8 V.
.subckt kea_ctle inp inn outp outn vbn vdd vss
XRC vdd top vss rppd w=4u l=2.238u $ 163 ohm common-mode drop: 0.85 mA gives 0.14 V, with the loads' 0.23 V out CM ~0.82 V
XRLP top outn vss rppd w=2u l=3.962u $ load 550 ohm: gm*RL ~3.7; with the T/H's 300 fF the output pole sits near 0.8 GHz
XRLN top outp vss rppd w=2u l=3.962u $ load 550 ohm, as XRLP
XMP outn inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8 $ input pair: gm ~6.7 mS at 0.42 mA, moderate inversion; min L for speed
XMN outp inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8 $ input pair, as XMP
XMTP sp vbn vss vss sg13_lv_nmos w=144u l=1u ng=18 $ tail 0.42 mA: 18 fingers of 8/1 um, nine times kea_bias's two-finger diode MN1
XMTN sn vbn vss vss sg13_lv_nmos w=144u l=1u ng=18 $ tail, as XMTP
XRS sp sn vss rppd w=2u l=5.354u $ Rs 731 ohm: DC gain ~ -0.5 dB a stage (gm*Rs/2 ~ 2.4)
XCS sp sn cap_cmim w=28u l=28u $ Cs 1.19 pF: zero near 185 MHz, so the held pulse's first post-cursor sits within -4 ... +3 %
Cw_top top vss 4f $ * wire load: 20 um planned route, RC to both loads
Cw_outp outp vss 10f $ * wire load: 50 um planned route to the next stage or the T/H
Cw_outn outn vss 10f $ * wire load: 50 um planned route to the next stage or the T/H
Cw_sp sp vss 4f $ * wire load: 20 um planned route, source to tail and Cs
Cw_sn sn vss 4f $ * wire load: 20 um planned route, source to tail and Cs
.ends kea_ctle
