* kea_ctle: the first CTLE stage, NMOS pair with split tails, Rs || Cs between the sources and rppd loads
* The loads hang from a shared resistor RC that carries both tails, so the output common mode stays near 0.85 V.
.subckt kea_ctle inp inn outp outn vbn vdd vss
XRC vdd top vss rppd w=4u l=0.8846u $ 75 ohm common-mode drop: 0.85 mA gives 64 mV, with the loads' 0.29 V out CM ~0.85 V
XRLP top outn vss rppd w=2u l=4.900u $ load 672 ohm: gm*RL ~4.5 for the front end's gain; stage 2's input keeps the output pole above 1 GHz
XRLN top outp vss rppd w=2u l=4.900u $ load 672 ohm, as XRLP
XMP outn inp sp vss sg13_lv_nmos w=80u l=0.13u ng=8 $ input pair: gm ~6.7 mS at 0.42 mA, moderate inversion; min L for speed
XMN outp inn sn vss sg13_lv_nmos w=80u l=0.13u ng=8 $ input pair, as XMP
XMTP sp vbn vss vss sg13_lv_nmos w=144u l=1u ng=18 $ tail 0.42 mA: 18 fingers of 8/1 um, nine times kea_bias's two-finger diode MN1
XMTN sn vbn vss vss sg13_lv_nmos w=144u l=1u ng=18 $ tail, as XMTP
XRS sp sn vss rppd w=2u l=5.354u $ Rs 731 ohm: gm*Rs/2 ~2.4 sets the stage's boost
XCS sp sn cap_cmim w=31u l=31u $ Cs 1.46 pF: zero near 150 MHz, matched with stage 2's Cs to put the held pulse's first post-cursor near -3 % at tt
Cw_top top vss 4f $ * wire load: 20 um planned route, RC to both loads
Cw_outp outp vss 10f $ * wire load: 50 um planned route to stage 2
Cw_outn outn vss 10f $ * wire load: 50 um planned route to stage 2
Cw_sp sp vss 4f $ * wire load: 20 um planned route, source to tail and Cs
Cw_sn sn vss 4f $ * wire load: 20 um planned route, source to tail and Cs
.ends kea_ctle
