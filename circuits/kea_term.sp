* kea_term: 100-ohm differential termination at the pads, rppd 50 ohm a side (ends counted) to a centre tap vct.
* vct is decoupled to vss by a MIM (>= 2 pF at the cap bcs corner) and weakly held at 0.80 V (2/3 VDD at 1.2 V) by
* a high-value rppd divider, so an idle or absent far end leaves the first CTLE stage biased; a DC-coupled TX with
* VCM 0.80 V overrides it through 25 ohm. rppd: 260 ohm/sq (234 bcs, 286 wcs) plus 35 ohm*um/W at each end.
.subckt kea_term padp padn vct vdd vss
XRTP padp vct vss rppd w=20u l=3.58u $ 50 ohm: 46.5 ohm of body (0.179 sq) + 2 x 1.75 ohm ends; W 20 um carries +-4 mA
XRTN padn vct vss rppd w=20u l=3.58u $ 50 ohm, as XRTP
XCCT vct vss cap_cmim w=40u l=40u $ 2.4 pF centre-tap decoupling (>= 2 pF at cap bcs): common-mode return for the pads
XRDT vdd vct vss rppd w=0.5u l=38.3u $ 20 kohm divider top: 20 uA from 1.2 V, Thevenin 13 kohm (weak CM hold)
XRDB vct vss vss rppd w=0.5u l=76.7u $ 40 kohm divider bottom: vct = 2/3 VDD = 0.80 V at 1.2 V
Cw_padp padp vss 6f $ * wire load: 30 um planned route, pad to termination
Cw_padn padn vss 6f $ * wire load: 30 um planned route, pad to termination
Cw_vct vct vss 10f $ * wire load: 50 um planned route, centre tap to MIM and divider
.ends kea_term
