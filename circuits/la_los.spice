.subckt la_los vdd vss outp outn nbuf los

* full-wave detector: rect follows the higher of the two outputs
xm1 vdd outp rect vss sg13_lv_nmos w=3u l=0.75u ng=1 ; as large as the 15 ff load budget allows, against offset to xm3; 11 to 14 ff with the rest of the cell
xm2 vdd outn rect vss sg13_lv_nmos w=3u l=0.75u ng=1 ; equal to xm1
xsink rect nbuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; 8 ua at tt; 0.41 v across it at ss, -20 c

* filter
xrf rect det vss rhigh w=0.5u l=18u ; 58 kohm
xcf det vss cap_cmim w=20u l=20u ; 0.6 pf, about 100 ns with xp2's gate at ss, -20 c

* reference: the buffer's output common-mode drop less a copy of its tail current in rppd, so
* both taps sit a fixed fraction of the limited swing above the output common mode
xra vdd high vss rppd w=4u l=21.2u ; 1.39 kohm, deassert tap 105 mv above the common mode at tt
xrb high low vss rppd w=4u l=2.3u ; 23 mv lower for the assert tap
xdiode low low drain vss sg13_lv_nmos w=8u l=0.13u ng=2 ; output-pair fingers, so xcopy's drain sits within about 10 mv of the buffer tail's
xcopy drain nbuf vss vss sg13_lv_nmos w=40u l=0.5u ng=2 ; two buffer tail fingers, 136 ua at tt; narrower fingers carry less than their share

* tap switches; no dc current flows in them, so they are small for little gate charge
xsa high present gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; on while the signal is lost
xsb low los gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; on while the signal is present
xcg gate vss cap_cmim w=14u l=14u ; 0.3 pf against the switches' charge, which made los chatter at ss, -20 c
xm3 vdd gate ref vss sg13_lv_nmos w=3u l=0.75u ng=1 ; equal to xm1, the reference side of the comparison
xrsink ref nbuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; equal to xsink

* comparator, pmos inputs for rect and ref, which sit near 0.4 v at ss, -20 c
xnbias pb nbuf vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; 12 ua at tt
xpbias pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; wide, for the 0.13 v that xtail has at ss, -20 c
xtail tail pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; equal to xpbias
xp1 d1 ref tail vdd sg13_lv_pmos w=24u l=1.5u ng=6 ; weak inversion for the least gate-source drop, 36 um2 against offset
xp2 o det tail vdd sg13_lv_pmos w=24u l=1.5u ng=6 ; equal to xp1
xn1 d1 d1 vss vss sg13_lv_nmos w=1u l=4u ng=1 ; narrow and long, so that its offset counts little against xp1's gm
xn2 o d1 vss vss sg13_lv_nmos w=1u l=4u ng=1 ; equal to xn1
xn3 a o vss vss sg13_lv_nmos w=1u l=4u ng=1 ; equal to xn1, so the second stage switches where o meets d1
xp3 a pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; half of xtail, about xn1's current

* output; the switches take buffered rail-to-rail drive, since a mid-rail a stalled the
* hysteresis loop at ss, -20 c
xi1p lost a vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; long against crowbar current while a moves slowly
xi1n lost a vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xi2p present lost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n present lost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xop los present vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 50 ff of load
xon los present vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends la_los
