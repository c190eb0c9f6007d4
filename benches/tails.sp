telmar_limit tail nodes and their margin over saturation, at the closed-loop operating point
.include circuits/telmar_limit.spice

* driver, 50 ohm a side at the low end of the input common mode
vcm cm 0 {vdd-0.2}
rsp cm inp 50
rsn cm inn 50

xdut vdd 0 inp inn outp outn los telmar_limit
vdd vdd 0 {vdd}

* load
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f

.control
op

* node voltage, and drain-source voltage less the saturation voltage, of each tail device
let tail1_v = v(xdut.xblocks.xcore.xs1.sourcep)
let margin1_mv = 1e3 * (@n.xdut.xblocks.xcore.xs1.xtp.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xcore.xs1.xtp.nsg13_lv_nmos[vdss])
let tail2_v = v(xdut.xblocks.xcore.xs2.tail)
let margin2_mv = 1e3 * (@n.xdut.xblocks.xcore.xs2.xmt.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xcore.xs2.xmt.nsg13_lv_nmos[vdss])
let tail3_v = v(xdut.xblocks.xcore.xs3.tail)
let margin3_mv = 1e3 * (@n.xdut.xblocks.xcore.xs3.xmt.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xcore.xs3.xmt.nsg13_lv_nmos[vdss])
let tail4_v = v(xdut.xblocks.xcore.xs4.tail)
let margin4_mv = 1e3 * (@n.xdut.xblocks.xcore.xs4.xmt.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xcore.xs4.xmt.nsg13_lv_nmos[vdss])
let tail5_v = v(xdut.xblocks.xcore.xs5.tail)
let margin5_mv = 1e3 * (@n.xdut.xblocks.xcore.xs5.xmt.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xcore.xs5.xmt.nsg13_lv_nmos[vdss])
let tail6_v = v(xdut.xblocks.xcore.xs6.tail)
let margin6_mv = 1e3 * (@n.xdut.xblocks.xcore.xs6.xmt.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xcore.xs6.xmt.nsg13_lv_nmos[vdss])
let predriver_v = v(xdut.xblocks.xbuf.sourcep)
let predriver_margin_mv = 1e3 * (@n.xdut.xblocks.xbuf.xtp.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xbuf.xtp.nsg13_lv_nmos[vdss])
let buffer_v = v(xdut.xblocks.xbuf.tail)
let buffer_margin_mv = 1e3 * (@n.xdut.xblocks.xbuf.xtail.nsg13_lv_nmos[vds] - @n.xdut.xblocks.xbuf.xtail.nsg13_lv_nmos[vdss])

* a stage's tail against sixteen times the reference finger, which sits at its own gate voltage
let stage_current_ma = 1e3 * @n.xdut.xblocks.xcore.xs3.xmt.nsg13_lv_nmos[ids]
let mirror_error_pct = 100 * (@n.xdut.xblocks.xcore.xs3.xmt.nsg13_lv_nmos[ids] / (16 * @n.xdut.xblocks.xbias.xcore.xref.nsg13_lv_nmos[ids]) - 1)
let margins = vector(6)
let margins[0] = margin1_mv
let margins[1] = margin2_mv
let margins[2] = margin3_mv
let margins[3] = margin4_mv
let margins[4] = margin5_mv
let margins[5] = margin6_mv
let least_margin_mv = vecmin(margins)
print tail1_v margin1_mv tail2_v margin2_mv tail3_v margin3_mv tail4_v margin4_mv
print tail5_v margin5_mv tail6_v margin6_mv predriver_v predriver_margin_mv buffer_v buffer_margin_mv
print stage_current_ma mirror_error_pct least_margin_mv
.endc
.end
