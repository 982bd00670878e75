* ramp: reset hold and release on a supply ramp, trim codes 0 and 15
.include ../ip/iw_por.sp
.param high=0
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
vsup vs 0 pwl(0 0 {tramp} 1.32)
rs vs vdd 10
cl rst_n 0 50f

* trim pins, all four to 0 or to vdd
etrim tp 0 vdd 0 {high}
rt0 t0 tp 1k
rt1 t1 tp 1k
rt2 t2 tp 1k
rt3 t3 tp 1k

* ramp time, read back in control
vramp nramp 0 {tramp}
rramp nramp 0 1meg

.control
save v(vdd) v(rst_n) v(xdut.good)
let ramp = @vramp[dc]
let fast = ramp lt 1e-4
set holds = ( )
set releases = ( )
foreach code 0 15
  let high = $code/15
  alterparam high=$&high
  reset

  * coarse rise at 5 mv/us to 1.4 v, from 0.70 v held 50 us to settle
  * the start-up (good and ok are high for 40 us at the slow corner);
  * slow runs stop at good, as the timer's end can stall ngspice. a good
  * already high at 60 us (a rising trip below 0.70 v) leaves the code unmeasured
  alter @vsup[pwl] = [ 0 0 10u 0.70 60u 0.70 186u 1.4 ]
  stop when time > 60u when v(xdut.good) > 0.55
  tran 100n 190u
  delete all
  reset
  set coarse = 0
  set early = 0
  meas tran before find v(xdut.good) at=60u
  if before gt 0.45
    set early = 1
  end
  let after = vecmax(v(xdut.good)*(time gt 60u))
  if before lt 0.45 and after gt 0.45
    meas tran tgood when v(xdut.good)=0.45 rise=1 from=60u
    meas tran coarse find v(vdd) at=tgood
    set coarse = $&coarse
  end
  destroy all

  * fine rise at 0.25 mv/us from 70 mv below the coarse trip (not below
  * 0.70 v), after the same settling: at 1 mv/us the comparator lagged 15 mv;
  * with no trip below 1.4 v the supply never reaches it, the window is all
  set trip = 2
  if $coarse > 0
    let start = $coarse - 0.07
    if start lt 0.70
      let start = 0.70
    end
    let finish = $coarse + 0.01
    let tstart = 60u + (start - 0.70)*100u
    let tslow = tstart + 10u
    let tfinish = tslow + (finish - start)*4m
    alter @vsup[pwl] = [ 0 0 10u 0.70 60u 0.70 $&tstart $&start $&tslow $&start $&tfinish $&finish ]
    stop when time > $&tslow when v(xdut.good) > 0.55
    tran 100n $&tfinish
    delete all
    reset
    meas tran before find v(xdut.good) at=$&tslow
    let after = vecmax(v(xdut.good)*(time gt tslow))
    if before lt 0.45 and after gt 0.45
      meas tran tgood when v(xdut.good)=0.45 rise=1 from=$&tslow
      meas tran trip find v(vdd) at=tgood
      echo "trip_code{$code}_v = $&trip"
      set trip = $&trip
    end
    destroy all
  end

  * the specified ramp from all nodes at 0 v
  alter @vsup[pwl] = [ 0 0 $&ramp 1.32 ]
  if fast
    let tstep = 20n
    let tstop = ramp + 70u
  else
    let tstep = ramp/1000
    let tstop = ramp + 20u
    if $trip lt 1.315
      let tstop = ramp*($trip + 0.01)/1.32
    end
  end
  tran $&tstep $&tstop uic
  let tlast = time[length(time)-1]
  if tlast lt tstop - 1n
    destroy all
    continue
  end
  let ratio = 100*v(rst_n)/(abs(v(vdd)) + 1e-9)
  let half = v(rst_n) - 0.5*v(vdd)
  meas tran tlive when v(vdd)=0.4 rise=1
  let thigh = tstop
  if $trip lt 1.315
    meas tran thigh when v(vdd)=$trip rise=1
  end
  meas tran hold max ratio from=$&tlive to=$&thigh
  echo "hold_code{$code}_pct = $&hold"
  if $early eq 0
    set holds = ( $holds $&hold )
  end

  let good = v(xdut.good) - 0.5*v(vdd)
  meas tran before find good at=$&tlive
  let after = vecmax(good*(time gt tlive))
  if before lt 0 and after gt 0
    meas tran tgood when good=0 rise=1 from=$&tlive
    meas tran vgood find v(vdd) at=tgood
    echo "good_code{$code}_v = $&vgood"
  end

  if fast
    meas tran tpass when v(vdd)=1.15 rise=1
    meas tran before find half at=$&tlive
    let after = vecmax(half*(time gt tlive))
    if before lt 0 and after gt 0
      meas tran trelease when half=0 rise=1 from=$&tlive
      let release = (trelease - tpass)*1e6
      echo "release_code{$code}_us = $&release"
      set releases = ( $releases $&release )
    end
  end
  destroy all
end

* judged figures only when both codes gave one
let count = 0
foreach value $holds
  let count = count + 1
end
if count eq 2
  foreach value $holds
    echo "rst_hold_pct = $value"
  end
end
let count = 0
foreach value $releases
  let count = count + 1
end
if count eq 2
  foreach value $releases
    echo "t_release_us = $value"
  end
end
.endc
.end
