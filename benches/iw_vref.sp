* vref: drop of the drawn reference below the supply, biased by iw_ibias, loaded by the comparator
.include ../ip/iw_ibias.sp
.include ../ip/iw_comparator.sp
xbias vdd 0 nb pb bok iw_ibias
xdut vdd 0 nb pb bok vref ok iw_vref
xcmp vdd 0 vref inm nb pb vdd good good iw_comparator
cgood good 0 5f

* inm at a tap's level and source resistance, 0.55 of the supply through 4.95 Mohm
rta vdd inm 9meg
rtb inm 0 11meg

vsup vs 0 pwl(0 0 10u {vdd} 100u {vdd})
rs vs vdd 10

.control
save v(vdd) v(vref) v(ok)
tran 100n 100u 0 200n
let drop = v(vdd) - v(vref)

* settled: mean of the last 40 us, with ok high all along
let drop_avg = -1
let ok_low = -1
let vdd_avg = -1
meas tran drop_avg avg drop from=60u to=100u
meas tran ok_low min v(ok) from=60u to=100u
meas tran vdd_avg avg v(vdd) from=60u to=100u
if drop_avg > 0 and ok_low > 0.9 * vdd_avg
  let drop_mv = drop_avg * 1e3
  echo "drop_mv = $&drop_mv"
end
.endc
.end
