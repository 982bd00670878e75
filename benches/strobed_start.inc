* strobed_start: for the strobe benches that compare the strobed mode with the always-on one. run
* after trim_pick.inc: the always-on falling trip (mode strap low) in trip_ao, then, with the strap
* tied to the supply, the release time and the first off phase in trel and toff (0 where not found).
* the deck names vsup, xdut, the strap parameter strap and the supply level read back by vlevel
.control
save v(vdd) v(xdut.good)
let level = @vlevel[dc]

* always-on, coarse: a 5 mv/us fall after power-up, stopped at good
let tdown = 40u + (level - 0.8)/5e3
alter @vsup[pwl] = [ 0 0 10u $&level 40u $&level $&tdown 0.8 ]
stop when time > 40u when v(xdut.good) < 0.3
tran 100n $&tdown
delete all
set coarse = 0
let good = v(xdut.good) - 0.5*v(vdd)
meas tran before find good at=40u
let after = vecmin(good + 2*(time lt 40u))
if before gt 0 and after lt 0 and trim_best ge 0
  meas tran tgood when good=0 fall=1 from=40u
  meas tran coarse find v(vdd) at=tgood
  set coarse = $&coarse
end
destroy all
setplot const

* always-on, fine: down at 10 mv/us to 20 mv above the coarse trip, then 0.01 mv/us to 10 mv
* below it, slow enough that the comparator's delay near its threshold moves the trip by well
* under a mV (at 0.05 mv/us it read up to 0.65 mV low against the strobed samples, which decide
* at a held supply)
set trip_ao = 0
if $coarse > 0
  let start = $coarse + 0.02
  let finish = $coarse - 0.01
  let tstart = 40u + (level - start)/1e4
  let tfine = tstart + 10u
  let tend = tfine + (start - finish)/10
  alter @vsup[pwl] = [ 0 0 10u $&level 40u $&level $&tstart $&start $&tfine $&start $&tend $&finish ]
  stop when time > $&tfine when v(xdut.good) < 0.3
  tran 200n $&tend 0 1u
  delete all
  let good = v(xdut.good) - 0.5*v(vdd)
  meas tran before find good at=$&tfine
  let after = vecmin(good + 2*(time lt tfine))
  if before gt 0 and after lt 0
    meas tran tgood when good=0 fall=1 from=$&tfine
    meas tran trip find v(vdd) at=tgood
    echo "trip_ao_v = $&trip"
    set trip_ao = $&trip
  end
  destroy all
  setplot const
end

* strobed: the first off phase after a plain power-up in mode 1, from the release to the first
* window's start
set trel = 0
set toff = 0
if $trip_ao > 0
  alterparam strap=1
  reset
  save v(vdd) v(rst_n) v(xdut.good) v(xdut.held) v(xdut.ck)
  alter @vsup[pwl] = [ 0 0 10u $&level 20m $&level ]
  stop when time > 20u when v(xdut.ck) > 0.6
  tran 1u 20m 0 2u uic
  delete all
  let tlast = time[length(time)-1]
  let half = v(rst_n) - 0.5*v(vdd)
  if tlast lt 19.9m
    meas tran trelease when half=0 rise=1
    let off = tlast - trelease
    set trel = $&trelease
    set toff = $&off
  end
  destroy all
  setplot const
end
.endc
