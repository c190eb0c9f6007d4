.subckt la_buffer vdd vss sp sn nbuf outp outn

* pre-driver
xa1 midn sp sourcep vss sg13_lv_nmos w=48u l=0.13u ng=12 ; bias m1 density; any denser and its tail leaves saturation at 1.08 v
xa2 midp sn sourcen vss sg13_lv_nmos w=48u l=0.13u ng=12 ; equal to xa1
xrap vdd midp vss rppd w=6u l=4.7u ; 0.8 of r_s; the 0.17 v drop is all the output tail can spare at 1.08 v
xran vdd midn vss rppd w=6u l=4.7u ; equal to xrap
xrd sourcep sourcen vss rppd w=9u l=4.7u ; 0.53 of r_s, so that the gain rests more on resistor ratios than on gm
xcd sourcep sourcen cap_cmim w=30u l=30u ; 1.35 pf, a zero near 0.8 ghz that makes up for s6's pole
xtp sourcep nbuf vss vss sg13_lv_nmos w=240u l=0.5u ng=12 ; twelve tail fingers a side, 0.83 ma
xtn sourcen nbuf vss vss sg13_lv_nmos w=240u l=0.5u ng=12 ; equal to xtp

* output stage
xb1 outn midp tail vss sg13_lv_nmos w=240u l=0.13u ng=60 ; near the pre-driver's density, for the same headroom
xb2 outp midn tail vss sg13_lv_nmos w=240u l=0.13u ng=60 ; equal to xb1
xrp vdd outp vss rppd w=24u l=4.7u ; r_s / 5, 54 ohm
xrn vdd outn vss rppd w=24u l=4.7u ; equal to xrp
xtail tail nbuf vss vss sg13_lv_nmos w=3200u l=0.5u ng=160 ; 11 ma, 480 mvppd or more at ss, -20 c

* wire loads, estimated
cwmp midp vss 10f
cwmn midn vss 10f

.ends la_buffer
