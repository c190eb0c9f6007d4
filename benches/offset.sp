telmar_limit raw input offset, correction range and preamp gate current
.include circuits/telmar_limit.spice

* driver, 50 ohm a side at the low end of the input common mode, with an emf of twice vin
vcm cm 0 {vdd-0.2}
vin in 0 dc 0
edp dp cm in 0 1
edn dn cm in 0 -1
rsp dp inp 50
rsn dn inn 50

* the macro's blocks and wiring, with the filter outputs (fp, fn) apart from the
* transconductor inputs (gp, gn), so that the link can be sensed and moved to a hold source
xblocks vdd 0 inp inn outp outn los fp fn gp gn telmar_limit_blocks
vdd vdd 0 {vdd}

* load
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f

* link from the filter, closed
vsensep fp linkp 0
vsensen fn linkn 0
rlinkp linkp gp 1
rlinkn linkn gn 1

* hold, open
vhold hold 0 dc {vdd-0.27}
vsetp holdp hold dc 0
vsetn holdn hold dc 0
rholdp holdp gp 1e12
rholdn holdn gn 1e12

.save v(cm) v(inp) v(inn) v(outp) v(outn) v(xblocks.sp) v(xblocks.sn) v(fp) v(fn) v(gp) v(gn)
+ i(vsensep) i(vsensen)

.control
* closed loop: gate currents and the drop they make in the legs
op
let gate_p = i(vsensep)
let gate_n = i(vsensen)
let gate_drop = (v(xblocks.sp) - v(fp)) - (v(xblocks.sn) - v(fn))
let hold_level = (v(gp) + v(gn)) / 2
let cm_drop_mv = 1e3 * (v(cm) - (v(inp) + v(inn)) / 2)
set closed = $curplot

* open loop: gp and gn held at the closed-loop common mode
alter vhold dc = $&hold_level
alter rlinkp = 1e12
alter rlinkn = 1e12
alter rholdp = 1
alter rholdn = 1
dc vin -20m 20m 0.1m
let vout = v(outp) - v(outn)
let vpins = v(inp) - v(inn)
let vchain = v(xblocks.sp) - v(xblocks.sn)
let last = length(vout) - 1
let limit_high = vchain[last]
let limit_low = vchain[0]
let out_high = vout[last]
let out_low = vout[0]
let pins_rest = vpins[(length(vpins) - 1) / 2]
let pins_at_crossing = 1
meas dc pins_at_crossing find vpins when vout=0 cross=1
set sweep = $curplot

* transconductor's own offset, from the pins at rest and a 10 mv step about zero
alter vsetp dc = 5m
alter vsetn dc = -5m
op
let pins = v(inp) - v(inn)
set step = $curplot

setplot $sweep

* correction at either end of the filter's range, gp - gn = +/-v_lim
let half = limit_high / 2
alter vsetp dc = $&half
let half = -limit_high / 2
alter vsetn dc = $&half
op
let pins = v(inp) - v(inn)
set high = $curplot

setplot $sweep
let half = limit_low / 2
alter vsetp dc = $&half
let half = -limit_low / 2
alter vsetn dc = $&half
op
let pins = v(inp) - v(inn)
set low = $curplot

setplot $sweep
let closed_gate_p = {$closed}.gate_p
let closed_gate_n = {$closed}.gate_n
let closed_drop = {$closed}.gate_drop
let closed_cm_drop = {$closed}.cm_drop_mv
let pins_high = {$high}.pins
let pins_low = {$low}.pins
let beta = (pins_rest - {$step}.pins) / 10m

* a crossing needs the output to change sign across the sweep
if out_high * out_low < 0 and abs(pins_at_crossing) < 20m
  let raw_offset_mv = 1e3 * pins_at_crossing
  echo "raw_offset_mv = $&raw_offset_mv"
else
  echo "no output zero crossing within +/-20 mV"
end

* gp above gn must pull the pins negative, so a reversed transconductor reads negative
if limit_high > 0 and limit_low < 0
  let v_lim_mv = 1e3 * (limit_high - limit_low) / 2
  let correction_mv = 1e3 * min(-pins_high, pins_low)
  echo "v_lim_mv = $&v_lim_mv"
  echo "correction_mv = $&correction_mv"
else
  echo "chain output does not follow the input: $&limit_low V to $&limit_high V"
end

if beta > 0
  let gm_offset_mv = 1e3 * pins_rest / beta
  echo "gm_offset_mv = $&gm_offset_mv"
else
  echo "transconductor polarity is wrong: beta $&beta"
end

let gate_offset_mv = 1e3 * closed_drop
let gate_current_pa = 1e12 * closed_gate_p
if abs(closed_gate_n) > abs(closed_gate_p)
  let gate_current_pa = 1e12 * closed_gate_n
end
echo "gate_offset_mv = $&gate_offset_mv"
echo "cm_drop_mv = $&closed_cm_drop"
echo "gate_current_pa = $&gate_current_pa"
.endc
.end
