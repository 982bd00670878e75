* strobe_trip: the falling trip in the strobed mode (MODE = 1) against the always-on one (MODE = 0),
* whole circuit at the trimmed code, at the corner's supply and temperature
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 mode rst_n iw_por
vsup vs 0 pwl(0 0 10u {vdd})
rs vs vdd 10
cl rst_n 0 50f

* the node's decoupling, as in the strobe bench
cdec vdd 0 100p

* mode strap, low for the trim pick and the always-on runs, then tied to the supply
.param strap=0
emode ms 0 vdd 0 {strap}
rmode ms mode 1k

* supply read back in control
vlevel nlevel 0 {vdd}
rlevel nlevel 0 1meg

.include trim_pick.inc
.include strobed_start.inc

* strobed: the supply brought to 8 mv above the always-on trip before the first window, then
* lowered 1 mv a period (the period taken as 1.2 times the first off phase, as in the strobe
* bench) until the reset falls
.control
save v(vdd) v(rst_n) v(xdut.held) v(xdut.ck)
let level = @vlevel[dc]
let trel = $trel
let toff = $toff
if trel gt 0 and toff gt 200u
  let trip_ao = $trip_ao
  let period = 1.2*toff
  let high = trip_ao + 0.008
  let ua0 = 100u
  let ua1 = ua0 + (level - high)/1e4
  let tend = ua1 + 16*period + 0.5*toff
  let rate = 0.001/period
  let final = high - rate*(tend - ua1)
  alter @vsup[pwl] = [ 0 0 10u $&level $&ua0 $&level $&ua1 $&high $&tend $&final ]
  stop when time > $&ua1 when v(rst_n) < 0.3
  tran 1u $&tend 0 2u uic
  delete all
  let half = v(rst_n) - 0.5*v(vdd)
  let held = v(xdut.held) - 0.5*v(vdd)
  let clock = v(xdut.ck) - 0.5*v(vdd)
  let bad = vecmax((time gt ua1)*(held lt 0))
  if bad gt 0
    meas tran tbad when held=0 fall=1 from=$&ua1
    * the sample that read bad is the last window end before held fell; the one before it read
    * good, if there was a window before it
    let tafter = tbad + 1u
    meas tran tk1 when clock=0 fall=last from=$&ua1 to=$&tafter
    let tprev = tk1 - 0.5*toff
    let earlier = vecmax((time gt ua1)*(time lt tprev)*(clock gt 0))
    if earlier gt 0
      meas tran tk0 when clock=0 fall=last from=$&ua1 to=$&tprev
      * 1 us before each edge (the supply moves about 1 uV in it): the run stops within ns of
      * the last edge, and a time printed to seven digits can land past the run's end
      let ub1 = tk1 - 1u
      let ub0 = tk0 - 1u
      meas tran vbad find v(vdd) at=$&ub1
      meas tran vgood find v(vdd) at=$&ub0
      let trip_st = (vbad + vgood)/2
      let diff = (trip_st - trip_ao)*1000
      echo "trip_strobed_v = $&trip_st"
      echo "strobed_minus_ao_mv = $&diff"
    else
      * the first window already read bad: the strobed trip lies at least 8 mV above
      echo "strobe_trip: the first window read bad"
      echo "strobed_minus_ao_mv = 8"
    end
  else
    echo "strobe_trip: no window read bad down to 8 mV below the always-on trip"
    echo "strobed_minus_ao_mv = -8"
  end
end
.endc
.end
