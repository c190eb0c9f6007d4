telmar_limit loss-of-signal detector, PRBS7 swept slowly through both trip points and back
.include benches/los_sweep.inc
.include circuits/la_stage.spice
.param phase=1 held_nbuf=0 held_nbias=0 quiet_offset=0.036 s6_load=460

* s6 itself, driven at s5's output common mode, so that its edges and its limited swing are
* the corner's own. the output's worst static offset and its noise go into s6's loads as
* current, since s6's gain would scale them by corner; s6_load is its output resistance at tt,
* the rsil loads with the pair's r_o
vcm cm 0 {vdd-0.26}
vstatic static 0 0
bdp dp cm v = (v(pattern)*v(envelope) + v(static))/2
bdn dn cm v = -(v(pattern)*v(envelope) + v(static))/2
vacp dp dpac dc 0 ac 0.5
vacn dn dnac dc 0 ac -0.5
xs6 vdd 0 dpac dnac sp sn nbias la_stage units=4
bqp sp 0 i = -(v(quiet)*quiet_offset + v(noise))/(2*s6_load)
bqn sn 0 i = (v(quiet)*quiet_offset + v(noise))/(2*s6_load)
* wiring: the 15 ff estimate between the blocks and the 14 ff extracted at s6's outputs
cwsp sp 0 29f
cwsn sn 0 29f

* la_bias sets nbias and nbuf in the first pass only; the sweep holds them at those values,
* which saves two thirds of the transient's time
.if (phase == 1)
xbias vdd 0 nbias nbuf la_bias
.else
vnbias nbias 0 {held_nbias}
vnbuf nbuf 0 {held_nbuf}
.endif
xbuf vdd 0 sp sn nbuf outp outn la_buffer
vdd vdd 0 {vdd}

* load
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p

* detector on its own supply, through 1 ohm that reads its load
vlos vlos 0 {vdd}
rtapp outp tapp 1
rtapn outn tapn 1
xlos vlos 0 tapp tapn nbuf los la_los
clos los 0 50f

.options method=gear reltol=1e-3

.control
op
set bias = $curplot
ac lin 1 625e6 625e6
let load_p = imag((v(outp) - v(tapp)) / v(tapp)) / (2 * pi * 625e6)
let load_n = imag((v(outn) - v(tapn)) / v(tapn)) / (2 * pi * 625e6)
let load_ff = 1e15 * max(abs(load_p), abs(load_n))
print load_ff

* static trip points with no data, averaged over both signs so that the two followers count
* as the data makes them. each slow ramp spans the inputs whose static output lies within a
* window about the trip's static output, scaled by the detector's reading of data.
alter vquiet dc = 0
dc vstatic 0 -0.3 -0.003
let logic = v(los) / v(vlos)
let output = abs(v(outp) - v(outn))
meas dc negative_deassert find output when logic=0.5 fall=1
set rising = $curplot
dc vstatic -0.3 0 0.003
let logic = v(los) / v(vlos)
let output = abs(v(outp) - v(outn))
meas dc negative_assert find output when logic=0.5 rise=1
set falling = $curplot

dc vstatic 0 0.3 0.003
let logic = v(los) / v(vlos)
let output = v(outp) - v(outn)
meas dc positive_deassert find output when logic=0.5 fall=1
let trip = (positive_deassert + {$rising}.negative_deassert) / 2
let lowest = trip * deassert_ratio / window
let highest = trip * deassert_ratio * window
if highest > 0.97 * vecmax(output)
  let highest = 0.97 * vecmax(output)
end
let below = output / lowest
let above = output / highest
meas dc up_from when below=1 rise=1
meas dc up_to when above=1 rise=1
set rising = $curplot

dc vstatic 0.3 0 -0.003
let logic = v(los) / v(vlos)
let output = v(outp) - v(outn)
meas dc positive_assert find output when logic=0.5 rise=1
let trip = (positive_assert + {$falling}.negative_assert) / 2
let above = output / (trip * assert_ratio * window)
let below = output / (trip * assert_ratio / window)
meas dc down_from when above=1 fall=1
meas dc down_to when below=1 fall=1
set falling = $curplot

setplot const
let held = {$bias}.v(nbuf)
let held_bias = {$bias}.v(nbias)
let up_from = {$rising}.up_from
let up_to = {$rising}.up_to
let down_from = {$falling}.down_from
let down_to = {$falling}.down_to
let low = down_to / 2
alterparam held_nbuf = $&held
alterparam held_nbias = $&held_bias
alterparam up_from = $&up_from
alterparam up_to = $&up_to
alterparam down_from = $&down_from
alterparam down_to = $&down_to
alterparam low = $&low
alterparam phase = 2
reset

tran 50p $&sweep_stop 0 400p
let diff = v(outp) - v(outn)
let supply = -i(vlos)
set filetype=binary
write los.raw diff v(los) supply v(envelope) v(xlos.det) v(xlos.ref)
.endc
.end
