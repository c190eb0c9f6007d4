telmar_limit limiting onset, PRBS7 stepping up from 1 to 600 mVpp in one run
.include circuits/telmar_limit.spice
.include benches/onset_pattern.inc
.param scale=1
.param cm_below=0.2

* driver, 50 ohm a side; scale makes the pins see the stated amplitude at every corner
vcm cm 0 {vdd-cm_below}
edp dp cm pattern 0 {scale}
edn dn cm pattern 0 {-scale}
rsp dp inp 50
rsn dn inn 50

xdut vdd 0 inp inn outp outn los telmar_limit
vdd vdd 0 {vdd}

* load
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn)

.control
* pins' share of the emf, from an ac run about the closed-loop bias
op
ac lin 1 100e6 100e6
let share = mag(v(inp) - v(inn)) / 2
let correction = 0.5 / share
print share correction
alterparam scale = $&correction
reset

tran 16p $&pattern_stop
set filetype=binary
write onset.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
