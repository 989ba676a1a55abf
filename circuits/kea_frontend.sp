* kea_frontend: pads to the ADC input, parent of kea_term, kea_bias and two kea_ctle stages
.subckt kea_frontend padp padn outp outn vdd vss
xterm padp padn tapp tapn vct vdd vss kea_term
xbias vbn vdd vss kea_bias
xctle1 tapp tapn midp midn vbn vdd vss kea_ctle
xctle2 midp midn outp outn vbn vdd vss kea_ctle
.ends kea_frontend
