telmar_limit la_core branch currents at the closed-loop operating point, for the wiring check
.include circuits/telmar_limit.spice

* driver, 50 ohm a side at the low end of the input common mode
vcm cm 0 {vdd-0.2}
rsp cm inp 50
rsn cm inn 50

xdut vdd 0 inp inn outp outn los telmar_limit
vdd vdd 0 {vdd}

rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p
clos los 0 50f

.control
op

* s1: split tails and drains
let xs1_sourcep_ma = 1e3 * @n.xdut.xblocks.xcore.xs1.xtp.nsg13_lv_nmos[ids]
let xs1_sourcen_ma = 1e3 * @n.xdut.xblocks.xcore.xs1.xtn.nsg13_lv_nmos[ids]
let a1n_ma = 1e3 * @n.xdut.xblocks.xcore.xs1.xm1.nsg13_lv_nmos[ids]
let a1p_ma = 1e3 * @n.xdut.xblocks.xcore.xs1.xm2.nsg13_lv_nmos[ids]

* s2 to s6: tails and drains
let xs2_tail_ma = 1e3 * @n.xdut.xblocks.xcore.xs2.xmt.nsg13_lv_nmos[ids]
let a2n_ma = 1e3 * @n.xdut.xblocks.xcore.xs2.xm1.nsg13_lv_nmos[ids]
let a2p_ma = 1e3 * @n.xdut.xblocks.xcore.xs2.xm2.nsg13_lv_nmos[ids]
let xs3_tail_ma = 1e3 * @n.xdut.xblocks.xcore.xs3.xmt.nsg13_lv_nmos[ids]
let a3n_ma = 1e3 * @n.xdut.xblocks.xcore.xs3.xm1.nsg13_lv_nmos[ids]
let a3p_ma = 1e3 * @n.xdut.xblocks.xcore.xs3.xm2.nsg13_lv_nmos[ids]
let xs4_tail_ma = 1e3 * @n.xdut.xblocks.xcore.xs4.xmt.nsg13_lv_nmos[ids]
let a4n_ma = 1e3 * @n.xdut.xblocks.xcore.xs4.xm1.nsg13_lv_nmos[ids]
let a4p_ma = 1e3 * @n.xdut.xblocks.xcore.xs4.xm2.nsg13_lv_nmos[ids]
let xs5_tail_ma = 1e3 * @n.xdut.xblocks.xcore.xs5.xmt.nsg13_lv_nmos[ids]
let a5n_ma = 1e3 * @n.xdut.xblocks.xcore.xs5.xm1.nsg13_lv_nmos[ids]
let a5p_ma = 1e3 * @n.xdut.xblocks.xcore.xs5.xm2.nsg13_lv_nmos[ids]
let xs6_tail_ma = 1e3 * @n.xdut.xblocks.xcore.xs6.xmt.nsg13_lv_nmos[ids]
let sn_ma = 1e3 * @n.xdut.xblocks.xcore.xs6.xm1.nsg13_lv_nmos[ids]
let sp_ma = 1e3 * @n.xdut.xblocks.xcore.xs6.xm2.nsg13_lv_nmos[ids]

* loop transconductor: preamp, then the output pair, whose drains are the input pins
let xgm_ptail_ma = 1e3 * @n.xdut.xblocks.xcore.xgm.xmt1.nsg13_lv_nmos[ids]
let xgm_pn_ma = 1e3 * @n.xdut.xblocks.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let xgm_pp_ma = 1e3 * @n.xdut.xblocks.xcore.xgm.xm2.nsg13_lv_nmos[ids]
let xgm_otail_ma = 1e3 * @n.xdut.xblocks.xcore.xgm.xmt2.nsg13_lv_nmos[ids]
let inp_ma = 1e3 * @n.xdut.xblocks.xcore.xgm.xm3.nsg13_lv_nmos[ids]
let inn_ma = 1e3 * @n.xdut.xblocks.xcore.xgm.xm4.nsg13_lv_nmos[ids]

* termination, centre tap to each pin
let ct_ma = 1e3 * abs(v(inp) - v(inn)) / 100

* supplies of la_core: the largest single branch, and the whole
let loads = vector(12)
let loads[0] = a1p_ma
let loads[1] = a1n_ma
let loads[2] = a2p_ma
let loads[3] = a2n_ma
let loads[4] = a3p_ma
let loads[5] = a3n_ma
let loads[6] = a4p_ma
let loads[7] = a4n_ma
let loads[8] = a5p_ma
let loads[9] = a5n_ma
let loads[10] = sp_ma
let loads[11] = sn_ma
let tails = vector(8)
let tails[0] = xs1_sourcep_ma
let tails[1] = xs1_sourcen_ma
let tails[2] = xs2_tail_ma
let tails[3] = xs3_tail_ma
let tails[4] = xs4_tail_ma
let tails[5] = xs5_tail_ma
let tails[6] = xs6_tail_ma
let tails[7] = xgm_otail_ma
let vdd_ma = vecmax(loads)
let vdd_total_ma = a1p_ma + a1n_ma + a2p_ma + a2n_ma + a3p_ma + a3n_ma + a4p_ma + a4n_ma + a5p_ma + a5n_ma + sp_ma + sn_ma + xgm_ptail_ma
let vss_ma = vecmax(tails)
let vss_total_ma = xs1_sourcep_ma + xs1_sourcen_ma + xs2_tail_ma + xs3_tail_ma + xs4_tail_ma + xs5_tail_ma + xs6_tail_ma + xgm_otail_ma + xgm_ptail_ma

print xs1_sourcep_ma xs1_sourcen_ma a1p_ma a1n_ma
print xs2_tail_ma a2p_ma a2n_ma xs3_tail_ma a3p_ma a3n_ma
print xs4_tail_ma a4p_ma a4n_ma xs5_tail_ma a5p_ma a5n_ma
print xs6_tail_ma sp_ma sn_ma
print xgm_ptail_ma xgm_pp_ma xgm_pn_ma xgm_otail_ma inp_ma inn_ma ct_ma
print vdd_ma vdd_total_ma vss_ma vss_total_ma
.endc
.end
