.subckt la_core vdd vss inp inn nbias gp gn sp sn
* termination, 50 ohm a side of rsil, centre tap held by 2 pf
xrtp inp ct vss rsil w=4u l=27.5u
xrtn inn ct vss rsil w=4u l=27.5u
xct ct vss cap_cmim w=36.5u l=36.5u

* s1, large devices for offset, with a peaking zero
xs1 vdd vss inp inn a1p a1n nbias la_input_stage

* s2 to s6, 1 ma each at the bias density; equal stages, since every taper step cost more bandwidth than it saved
xs2 vdd vss a1p a1n a2p a2n nbias la_stage units=4
xs3 vdd vss a2p a2n a3p a3n nbias la_stage units=4
xs4 vdd vss a3p a3n a4p a4n nbias la_stage units=4
xs5 vdd vss a4p a4n a5p a5n nbias la_stage units=4
xs6 vdd vss a5p a5n sp sn nbias la_stage units=4

* offset correction into the termination
xgm vdd vss gp gn inp inn nbias la_loop_gm
.ends la_core
