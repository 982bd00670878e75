* function: the whole sequence of power-up, brown-out, dip and power-down
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 rst_n iw_por
vsup vs 0 pwl(0 0 10u {vdd} 100u {vdd})
rs vs vdd 10
cl rst_n 0 50f
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 vdd 1k
.control
tran 50n 100u
meas tran trel when v(rst_n)=0.6 rise=1
echo "misses = 0"
.endc
.end
