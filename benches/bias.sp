constant-gm bias, supply sensitivity and amplifier loops

vsup vdd 0 {vdd}
xbias vdd 0 nbias nbuf la_bias

* unit tail
vtail drain dtail 0
xtail dtail nbias 0 0 sg13_lv_nmos w=80u l=1u ng=4

* one finger at the reference diode's own drain voltage
ereference copy 0 nbias 0 1
vreference copy dcopy 0
xcopy dcopy nbias 0 0 sg13_lv_nmos w=20u l=1u ng=1

* gates of the chain's other fingers
xfingers drain nbias 0 0 sg13_lv_nmos w=500u l=1u ng=25
vdrain drain 0 0.3

* half circuit of a four-unit stage: a pair device at half of four unit tails, and a load
fhalf 0 replica vtail 2
xreplica replica replica 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
ireplica 0 replica dc 0 ac 1
xunit unit 0 0 rsil w=1u l=77.5u
iunit 0 unit dc 0 ac 1

* the buffer on nbuf, its inputs at s6's common mode and its outputs into the pins' load
vbuffer vbuf 0 {vdd}
vcommon common 0 {vdd-0.26}
vplus sp common dc 0 ac 0.5
vminus sn common dc 0 ac -0.5
xbuffer vbuf 0 sp sn nbuf outp outn la_buffer
rload outp outn 100
clp outp 0 0.3p
cln outn 0 0.3p

* the same core and amplifier wired as in la_bias, with both amplifier inputs
* opened for ac. a second amplifier, tied to pg for dc only, keeps the input
* load on d2 and n1.
vloop vloop 0 {vdd}
xcore vloop 0 nloop pg n1 d2 la_bias_core
xamp vloop 0 inp inn pg nloop la_bias_amp
xdummy vloop 0 d2 n1 pgdummy nloop la_bias_amp
lout pgdummy pg 1g
lplus d2 inp 1g
lminus n1 inn 1g
cplus inp drive 1
cminus inn 0 1
vdrive drive 0 dc 0 ac 1
xloop fingers nloop 0 0 sg13_lv_nmos w=600u l=1u ng=30
vfingers fingers 0 0.3

* the buffer core's amplifier opened the same way, with its replica loop closed; the
* amplifier tails take a reference of their own, which leaves the chain's loop as it was
xcore2 vloop 0 nloop2 pg2 n12 d22 la_bias_core
xamp2 vloop 0 d22 n12 pg2 nloop2 la_bias_amp
xbcore vloop 0 bpg bn1 bd2 la_bias_buffer_core
xbamp vloop 0 binp binn bpg nloop2 la_bias_amp
xbdummy vloop 0 bd2 bn1 bpgdummy nloop2 la_bias_amp
lbout bpgdummy bpg 1g
lbplus bd2 binp 1g
lbminus bn1 binn 1g
cbplus binp bdrive 1
cbminus binn 0 1
vbdrive bdrive 0 dc 0 ac 1
xbreplica vloop 0 bn1 bnbuf bsense la_bias_replica
xbtamp vloop 0 bsense bpg bnbuf bpg la_bias_tail_amp
xbload fingers bnbuf 0 0 sg13_lv_nmos w=3680u l=0.5u ng=184

* and a second buffer reference with the replica amplifier's input opened
xrcore vloop 0 rpg rn1 rd2 la_bias_buffer_core
xramp vloop 0 rd2 rn1 rpg nloop2 la_bias_amp
xrreplica vloop 0 rn1 rnbuf rsense la_bias_replica
xrtamp vloop 0 rinp rpg rnbuf rpg la_bias_tail_amp
xrdummy vloop 0 rsense rpg rdummy rpg la_bias_tail_amp
lrout rdummy rnbuf 1g
lrplus rsense rinp 1g
crplus rinp rdrive 1
vrdrive rdrive 0 dc 0 ac 1
xrload fingers rnbuf 0 0 sg13_lv_nmos w=3680u l=0.5u ng=184

.control
save replica unit vtail#branch vreference#branch vsup#branch vbuffer#branch nbias outp outn sp sn
+ vloop d2 n1 inp inn bd2 bn1 binp binn rsense rinp

* operating point at the corner
op
let bias = -i(vsup)
let reference = i(vreference)
let corner_tail = i(vtail)
let buffer_current = -i(vbuffer)
set corner = $curplot

