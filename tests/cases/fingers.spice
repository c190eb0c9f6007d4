* two devices drawn as fingers, one finger written with its diffusions swapped
.subckt pair vdd vss inp inn outp outn tail
X0 outn inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 tail inp outn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 outn inp tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.19p ps=1.19u
+ w=2u l=0.13u pre_layout=0
X3 outp inn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 outp inp outp vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=3u l=0.13u pre_layout=0
X5 tail inn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X6 vdd outp vss rsil l=77.5u w=1u
Cw0 outp outn 2.5e-15
.ends pair
