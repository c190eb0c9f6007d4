.subckt la_stage vdd vss inp inn outp outn nbias units=1
* input pair, at the bias m1's current density and length (118 ua per 8 um at tt), so gm tracks 1/r_s
xm1 outn inp tail vss sg13_lv_nmos w={8u*units} l=0.13u ng={4*units}
xm2 outp inn tail vss sg13_lv_nmos w={8u*units} l=0.13u ng={4*units}

* neutralization, 19 ff from each input to the output of the same sign, 1.5 times the pair's
* c_gd: it cancels the next stage's miller term and more. a mim plate adds no junction to the
* output, where a gate-overlap device of the same value added 10 ff.
xnp inp outp cap_cmim w=3.5u l=3.5u
xnn inn outn cap_cmim w=3.5u l=3.5u

* loads, 2.1 kohm per unit: 0.52 v limited swing at 250 ua, as much as the next tail allows at 1.08 v.
* 0.25 um per unit keeps three contacts across the head of a 4-unit load, 0.9 ma against 0.5 ma a side.
xrp vdd outp vss rsil w={0.25u*units} l=77.5u
xrn vdd outn vss rsil w={0.25u*units} l=77.5u

* tail, fingers of the bias reference (59 ua at tt), 20 um wide: the tail node sits near
* 0.18 v at ss, -20 c and 1.08 v, where a narrower finger leaves saturation
xmt tail nbias vss vss sg13_lv_nmos w={80u*units} l=1u ng={4*units}
.ends la_stage
