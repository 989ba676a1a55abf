* kea_term: 100-ohm differential termination, rppd 50 ohm a side to the decoupled centre tap vct
* Each side is tapped at 20 of its 50 ohm, so the first CTLE stage sees 0.4 of the pad voltage (-8.0 dB).
.subckt kea_term padp padn tapp tapn vct vdd vss
XRAP padp tapp vss rppd w=20u l=2.038u $ 30 ohm pad to tap: 26.5 ohm of body + 2 x 1.75 ohm ends; W 20 um carries +-4 mA
XRBP tapp vct vss rppd w=20u l=1.269u $ 20 ohm tap to centre: 16.5 ohm of body + ends; the tap ratio 20/50 is a resistor ratio
XRAN padn tapn vss rppd w=20u l=2.038u $ 30 ohm, as XRAP
XRBN tapn vct vss rppd w=20u l=1.269u $ 20 ohm, as XRBP
XCCT vct vss cap_cmim w=40u l=40u $ 2.4 pF centre-tap decoupling (>= 2 pF at cap bcs): common-mode return for the pads
XRDT vdd vct vss rppd w=0.5u l=38.3u $ 20 kohm divider top: 20 uA from 1.2 V, Thevenin 13 kohm (weak CM hold)
XRDB vct vss vss rppd w=0.5u l=76.7u $ 40 kohm divider bottom: vct = 2/3 VDD = 0.80 V at 1.2 V
Cw_padp padp vss 6f $ * wire load: 30 um planned route, pad to termination
Cw_padn padn vss 6f $ * wire load: 30 um planned route, pad to termination
Cw_tapp tapp vss 8f $ * wire load: 40 um planned route, tap to the first CTLE stage
Cw_tapn tapn vss 8f $ * wire load: 40 um planned route, tap to the first CTLE stage
Cw_vct vct vss 10f $ * wire load: 50 um planned route, centre tap to MIM and divider
.ends kea_term
