.subckt la_loop_gm vdd vss gp gn ip in nbias
* preamp
xm1 pn gp ptail vss sg13_lv_nmos w=128u l=1.5u ng=16 ; 192 um2 for 0.4 mv of offset sigma, weak inversion for gain
xm2 pp gn ptail vss sg13_lv_nmos w=128u l=1.5u ng=16 ; equal to xm1
xmt1 ptail nbias vss vss sg13_lv_nmos w=40u l=1u ng=2 ; two tail fingers, 118 ua at tt

* loads
xrp vdd pp vss rsil w=0.5u l=295u ; 4 kohm, 0.25 v drop, so the output tail stays 0.16 v clear of saturation at 1.08 v
xrn vdd pn vss rsil w=0.5u l=295u ; equal to xrp

* output pair, pp high pulls ip down
xm3 ip pp otail vss sg13_lv_nmos w=80u l=0.26u ng=20 ; twice the minimum length against length mismatch, wide for gm
xm4 in pn otail vss sg13_lv_nmos w=80u l=0.26u ng=20 ; equal to xm3
xmt2 otail nbias vss vss sg13_lv_nmos w=280u l=1u ng=14 ; 0.875 ma, for a 22 mv common-mode drop in the driver and 24 mv of range
.ends la_loop_gm
