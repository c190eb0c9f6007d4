.subckt la_input_stage vdd vss inp inn outp outn nbias
* input pair, 0.95 ma at tt. twice the minimum length, because the kit draws each device's length error
* once whatever its width: at 0.13 um that alone gave 1.9 mv of offset sigma a device. 128 um
* wide, so that s1's gain holds s2's share of the input offset down.
xm1 outn inp sourcep vss sg13_lv_nmos w=128u l=0.26u ng=16
xm2 outp inn sourcen vss sg13_lv_nmos w=128u l=0.26u ng=16

* loads, as in la_stage of 4 units
xrp vdd outp vss rsil w=1u l=77.5u
xrn vdd outn vss rsil w=1u l=77.5u

* capacitive degeneration: 1.3 db of this stage's spare gain for a zero near 1.3 ghz at tt,
* which lifts the six-stage roll-off without peaking. rsil, so the dc loss follows the loads.
xrd sourcep sourcen vss rsil w=1u l=6u
xcd sourcep sourcen cap_cmim w=40u l=40u

* split tail, 0.47 ma a side at tt from the bias reference
xtp sourcep nbias vss vss sg13_lv_nmos w=160u l=1u ng=8
xtn sourcen nbias vss vss sg13_lv_nmos w=160u l=1u ng=8
.ends la_input_stage
