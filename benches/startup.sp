bias start-up under supply ramps of 1 us and 100 us

.param ramp=1u
vsup vdd 0 pwl(0 0 {ramp} {vdd})
xbias vdd 0 nbias nbuf la_bias

* unit tail and the gate load of the chain's other fingers
vtail drain dtail 0
xtail dtail nbias 0 0 sg13_lv_nmos w=80u l=1u ng=4
xfingers drain nbias 0 0 sg13_lv_nmos w=520u l=1u ng=26
vdrain drain 0 0.3

* four buffer fingers and the gate load of the other 180
vbuffer drain dbuffer 0
xbuffer dbuffer nbuf 0 0 sg13_lv_nmos w=80u l=0.5u ng=4
xbuffers drain nbuf 0 0 sg13_lv_nmos w=3600u l=0.5u ng=180

.options method=gear reltol=1e-4

.control
save vdd vtail#branch vbuffer#branch
foreach ramp 1u 100u
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 40u
  let step = $ramp / 500
  let window = stop - 2u
  tran $&step $&stop

  let supply = 0
  let t_supply = -1
  meas tran supply find v(vdd) at=$&stop
  let supply_level = 0.9 * supply
  meas tran t_supply when v(vdd)=$&supply_level rise=1

  * each reference is judged on its own tail: nbias first, then nbuf
  foreach probe vtail vbuffer
    let final = 0
    let t_tail = -1
    meas tran final avg i($probe) from=$&window to=$&stop
    let tail_level = 0.9 * final
    meas tran t_tail when i($probe)=$&tail_level cross=last

    * a tail under 100 uA means the core never left the zero-current state
    if final > 100u and t_supply > 0 and t_tail > 0
      * on the slow ramp the tail settles before the supply reaches 90 %, which is no delay
      let start_us = 1e6 * (t_tail - t_supply)
      if start_us < 0
        let start_us = 0
      end
      echo "start_us = $&start_us"
    else
      echo "no start-up of $probe with the $ramp ramp: final tail $&final A"
    end
  end
end
.endc
.end
