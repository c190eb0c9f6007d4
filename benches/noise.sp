telmar_limit input-referred noise and sensitivity, pins to pins
.include circuits/telmar_limit.spice

* driver, 50 ohm a side at the low end of the input common mode. the source resistors
* are silent, so the figure is the amplifier's own noise, its termination included.
vcm cm 0 {vdd-0.2}
vdp dp cm dc 0 ac 1
edn dn cm dp cm -1
rsp dp inp 50 noisy=0
rsn dn inn 50 noisy=0

xdut vdd 0 inp inn outp outn los telmar_limit
vdd vdd 0 {vdd}

* load
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f

.control
* at ff_cold the first operating point loses a pivot in the filter's leg n, and the noise
* then reads ten times too high, nearly all of it from that leg near 1 ghz. a pivot
* threshold above the default 1e-3 clears it.
option pivrel=0.1

* midband gain, pins to pins
ac lin 1 100e6 100e6
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain_db = db(gain)
print gain_db
set midband = "$&gain"

* output noise, integrated from below the loop's cutoff to well past the bandwidth.
* keep the default solver, because ngspice refuses .noise under klu.
noise v(outp,outn) vdp dec 20 1e3 2e10
setplot noise2
let output_noise_uv = onoise_total * 1e6
print output_noise_uv

if $midband > 1 and output_noise_uv > 0
  let input_noise_uv = output_noise_uv / $midband
  let sensitivity_mvpp = 14.1 * input_noise_uv / 1e3
  print input_noise_uv
  print sensitivity_mvpp
else
  echo "no noise figure: midband gain $midband, output noise $&output_noise_uv uV"
end
.endc
.end
