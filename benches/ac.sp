telmar_limit small-signal gain and bandwidth, pins to pins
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

.save v(inp) v(inn) v(outp) v(outn)
+ v(xdut.xblocks.xcore.a1p) v(xdut.xblocks.xcore.a1n) v(xdut.xblocks.xcore.a2p) v(xdut.xblocks.xcore.a2n)
+ v(xdut.xblocks.xcore.a3p) v(xdut.xblocks.xcore.a3n) v(xdut.xblocks.xcore.a4p) v(xdut.xblocks.xcore.a4n)
+ v(xdut.xblocks.xcore.a5p) v(xdut.xblocks.xcore.a5n) v(xdut.xblocks.sp) v(xdut.xblocks.sn)

* the filter legs' inner nodes lose their pivot at some frequencies at ff_cold
.options pivrel=0.1
.control
op
ac dec 40 1e5 2e10

* stage by stage, each with its real load
let vin = v(inp) - v(inn)
let v1 = v(xdut.xblocks.xcore.a1p) - v(xdut.xblocks.xcore.a1n)
let v2 = v(xdut.xblocks.xcore.a2p) - v(xdut.xblocks.xcore.a2n)
let v3 = v(xdut.xblocks.xcore.a3p) - v(xdut.xblocks.xcore.a3n)
let v4 = v(xdut.xblocks.xcore.a4p) - v(xdut.xblocks.xcore.a4n)
let v5 = v(xdut.xblocks.xcore.a5p) - v(xdut.xblocks.xcore.a5n)
let v6 = v(xdut.xblocks.sp) - v(xdut.xblocks.sn)
let vout = v(outp) - v(outn)
let h1 = v1 / vin
let h2 = v2 / v1
let h3 = v3 / v2
let h4 = v4 / v3
let h5 = v5 / v4
let h6 = v6 / v5
let hbuf = vout / v6
let htot = vout / vin

meas ac gain_db find vdb(htot) at=100e6
let edge = gain_db - 3
meas ac bw_hz when vdb(htot)=edge fall=last
let bw_mhz = bw_hz / 1e6
print bw_mhz

meas ac stage1_db find vdb(h1) at=100e6
let edge = stage1_db - 3
meas ac pole1_hz when vdb(h1)=edge fall=last
let pole1_ghz = pole1_hz / 1e9
print pole1_ghz

meas ac stage2_db find vdb(h2) at=100e6
let edge = stage2_db - 3
meas ac pole2_hz when vdb(h2)=edge fall=last
let pole2_ghz = pole2_hz / 1e9
print pole2_ghz

meas ac stage3_db find vdb(h3) at=100e6
let edge = stage3_db - 3
meas ac pole3_hz when vdb(h3)=edge fall=last
let pole3_ghz = pole3_hz / 1e9
print pole3_ghz

meas ac stage4_db find vdb(h4) at=100e6
let edge = stage4_db - 3
meas ac pole4_hz when vdb(h4)=edge fall=last
let pole4_ghz = pole4_hz / 1e9
print pole4_ghz

meas ac stage5_db find vdb(h5) at=100e6
let edge = stage5_db - 3
meas ac pole5_hz when vdb(h5)=edge fall=last
let pole5_ghz = pole5_hz / 1e9
print pole5_ghz

meas ac stage6_db find vdb(h6) at=100e6
let edge = stage6_db - 3
meas ac pole6_hz when vdb(h6)=edge fall=last
let pole6_ghz = pole6_hz / 1e9
print pole6_ghz

meas ac stagebuf_db find vdb(hbuf) at=100e6
let edge = stagebuf_db - 3
meas ac polebuf_hz when vdb(hbuf)=edge fall=last
let polebuf_ghz = polebuf_hz / 1e9
print polebuf_ghz
.endc
.end
