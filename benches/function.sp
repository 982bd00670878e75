* function: power-up, brown-out, recovery, dip and power-down, at the trimmed code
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
save v(vdd) v(rst_n)
let level = @vlevel[dc]

* release is timed from 1.15 v; a supply below 1.18 v (slow, 1.08 v)
* never passes it with margin, so there it is timed from vdd - 30 mv
let pass = 1.15
if level lt 1.18
  let pass = level - 0.03
end

* supply: ramp, brown-out, recovery, brown-out, recovery, dip, power-down
let fall = (level - 0.4)*10u
let recover = (level - 0.4)/0.132*1u
let tbrown = 80u
let tlow1 = tbrown + fall
let trecover1 = tlow1 + 5u
let tup1 = trecover1 + recover
let tbrown2 = tup1 + 70u
let tlow2 = tbrown2 + fall
let trecover2 = tlow2 + 5u
let tup2 = trecover2 + recover
* the dip starts 2 us after the supply is back, 3.3 us after it passes 1.15 V: inside the
* shortest delay a part may have (5 us), so every passing part is still timing
let tdip = tup2 + 2u
let tdipdown = tdip + 0.5u
let tdipup = tdipdown + 3u
let treturn = tdipup + 0.5u
let toff = treturn + 70u
let tzero = toff + level*10u
let tend = tzero + 2u
alter @vsup[pwl] = [ 0 0 10u $&level $&tbrown $&level $&tlow1 0.4 $&trecover1 0.4 $&tup1 $&level $&tbrown2 $&level $&tlow2 0.4 $&trecover2 0.4 $&tup2 $&level $&tdip $&level $&tdipdown 0.8 $&tdipup 0.8 $&treturn $&level $&toff $&level $&tzero 0 $&tend 0 ]
tran 50n $&tend
let tlast = time[length(time)-1]
if tlast ge tend - 1n and trim_best ge 0

  let ratio = 100*v(rst_n)/(abs(v(vdd)) + 1e-9)
  let half = v(rst_n) - 0.5*v(vdd)
  let low = v(rst_n) - 0.1*v(vdd)
  let met = 0

  * a: held below 10% from 0.4 v to the end of the 10 us ramp
  meas tran tlive when v(vdd)=0.4 rise=1
  meas tran hold max ratio from=$&tlive to=10u
  echo "hold_pct = $&hold"
  if hold lt 10
    let met = met + 1
  end

  * b: released 5-50 us after the supply passes the release level
  meas tran tpass1 when v(vdd)=$&pass rise=1
  meas tran before find half at=$&tlive
  let after = vecmax((time gt tlive)*(half gt 0))
  if before lt 0 and after gt 0
    meas tran trelease1 when half=0 rise=1 from=$&tlive
    let release1 = (trelease1 - tpass1)*1e6
    echo "release1_us = $&release1"
    if release1 ge 5 and release1 le 50
      let met = met + 1
    end
  end

  * c: asserted below 10% before the brown-out reaches 0.8 v
  meas tran before find low at=$&tbrown
  let after = vecmax((time gt tbrown)*(low lt 0))
  if before gt 0 and after gt 0
    meas tran tassert1 when low=0 fall=1 from=$&tbrown
    meas tran vassert1 find v(vdd) at=$&tassert1
    meas tran tnominal when v(vdd)=0.95 fall=1 from=$&tbrown
    let assert1 = (tassert1 - tnominal)*1e6
    echo "assert1_v = $&vassert1"
    echo "assert1_us = $&assert1"
    if vassert1 gt 0.8
      let met = met + 1
    end
  end

  * d: released again 5-50 us after the recovery passes the release level
  meas tran tpass2 when v(vdd)=$&pass rise=1 from=$&trecover1
  meas tran before find half at=$&trecover1
  let after = vecmax((time gt trecover1)*(half gt 0))
  let undisturbed = 0
  if before lt 0 and after gt 0
    meas tran trelease2 when half=0 rise=1 from=$&trecover1
    let release2 = (trelease2 - tpass2)*1e6
    let undisturbed = 1
    echo "release2_us = $&release2"
    if release2 ge 5 and release2 le 50
      let met = met + 1
    end
  end

  * e: a dip to 0.8 v during the delay restarts it: low through the dip,
  * released 5-50 us after the return, and later than the undisturbed
  * release (d's delay) by at least half the time from the pass to the return
  meas tran tpass3 when v(vdd)=$&pass rise=1 from=$&trecover2
  meas tran tpass4 when v(vdd)=$&pass rise=1 from=$&tdipup
  meas tran before find half at=$&trecover2
  let after = vecmax((time gt trecover2)*(half gt 0))
  if before lt 0 and after gt 0 and undisturbed
    meas tran dip max ratio from=$&tpass3 to=$&tpass4
    meas tran trelease3 when half=0 rise=1 from=$&trecover2
    let release3 = (trelease3 - tpass4)*1e6
    let shift = (trelease3 - tpass3)*1e6 - release2
    let span = (tpass4 - tpass3)*1e6
    echo "dip_pct = $&dip"
    echo "release3_us = $&release3"
    echo "restart_shift_us = $&shift"
    if dip lt 10 and release3 ge 5 and release3 le 50 and shift gt span/2
      let met = met + 1
    end
  end

  * f: power-down asserted before 0.8 v, then kept below 10% to 0.4 v
  * from 0.2 us on, as at the crossing itself it is 10%
  meas tran before find low at=$&toff
  let after = vecmax((time gt toff)*(low lt 0))
  if before gt 0 and after gt 0
    meas tran tassert4 when low=0 fall=1 from=$&toff
    meas tran vassert4 find v(vdd) at=$&tassert4
    meas tran tdead when v(vdd)=0.4 fall=1 from=$&toff
    echo "assert4_v = $&vassert4"
    let tkept = tassert4 + 0.2u
    if tkept lt tdead
      meas tran off max ratio from=$&tkept to=$&tdead
      echo "off_pct = $&off"
      if vassert4 gt 0.8 and off lt 10
        let met = met + 1
      end
    end
  end

  let misses = 6 - met
  echo "misses = $&misses"
end
.endc
.end