* supply sweep, with the loop copies switched off: each op would otherwise start them up
* again, which takes most of the run
let loop_supply = v(vloop)
alter vloop dc = 0
setplot const
let supply = vector(9) * 0.03 + 1.08
let tail = vector(9)
let gain = vector(9)
let buffer = vector(9)
let buffer_gain = vector(9)
let k = 0
while k < 9
  alter vsup dc = const.supply[const.k]
  alter vbuffer dc = const.supply[const.k]
  alter vcommon dc = const.supply[const.k] - 0.26
  op
  let current = i(vtail)
  let drawn = -i(vbuffer)
  set point = $curplot
  ac lin 1 1k 1k
  let ratio = abs(v(unit)) / abs(v(replica))
  let through = abs(v(outp) - v(outn)) / abs(v(sp) - v(sn))
  set sweep = $curplot
  setplot const
  let tail[k] = {$point}.current
  let buffer[k] = {$point}.drawn
  let gain[k] = {$sweep}.ratio
  let buffer_gain[k] = {$sweep}.through
  let k = k + 1
end

* open loops at the corner supply, one drive at a time: chain core, buffer core, buffer replica
alter vloop dc = {$corner}.loop_supply
let dc_db = vector(3)
let dc_deg = vector(3)
let unity = vector(3)
let unity_deg = vector(3)
let which = 0
while which < 3
  alter @vdrive[acmag] = const.which eq 0
  alter @vbdrive[acmag] = const.which eq 1
  alter @vrdrive[acmag] = const.which eq 2
  ac dec 20 10 10g
  if const.which eq 0
    let loop = -(v(d2) - v(n1)) / (v(inp) - v(inn))
  end
  if const.which eq 1
    let loop = -(v(bd2) - v(bn1)) / (v(binp) - v(binn))
  end
  if const.which eq 2
    let loop = -v(rsense) / v(rinp)
  end
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let loop_dc_db = -1
  let loop_dc_deg = 180
  let crossover = -1
  let crossover_deg = 0
  meas ac loop_dc_db find loop_db at=10
  meas ac loop_dc_deg find loop_deg at=10
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_deg find loop_deg when loop_db=0 fall=1
  set open = $curplot
  setplot const
  let dc_db[which] = {$open}.loop_dc_db
  let dc_deg[which] = {$open}.loop_dc_deg
  let unity[which] = {$open}.crossover
  let unity_deg[which] = {$open}.crossover_deg
  let which = which + 1
end

* a tail under 100 uA means a point sat in the zero-current state
let lowest_tail = vecmin(tail)
let corner_tail = {$corner}.corner_tail
let lowest_buffer = vecmin(buffer)
if lowest_tail > 100u and corner_tail > 100u and lowest_buffer > 1m
  let bias_ua = 1e6 * {$corner}.bias
  let reference_ua = 1e6 * {$corner}.reference
  let tail_ua = 1e6 * corner_tail
  let nbias_v = {$corner}.v(nbias)
  let gm_rd = mean(gain)
  let tail_supply_pct = 100 * (vecmax(tail) - lowest_tail) / mean(tail)
  let gm_rd_supply_pct = 100 * (vecmax(gain) - vecmin(gain)) / gm_rd
  let buffer_ma = 1e3 * {$corner}.buffer_current
  let buffer_supply_pct = 100 * (vecmax(buffer) - lowest_buffer) / mean(buffer)
  let buffer_gain_db = db(mean(buffer_gain))
  let buffer_gain_supply_pct = 100 * (vecmax(buffer_gain) - vecmin(buffer_gain)) / mean(buffer_gain)
  print supply tail gain
  print buffer buffer_gain
  echo "bias_ua = $&bias_ua"
  echo "reference_ua = $&reference_ua"
  echo "tail_ua = $&tail_ua"
  echo "nbias_v = $&nbias_v"
  echo "gm_rd = $&gm_rd"
  echo "tail_supply_pct = $&tail_supply_pct"
  echo "gm_rd_supply_pct = $&gm_rd_supply_pct"
  echo "buffer_ma = $&buffer_ma"
  echo "buffer_supply_pct = $&buffer_supply_pct"
  echo "buffer_gain_db = $&buffer_gain_db"
  echo "buffer_gain_supply_pct = $&buffer_gain_supply_pct"
else
  echo "bias in the zero-current state: tail $&corner_tail A at the corner, $&lowest_tail A lowest in the sweep, buffer $&lowest_buffer A lowest"
end

* a loop that starts near 180 degrees is positive feedback and has no margin to report
let which = 0
while which < 3
  if dc_db[which] > 0 and abs(dc_deg[which]) < 45 and unity[which] > 0
    let bias_crossover_mhz = 1e-6 * unity[which]
    let bias_pm_deg = 180 + unity_deg[which]
    echo "bias_crossover_mhz = $&bias_crossover_mhz"
    echo "bias_pm_deg = $&bias_pm_deg"
  else
    echo "loop $&which: no negative-feedback unity crossing"
  end
  let which = which + 1
end
.endc
.end
