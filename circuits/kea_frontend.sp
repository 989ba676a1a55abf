* kea_frontend: pads to the ADC input (parent; .included by decks, never listed as a cell).
* kea_term at the pads, kea_bias for the tails, two kea_ctle stages in cascade. outp/outn drive the T/H inputs
* of both ADC interleaves. The first stage takes the pads' 0.80 V common mode (DC-coupled TX); its output common
* mode (about 0.8 V) is the second stage's input common mode.
.subckt kea_frontend padp padn outp outn vdd vss
xterm padp padn vct vdd vss kea_term
xbias vbn vdd vss kea_bias
xctle1 padp padn midp midn vbn vdd vss kea_ctle
xctle2 midp midn outp outn vbn vdd vss kea_ctle
.ends kea_frontend
