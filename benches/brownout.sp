* brownout: reset assertion on a 0.1 V/us supply fall, at the trimmed code
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
vsup vs 0 pwl(0 0 10u {vdd})
rs vs vdd 10
cl rst_n 0 50f

* supply read back in control
vlevel nlevel 0 {vdd}
rlevel nlevel 0 1meg

.include trim_pick.inc

.control
save v(vdd) v(rst_n) v(xdut.good)
let level = @vlevel[dc]

* coarse fall at 5 mv/us after power-up at the picked code, stopped at good
let tdown = 40u + (level - 1.07)*10u
alter @vsup[pwl] = [ 0 0 10u $&level 40u $&level $&tdown 1.07 100u 0.77 ]
stop when time > 40u when v(xdut.good) < 0.35
tran 100n 100u
delete all
reset
set coarse = 0
meas tran before find v(xdut.good) at=40u
let after = vecmin(v(xdut.good) + 2*(time lt 40u))
if before gt 0.45 and after lt 0.45
  meas tran tgood when v(xdut.good)=0.45 fall=1 from=40u
  meas tran coarse find v(vdd) at=tgood
  set coarse = $&coarse
end
destroy all

* power-up and release, fine fall at 0.25 mv/us from 60 mv above the
* coarse trip (not above vdd - 10 mv) to 10 mv below it,
* back up and release, then the 0.1 v/us fall to 0.4 v
if $coarse > 0
  let start = $coarse + 0.06
  if start gt level - 0.01
    let start = level - 0.01
  end
  let finish = $coarse - 0.01
  let tslow = 80u + (level - start)*10u + 10u
  let tfine = tslow + (start - finish)*4m
  let tback = tfine + (level - finish)*10u
  let tfall = tback + 70u
  let tlow = tfall + (level - 0.4)*10u
  let tend = tlow + 2u
  let tstart = tslow - 10u
  alter @vsup[pwl] = [ 0 0 10u $&level 80u $&level $&tstart $&start $&tslow $&start $&tfine $&finish $&tback $&level $&tfall $&level $&tlow 0.4 $&tend 0.4 ]
  tran 100n $&tend
  let tlast = time[length(time)-1]
  meas tran before find v(xdut.good) at=$&tslow
  let after = vecmin(v(xdut.good) + 2*(time lt tslow) + 2*(time gt tfine))
  if tlast ge tend - 1n and before gt 0.45 and after lt 0.45 and trim_best ge 0
    meas tran ttrip when v(xdut.good)=0.45 fall=1 from=$&tslow
    meas tran trip find v(vdd) at=ttrip
    echo "trip_fall_v = $&trip"
    let low = v(rst_n) - 0.1*v(vdd)
    meas tran tcross when v(vdd)=$&trip fall=1 from=$&tfall
    meas tran before find low at=$&tfall
    let after = vecmin(low + 2*(time lt tfall))
    if before gt 0 and after lt 0
      meas tran tassert when low=0 fall=1 from=$&tfall
      let assert = (tassert - tcross)*1e6
      echo "t_assert_us = $&assert"
      meas tran vassert find v(vdd) at=tassert
      echo "vdd_assert_v = $&vassert"
    end
  end
end
.endc
.end
