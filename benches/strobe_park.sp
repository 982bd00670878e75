* strobe_park: the strobed mode (MODE = 1) with the supply parked 5 mV above the always-on falling
* trip for 20 periods, whole circuit at the trimmed code, at the corner's supply and temperature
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

* the supply brought to 5 mv above the always-on trip before the first window and held there for
* 21 periods (the period taken as 1.2 times the first off phase, as in the strobe bench); a reset
* stops the run
.control
save v(vdd) v(rst_n) v(xdut.ck)
let level = @vlevel[dc]
let trel = $trel
let toff = $toff
if trel gt 0 and toff gt 200u
  let trip_ao = $trip_ao
  let period = 1.2*toff
  let park = trip_ao + 0.005
  let ua0 = 100u
  let ua1 = ua0 + (level - park)/1e4
  let tend = ua1 + 21*period
  alter @vsup[pwl] = [ 0 0 10u $&level $&ua0 $&level $&ua1 $&park $&tend $&park ]
  stop when time > $&ua1 when v(rst_n) < 0.3
  tran 1u $&tend 0 2u uic
  delete all
  let tlast = time[length(time)-1]
  let ratio = 100*v(rst_n)/(abs(v(vdd)) + 1e-9)
  let clock = v(xdut.ck) - 0.5*v(vdd)
  * windows that ended (samples taken) while parked, counted from ck's falling edges
  let n = length(time)
  let windows = 0
  let k = 1
  while k lt n
    if time[k] gt ua1 and clock[k] lt 0 and clock[k - 1] ge 0
      let windows = windows + 1
    end
    let k = k + 1
  end
  echo "park_windows = $&windows"
  meas tran park_min min ratio from=$&ua1 to=$&tlast
  * a reset stops the run early and reads low; a whole run must hold 20 samples to count
  if windows ge 20 or park_min lt 90
    echo "park_min_pct = $&park_min"
  else
    echo "strobe_park: fewer than 20 windows while parked"
  end
end
.endc
.end
