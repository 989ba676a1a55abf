* kea_frontend: pads to the ADC input, parent of kea_term, kea_bias, kea_ctle (stage 1) and kea_ctle2 (stage 2)
.subckt kea_frontend padp padn outp outn vdd vss
xterm padp padn tapp tapn vct vdd vss kea_term
xbias vbn vdd vss kea_bias
xctle1 tapp tapn midp midn vbn vdd vss kea_ctle
xctle2 midp midn outp outn vbn vdd vss kea_ctle2
.ends kea_frontend
