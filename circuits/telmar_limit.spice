.subckt telmar_limit vdd vss inp inn outp outn los
xblocks vdd vss inp inn outp outn los gp gn gp gn telmar_limit_blocks
.ends telmar_limit

* the filter's outputs (fp, fn) and the transconductor's inputs (gp, gn) are separate
* ports, so that the loop and offset benches open the loop on this same wiring
.subckt telmar_limit_blocks vdd vss inp inn outp outn los fp fn gp gn
xbias vdd vss nbias nbuf la_bias
xcore vdd vss inp inn nbias gp gn sp sn la_core
xlpf sp sn fp fn vss la_lpf
xbuf vdd vss sp sn nbuf outp outn la_buffer
xlos vdd vss outp outn nbuf los la_los

* wire loads between the blocks, estimated
cwnb nbias vss 60f
cwbuf nbuf vss 60f
cwsp sp vss 15f
cwsn sn vss 15f
cwgp fp vss 10f
cwgn fn vss 10f
cwlos los vss 5f
.ends telmar_limit_blocks
