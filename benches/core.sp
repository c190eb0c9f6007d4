la_core small-signal gain and bandwidth, pins to sp and sn
.include circuits/la_bias.spice
.include circuits/la_lpf.spice
.include circuits/la_buffer.spice

* driver, 50 ohm a side at the low end of the input common mode
vcm cm 0 {vdd-0.2}
vdp dp cm dc 0 ac 1
edn dn cm dp cm -1
rsp dp inp 50
rsn dn inn 50

xdut vdd 0 inp inn nbias gp gn sp sn la_core
xbias vdd 0 nbias nbuf la_bias
xlpf sp sn gp gn 0 la_lpf
xbuf vdd 0 sp sn nbuf outp outn la_buffer
vdd vdd 0 {vdd}

* buffer load
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p

.save v(inp) v(inn) v(sp) v(sn)

.control
op
ac dec 40 1e5 2e10

let vin = v(inp) - v(inn)
let vcore = v(sp) - v(sn)
let hcore = vcore / vin

meas ac core_gain_db find vdb(hcore) at=100e6
let edge = core_gain_db - 3
meas ac core_bw_hz when vdb(hcore)=edge fall=last
let core_bw_mhz = core_bw_hz / 1e6
print core_bw_mhz
.endc
.end
