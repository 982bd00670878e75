* dips: 150 mV, 100 ns supply dips at 1 MHz on 1.08 V
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
cl rst_n 0 50f

* released at 1.32 V, down to 1.08 V, then 20 dips from 100 us
vsup vs vd pwl(0 0 10u 1.32 70u 1.32 80u 1.08 121u 1.08)
* 100 ns at half depth: 10 ns edges, 90 ns flat; off while the code is picked
.param depth=0
vdip vd 0 pulse(0 {-depth} 100u 10n 10n 90n 1u)
rs vs vdd 10

.include trim_pick.inc

.control
alterparam depth=0.15
reset
alter @vsup[pwl] = [ 0 0 10u 1.32 70u 1.32 80u 1.08 121u 1.08 ]
save v(vdd) v(rst_n)
tran 10n 121u 0 20n
* 1 fV: the supply starts at 0 V
let share = v(rst_n) / (v(vdd) + 1e-15) * 100

* released before the dips
let before = -1
let lowest = -1000
meas tran before find share at=99u
meas tran supply_min min v(vdd) from=100u to=121u
meas tran lowest min share from=100u to=121u
if before > 90 and lowest > -1000 and trim_best ge 0
  echo "rst_min_pct = $&lowest"
end
.endc
.end
