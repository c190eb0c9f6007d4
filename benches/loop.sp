telmar_limit offset loop, phase margin and lower cutoff
.include circuits/telmar_limit.spice

* driver, 50 ohm a side at the low end of the input common mode
vcm cm 0 {vdd-0.2}
vdp dp cm dc 0 ac 1
edn dn cm dp cm -1
rsp dp inp 50
rsn dn inn 50

xdut vdd 0 inp inn outp outn los telmar_limit
vdd vdd 0 {vdd}

* load
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f

* a second copy of the macro's blocks and wiring, with the loop broken for ac between
* the filter outputs (fp, fn) and the transconductor inputs (gp, gn)
xopen vdd 0 pinp pinn poutp poutn plos fp fn gp gn telmar_limit_blocks

rpsp cm pinp 50
rpsn cm pinn 50
rpload poutp poutn 100
cpp poutp 0 0.3p
cpn poutn 0 0.3p
cplos plos 0 50f

* closed for dc, driven for ac
lbreakp fp gp 1e12
lbreakn fn gn 1e12
cdrivep drivep gp 1
cdriven driven gn 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

* the filter keeps its real load, the transconductor input of a third copy
xload vdd 0 lpinp lpinn lpoutp lpoutn llos lfp lfn fp fn telmar_limit_blocks
rlpp cm lpinp 50
rlpn cm lpinn 50
rlpload lpoutp lpoutn 100
clpp lpoutp 0 0.3p
clpn lpoutn 0 0.3p
cllos llos 0 50f

.save v(dp) v(dn) v(outp) v(outn) v(fp) v(fn) v(gp) v(gn) v(pinp) v(pinn)

.control
ac dec 20 1 1e9

* open loop, positive at dc for negative feedback
let loop = -(v(fp) - v(fn)) / (v(gp) - v(gn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let beta_mag = mag(-(v(pinp) - v(pinn)) / (v(gp) - v(gn)))
let loop_gain_db = -1
let loop_phase_deg = 180
let crossover_hz = -1
let crossover_deg = 0
meas ac loop_gain_db find loop_db at=10
meas ac loop_phase_deg find loop_deg at=10
meas ac beta find beta_mag at=10
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1

* closed loop to the output, against its value at 100 mhz. the driver's emf is the
* reference, because the loop's correction moves the pins themselves.
let response_db = db((v(outp) - v(outn)) / (v(dp) - v(dn)))
let pass_db = -1000
let low_db = 1000
let edge_hz = -1
meas ac pass_db find response_db at=100e6
meas ac low_db find response_db at=1
let edge = pass_db - 3
meas ac edge_hz when response_db=edge rise=1

* a loop that starts near 180 degrees is positive feedback, and its closed-loop
* response has no meaning either
let negative_feedback = 0
if loop_gain_db > 0 and abs(loop_phase_deg) < 45
  let negative_feedback = 1
end
if negative_feedback > 0 and crossover_hz > 0
  let pm_deg = 180 + crossover_deg
  echo "pm_deg = $&pm_deg"
else
  echo "open loop: no negative-feedback unity crossing ($&loop_gain_db dB, $&loop_phase_deg deg at 10 Hz)"
end

if negative_feedback > 0 and pass_db > -1000 and low_db < edge and edge_hz > 0
  let f_low_khz = edge_hz / 1e3
  echo "f_low_khz = $&f_low_khz"
else
  echo "closed loop: no lower -3 dB edge ($&pass_db dB at 100 MHz, $&low_db dB at 1 Hz)"
end
.endc
.end
