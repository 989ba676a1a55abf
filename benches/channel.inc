* Generated file, do not edit: written by benches/fit_channel.py
* command: python3 benches/fit_channel.py
* kea_channel: the bench's board trace, an edge-coupled FR-4 stripline pair, as a coupled
* RLGC ladder of 16 pi-sections (skin: parallel R-L branches; dielectric: series R-C
* branches) and, behind it, a lossless T line a side (rel=10) for the flight delay.
* No pads inside: the decks add 200 fF pad+ESD per line at each end.
* Trace: w 75 um, t 17.5 um copper, FR-4 eps' 4.2, tan(delta) 0.020 at 1 GHz (Djordjevic-Sarkar),
*   odd mode 50 ohm, even mode 61.1 ohm (k = 0.10), length 1.644 m, delay 11.24 ns.
* Fit (odd mode, 50 ohm a side = SDD21 between 100 ohm, pads excluded):
*   SDD21 at 500 MHz -14.008 dB (target -14.0); max |dB error| 0.088 dB from 5 MHz to 2.5 GHz;
*   max phase error 1.68 deg to 1.5 GHz after the delay; pulse response (1 ns bit, 400 mV at a
*   matched load) within 0.53 % of the trace's peak (157.4 mV).
*   trace / ladder SDD21, dB: 1 MHz -1.71 / -1.71, 100 MHz -5.49 / -5.48, 250 MHz -9.24 / -9.23, 500 MHz -14.00 / -14.01, 1000 MHz -21.65 / -21.58, 2000 MHz -34.28 / -34.30
* Delay: ladder's plain L and C 0.550 ns, T line TD 10.4543 ns; the bench prints the group delay.
*
* One section's series impedance, both lines; plain L coupled by K (k = 0.10).
.subckt kea_ch_ser ap an bp bn
Lp ap p_1 1.90972e-09 $ plain L: 0.550 ns of the delay, odd mode 50 ohm
Rp0 p_1 p_2 1.34666 $ DC resistance of 1/16 of the trace
Rp1 p_2 p_3 0.101807 $ skin branch, corner 3 MHz
Lp1 p_2 p_3 5.40105e-09
Rp2 p_3 p_4 1.5555 $ skin branch, corner 64.6 MHz
Lp2 p_3 p_4 3.83032e-09
Rp3 p_4 p_5 18.0084 $ skin branch, corner 1.39e+03 MHz
Lp3 p_4 p_5 2.0583e-09
Rp4 p_5 bp 195.469 $ skin branch, corner 3e+04 MHz
Lp4 p_5 bp 1.037e-09
Ln an n_1 1.90972e-09 $ plain L: 0.550 ns of the delay, odd mode 50 ohm
Rn0 n_1 n_2 1.34666 $ DC resistance of 1/16 of the trace
Rn1 n_2 n_3 0.101807 $ skin branch, corner 3 MHz
Ln1 n_2 n_3 5.40105e-09
Rn2 n_3 n_4 1.5555 $ skin branch, corner 64.6 MHz
Ln2 n_3 n_4 3.83032e-09
Rn3 n_4 n_5 18.0084 $ skin branch, corner 1.39e+03 MHz
Ln3 n_4 n_5 2.0583e-09
Rn4 n_5 bn 195.469 $ skin branch, corner 3e+04 MHz
Ln4 n_5 bn 1.037e-09
Kpn Lp Ln 0.1 $ inductive coupling = capacitive coupling: both modes fly alike
.ends kea_ch_ser
* Full shunt admittance of one section, both lines: to ground and line to line.
.subckt kea_ch_sh p n
Cgp p 0 5.625e-13 $ to the planes
Cgn n 0 5.625e-13
Cm p n 6.25e-14 $ line to line
Rdgp1 p dgp1 3631.6 $ dielectric branch, corner 30 MHz
Cdgp1 dgp1 0 1.46084e-12
Rdgn1 n dgn1 3631.6
Cdgn1 dgn1 0 1.46084e-12
Rdm1 p dm1 32684.4
Cdm1 dm1 n 1.62315e-13
Rdgp2 p dgp2 648.374 $ dielectric branch, corner 262 MHz
Cdgp2 dgp2 0 9.36635e-13
Rdgn2 n dgn2 648.374
Cdgn2 dgn2 0 9.36635e-13
Rdm2 p dm2 5835.36
Cdm2 dm2 n 1.04071e-13
Rdgp3 p dgp3 696.652 $ dielectric branch, corner 2.29e+03 MHz
Cdgp3 dgp3 0 9.97877e-14
Rdgn3 n dgn3 696.652
Cdgn3 dgn3 0 9.97877e-14
Rdm3 p dm3 6269.87
Cdm3 dm3 n 1.10875e-14
Rdgp4 p dgp4 46.4983 $ dielectric branch, corner 2e+04 MHz
Cdgp4 dgp4 0 1.71141e-13
Rdgn4 n dgn4 46.4983
Cdgn4 dgn4 0 1.71141e-13
Rdm4 p dm4 418.485
Cdm4 dm4 n 1.90156e-14
.ends kea_ch_sh
* Half (the ladder's two ends): shunt admittance of one section, both lines: to ground and line to line.
.subckt kea_ch_shh p n
Cgp p 0 2.8125e-13 $ to the planes
Cgn n 0 2.8125e-13
Cm p n 3.125e-14 $ line to line
Rdgp1 p dgp1 7263.19 $ dielectric branch, corner 30 MHz
Cdgp1 dgp1 0 7.30418e-13
Rdgn1 n dgn1 7263.19
Cdgn1 dgn1 0 7.30418e-13
Rdm1 p dm1 65368.7
Cdm1 dm1 n 8.11575e-14
Rdgp2 p dgp2 1296.75 $ dielectric branch, corner 262 MHz
Cdgp2 dgp2 0 4.68318e-13
Rdgn2 n dgn2 1296.75
Cdgn2 dgn2 0 4.68318e-13
Rdm2 p dm2 11670.7
Cdm2 dm2 n 5.20353e-14
Rdgp3 p dgp3 1393.3 $ dielectric branch, corner 2.29e+03 MHz
Cdgp3 dgp3 0 4.98938e-14
Rdgn3 n dgn3 1393.3
Cdgn3 dgn3 0 4.98938e-14
Rdm3 p dm3 12539.7
Cdm3 dm3 n 5.54376e-15
Rdgp4 p dgp4 92.9966 $ dielectric branch, corner 2e+04 MHz
Cdgp4 dgp4 0 8.55703e-14
Rdgn4 n dgn4 92.9966
Cdgn4 dgn4 0 8.55703e-14
Rdm4 p dm4 836.969
Cdm4 dm4 n 9.50781e-15
.ends kea_ch_shh
* The channel: ladder, then the flight delay; inp/inn at the TX end, outp/outn at the RX.
.subckt kea_channel inp inn outp outn
xsh0 inp inn kea_ch_shh
xser1 inp inn m1p m1n kea_ch_ser
xsh1 m1p m1n kea_ch_sh
xser2 m1p m1n m2p m2n kea_ch_ser
xsh2 m2p m2n kea_ch_sh
xser3 m2p m2n m3p m3n kea_ch_ser
xsh3 m3p m3n kea_ch_sh
xser4 m3p m3n m4p m4n kea_ch_ser
xsh4 m4p m4n kea_ch_sh
xser5 m4p m4n m5p m5n kea_ch_ser
xsh5 m5p m5n kea_ch_sh
xser6 m5p m5n m6p m6n kea_ch_ser
xsh6 m6p m6n kea_ch_sh
xser7 m6p m6n m7p m7n kea_ch_ser
xsh7 m7p m7n kea_ch_sh
xser8 m7p m7n m8p m8n kea_ch_ser
xsh8 m8p m8n kea_ch_sh
xser9 m8p m8n m9p m9n kea_ch_ser
xsh9 m9p m9n kea_ch_sh
xser10 m9p m9n m10p m10n kea_ch_ser
xsh10 m10p m10n kea_ch_sh
xser11 m10p m10n m11p m11n kea_ch_ser
xsh11 m11p m11n kea_ch_sh
xser12 m11p m11n m12p m12n kea_ch_ser
xsh12 m12p m12n kea_ch_sh
xser13 m12p m12n m13p m13n kea_ch_ser
xsh13 m13p m13n kea_ch_sh
xser14 m13p m13n m14p m14n kea_ch_ser
xsh14 m14p m14n kea_ch_sh
xser15 m14p m14n m15p m15n kea_ch_ser
xsh15 m15p m15n kea_ch_sh
xser16 m15p m15n m16p m16n kea_ch_ser
xsh16 m16p m16n kea_ch_shh
Tdp m16p 0 outp 0 Z0=50 TD=10.4543n rel=10 $ flight delay, odd-mode impedance
Tdn m16n 0 outn 0 Z0=50 TD=10.4543n rel=10
.ends kea_channel
