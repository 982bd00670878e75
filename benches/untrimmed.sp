* untrimmed: falling trip at code 8
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 vdd 1k
cl rst_n 0 50f

* up to vdd, fast to 1.1 V, settle, 1 mV/us to 0.8 V
vsup vs 0 pwl(0 0 10u {vdd} 30u {vdd} 40u 1.1 50u 1.1 350u 0.8)
rs vs vdd 10

.control
save v(vdd) v(xdut.good)
tran 100n 350u 0 100n
let half = v(vdd) / 2

* good high at the window's start
let upper = -1
let trip = -1
meas tran upper find v(xdut.good) at=50u
meas tran trip find v(vdd) when v(xdut.good)=half fall=1 td=50u
if upper > 0.55 and trip > 0
  let trip_mv = trip * 1000
  echo "trip_fall_mv = $&trip_mv"
end
.endc
.end
