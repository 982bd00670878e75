* iw_osc: period, window, current and stop of the strobe oscillator, biased by iw_ibias
.include ../ip/iw_ibias.sp
.include ../ip/iw_osc.sp
xbias vdd 0 nb pb bok iw_ibias
xdut vddo 0 nb pb run ck iw_osc
vosc vdd vddo 0
xck ck 0 cparasitic c=5f

vsup vs 0 pwl(0 0 10u {vdd})
rs vs vdd 10

* run as from a standard cell: 10 kohm, 1 ns edges; the supply ramps with run low
vrun runs 0 pwl(0 0 100u 0 100.001u {vdd})
rrun runs run 10k

* supply read back in control
vlevel nlevel 0 {vdd}
rlevel nlevel 0 1meg

.control
save v(vdd) v(run) v(ck) v(xdut.ro) v(xdut.rw) i(vosc)
let level = @vlevel[dc]
let half = level/2
let low = level/10

* run 1: two whole periods at slow and at ss, 0 C, 1.32 V (3.5 ms), from run rising at 100 us
tran 100n 4m 0 1u
let tlast = time[length(time)-1]
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tf2 = -1
let held = -1
meas tran held max v(ck) from=0 to=99u
meas tran trun when v(run)=$&half rise=1
meas tran tr1 when v(ck)=$&half rise=1
meas tran tf1 when v(ck)=$&half fall=1
meas tran tr2 when v(ck)=$&half rise=2
meas tran tf2 when v(ck)=$&half fall=2
if tlast ge 4m - 1n and tf2 > tr2 and tr2 > tf1 and tf1 > tr1 and tr1 > trun
  let period_us = (tf2 - tf1)*1e6
  let window_us = (tf2 - tr2)*1e6
  let first_period_us = (tf1 - trun)*1e6
  let hold_pct = held/level*100
  let period_ratio = period_us/window_us
  let first_period_pct = (first_period_us/period_us - 1)*100
  let iosc = 1
  meas tran iosc avg i(vosc) from=$&tr1 to=$&tr2
  let iq_na = iosc*1e9
  echo "period_us = $&period_us"
  echo "window_us = $&window_us"
  echo "first_period_us = $&first_period_us"
  echo "first_period_pct = $&first_period_pct"
  echo "period_ratio = $&period_ratio"
  echo "iq_na = $&iq_na"
  echo "hold_pct = $&hold_pct"

* run 2: run falls in the middle of the first window, then the idle current
  let tstop = tr1 + (tf1 - tr1)/2
  let tstop2 = tstop + 1n
  let tend = tstop + 300u
  let tidle = tstop + 200u
  set tstop = $&tstop
  set tstop2 = $&tstop2
  set tend = $&tend
  set tidle = $&tidle
  set level = $&level
  set low = $&low
  let high = level*0.9
  set high = $&high
  alter @vrun[pwl] = [ 0 0 100u 0 100.001u $level $tstop $level $tstop2 0 ]
  tran 1n $tend 0 1u
  let tlast2 = time[length(time)-1]
  let tstop = $tstop
  let tend = $tend
  let stop = -1
  let ro_max = 1
  let rw_max = 1
  let idle = 1
  meas tran stop trig v(run) val=$high fall=1 targ v(ck) val=$low fall=1
  meas tran idle avg i(vosc) from=$tidle to=$tend
  meas tran ro_max max v(xdut.ro) from=$tidle to=$tend
  meas tran rw_max max v(xdut.rw) from=$tidle to=$tend
  let ck_max = 1
  meas tran ck_max max v(ck) from=$tidle to=$tend
  if tlast2 ge tend - 1n and stop > 0 and ro_max < 0.01 and rw_max < 0.01 and ck_max < low
    let stop_us = stop*1e6
    let idle_pa = idle*1e12
    echo "stop_us = $&stop_us"
    echo "idle_pa = $&idle_pa"
  end
end
.endc
.end
