* model mismatch: the reference's drop, the comparator's falling edge and the tap ratio at code 8, at 0.95 V
xbias vdd 0 nb pb bok iw_ibias
xref vdd 0 nb pb bok vref ok iw_vref
xcmp vdd 0 vref inm nb pb vdd good good iw_comparator
cgood good 0 5f
rta vdd inm 10meg
rtb inm 0 10meg

* the comparator on its own bias, inp at the reference's vref and inm swept from 25 mV below
* it to 25 mV above at 0.5 mV/us, so the common mode follows whatever drop the reference has
xbias2 vdd 0 nb2 pb2 bok2 iw_ibias
xcmp2 vdd 0 inp inm2 nb2 pb2 vdd good2 good2 iw_comparator
cw good2 0 4f
ep sp 0 vref 0 1
rp sp inp 1meg
em sv 0 vref 0 1
vm sm sv pwl(0 -0.025 30u -0.025 130u 0.025)
rm sm inm2 1meg

* code 8, hysteresis segment shorted, enabled
xdiv vdd 0 0 0 0 vdd vdd vdd vtap iw_divider
ctap vtap 0 1f

vsup vs 0 pwl(0 0 10u 0.95)
rs vs vdd 10

.control
save v(vdd) v(vref) v(ok) v(inp) v(inm2) v(good2) v(vtap)
tran 100n 130u 0 200n
let drop = v(vdd) - v(vref)
let edge = v(inm2) - v(inp)
let drop_avg = -1
let ok_low = -1
let upper = -1
let tedge = -1
meas tran drop_avg avg drop from=20u to=30u
meas tran tap_avg avg v(vtap) from=20u to=30u
meas tran vdd_avg avg v(vdd) from=20u to=30u
meas tran ok_low min v(ok) from=20u to=30u
meas tran upper find v(good2) at=30u
meas tran tedge when v(good2)=0.475 fall=1 from=30u
* a sample whose reference is not in regulation 10 us after the supply reached 0.95 V, or
* whose comparator shows no falling edge, prints a 0 flag and no figures
let regulated = 0
let edge_found = 0
if drop_avg > 0 and ok_low > 0.85
  let regulated = 1
end
if upper > 0.85 and tedge > 30u
  let edge_found = 1
end
echo "regulated = $&regulated"
echo "edge_found = $&edge_found"
if regulated eq 1 and edge_found eq 1
  meas tran offset find edge at=$&tedge
  let drop_mv = drop_avg * 1e3
  let offset_mv = offset * 1e3
  let ratio_ppm = tap_avg / vdd_avg * 1e6
  echo "drop_mv = $&drop_mv"
  echo "offset_mv = $&offset_mv"
  echo "ratio_ppm = $&ratio_ppm"
end
.endc
.end
