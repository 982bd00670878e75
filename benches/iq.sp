* iq: supply current after release
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 vdd 1k
cl rst_n 0 50f

* 1.2 V by the row's reason; release near 40 us, window long after
vsup vs 0 pwl(0 0 10u 1.2 300u 1.2)
rs vs vdd 10

.control
save v(vdd) v(rst_n) v(xdut.xtmr.vc) v(xdut.good) v(xdut.ok) i(vsup)
tran 100n 300u 0 200n

* released, timer done, then the mean over 100 us
let lowest = -1
let charged = -1
let idd = 1
meas tran lowest min v(rst_n) from=150u to=300u
meas tran charged min v(xdut.xtmr.vc) from=150u to=300u
meas tran idd avg i(vsup) from=200u to=300u
if lowest > 1.08 and charged > 0.96 and idd < 0
  let idd_na = -idd * 1e9
  echo "idd_na = $&idd_na"
end
.endc
.end
