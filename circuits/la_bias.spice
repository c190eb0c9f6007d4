.subckt la_bias vdd vss nbias nbuf
xcore vdd vss nbias pg n1 d2 la_bias_core
xamp vdd vss d2 n1 pg nbias la_bias_amp

* buffer reference
xbcore vdd vss bpg bn1 bd2 la_bias_buffer_core
xbamp vdd vss bd2 bn1 bpg nbias la_bias_amp
xreplica vdd vss bn1 nbuf replica la_bias_replica
xtamp vdd vss replica bpg nbuf bpg la_bias_tail_amp

* rppd share of the tail reference: its rise when hot offsets the pairs' loss of r_o
xmix nbias bpg vdd vdd sg13_lv_pmos w=10.3u l=1u ng=1 ; 18 ua of the tail finger's 60 ua at tt
.ends la_bias

.subckt la_bias_core vdd vss nbias pg n1 d2

* beta multiplier, eight reference currents wide: the current moves by twice the m1-m2
* offset over the 90 mv across r_s, and 4 um devices gave the tails a sigma near 10 %
xm1 n1 n1 vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ; density and length of the chain's input pairs
xm2 d2 n1 source vss sg13_lv_nmos w=128u l=0.13u ng=64 ; four times m1
xrs source vss vss rsil w=1u l=25.3u ; 183 ohm, 0.47 ma in m1 at tt, at the width of the stage loads; 0.5 ma put the gain at ff, -20 c over 52 db

* pmos mirror
xm3 n1 pg vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ; 0.59 V source-gate at ss, -20 c
xm4 d2 pg vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ; equal to m3
xm5 nbias pg vdd vdd sg13_lv_pmos w=28.7u l=1u ng=8 ; 0.72 of an eighth of m3, 42 ua of the tail finger's 60 ua at tt

* tail reference
xref nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=1 ; one tail finger

* start-up
xpull sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ; 1 to 2.6 uA
xsense sense n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; trips 0.12 V or more below the running n1
xkick pg sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 0.19 mA or more into the 3.8 pF on pg

.ends la_bias_core

* the amplifier holds d2 at n1, so m2 sees the drain voltage of m1 and its
* dibl no longer follows the supply
.subckt la_bias_amp vdd vss inp inn out nbias
xtail tail nbias vss vss sg13_lv_nmos w=1.25u l=1u ng=1 ; about 1.8 uA at tt
xinp mirror inp tail vss sg13_lv_nmos w=4u l=1u ng=1 ; weak inversion leaves the tail 0.31 V
xinn out inn tail vss sg13_lv_nmos w=4u l=1u ng=1 ; equal to xinp
xdiode mirror mirror vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ; long for gain
xload out mirror vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ; equal to xdiode

* returned to vdd, so supply steps leave the mirror gate drive alone
xcomp out vdd cap_cmim w=50u l=50u ; 3.8 pF dominant pole, 2.8 MHz crossover at tt
.ends la_bias_amp

* the buffer's load is its own resistor in parallel with the fixed 100 ohm at the pins,
* so its gm follows rppd, the poly that moves least against a fixed resistor
.subckt la_bias_buffer_core vdd vss pg n1 d2

* beta multiplier
xm1 n1 n1 vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ; density and length of the pre-driver pair
xm2 d2 n1 source vss sg13_lv_nmos w=512u l=0.13u ng=256 ; sixteen times m1, which puts 131 mv across r_s at ss, -20 c against 79 mv at four
xrs source vss vss rppd w=4.78u l=4.7u ; 268 ohm, and the buffer's resistors are this one at other widths

* pmos mirror
xm3 n1 pg vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ; as in la_bias_core
xm4 d2 pg vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ; equal to m3

* start-up
xpull sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ; as in la_bias_core
xsense sense n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkick pg sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends la_bias_buffer_core

* the buffer's tails sit anywhere from 0.2 to 0.5 v as the supply and process move, and a
* tail finger's current follows its drain by about 25 % over that range. this half circuit
* of the output stage holds one finger at the tails' own drain voltage, and the amplifier
* sets nbuf so that this finger carries the reference current.
.subckt la_bias_replica vdd vss n1 nbuf drain

* half circuit, four tail fingers wide for matching
xdiode drain drain vdd vdd sg13_lv_pmos w=160u l=1u ng=32 ; half of m3, whose gate it is compared with
xpair drain gate tail vss sg13_lv_nmos w=14.4u l=0.13u ng=4 ; output pair density, widened for its lower drain voltage
xfinger tail nbuf vss vss sg13_lv_nmos w=80u l=0.5u ng=4 ; four tail fingers

* pre-driver drop
xdrop vdd gate vss rppd w=4u l=8u ; 540 ohm, about the pre-driver's drop at the sink's current

* the sink mirrors n1 rather than nbuf. fed from nbuf it would pull the pair's gate
* down as nbuf rises, and the loop would latch with nbuf at vdd.
xsink gate n1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; half of m1

.ends la_bias_replica

* pmos inputs, so that the output can sit at nbuf, below their common mode
.subckt la_bias_tail_amp vdd vss inp inn out pg
xtail source pg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ; about 5 ua
xinp mirror inp source vdd sg13_lv_pmos w=160u l=0.5u ng=16 ; deep weak inversion keeps xtail out of triode at 1.08 v
xinn out inn source vdd sg13_lv_pmos w=160u l=0.5u ng=16 ; equal to xinp
xload mirror mirror vss vss sg13_lv_nmos w=16u l=4u ng=1 ; long for gain, and 64 um2 because its offset sets the replica's current
xout out mirror vss vss sg13_lv_nmos w=16u l=4u ng=1 ; equal to xload
.ends la_bias_tail_amp
