* startup: bias and reference settling from all nodes at 0 V
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 vdd 1k
cl rst_n 0 50f

vsup vs 0 pwl(0 0 {tramp} {vdd} {tramp + 300u} {vdd})
rs vs vdd 10
.csparam stop = {tramp + 300u}

* bench probe, not product: a copy of the bias unit nmos mirrors its current
* into an ammeter held at 0.15 V, near the diode's own drain voltage;
* it adds one unit's gate to nb, about a tenth of that net's load
xprobe pd xdut.nb 0 0 sg13_lv_nmos w=1u l=10u ng=1
vprobe pd 0 0.15

* 50 ns ammeter filter, 1 V per uA: drops the probe gate's displacement
* current on ns kicks of nb (the release edge), keeps the channel current
bprobe 0 pf i = -i(vprobe)
rprobe pf 0 1meg
cprobe pf 0 50f

.control
save v(vdd) v(xdut.vref) v(pf) v(xdut.vtap) v(xdut.ok)
tran 100n $&stop 0 200n
let ibias = v(pf) / 1meg
let vref = v(xdut.vref)
let drop = v(vdd) - v(xdut.vref)

* settled: the mean of the last 50 us
let t_end = stop - 50u
let ibias_end = 0
let vref_end = 0
let drop_end = 0
meas tran ibias_end avg ibias from=$&t_end to=$&stop
meas tran vref_end avg vref from=$&t_end to=$&stop
meas tran drop_end avg drop from=$&t_end to=$&stop
let ibias_out = abs(ibias - ibias_end) - 0.1 * ibias_end
let vref_out = abs(vref - vref_end) - 0.02 * vref_end
let drop_out = abs(drop - drop_end) - 0.02 * drop_end

let t_supply = -1
let t_ibias = -1
let t_vref = -1
let t_drop = -1
meas tran t_supply when v(vdd)=0.9 rise=1
meas tran t_ibias when ibias_out=0 cross=last
meas tran t_vref when vref_out=0 cross=last
meas tran t_drop when drop_out=0 cross=last
* the reference's output is its drop below the supply: VREF = VDD - drop, so the node
* itself follows the ramp by design and is only recorded
* a settle time only for a live reference: OK high and the drop within 0.30-0.55 V at the end.
* the corners' drops lie from 0.36 to 0.47 V and the 16 codes trim 0.36-0.46 V; a clamped
* reference reads the whole supply and an unbiased one near 0, and either prints the miss 1000 us
let vdd_end = 0
let ok_end = 0
meas tran vdd_end avg v(vdd) from=$&t_end to=$&stop
meas tran ok_end avg v(xdut.ok) from=$&t_end to=$&stop
let live = (ok_end gt 0.5 * vdd_end) * (drop_end gt 0.30) * (drop_end lt 0.55)
let timed = (t_supply gt 0) * (t_ibias gt 0) * (t_drop gt 0) * (ibias_end gt 0)
if live eq 0
  echo "startup miss: no live reference at the end, OK $&ok_end V, drop $&drop_end V"
  echo "settle_us = 1000"
end
if live eq 1 and timed eq 0
  echo "startup miss: a settling time was not found"
  echo "settle_us = 1000"
end
if live eq 1 and timed eq 1
  let t_last = t_ibias
  if t_drop > t_ibias
    let t_last = t_drop
  end
  * settled before the supply reached 0.9 V reads 0
  let settle_us = (t_last - t_supply) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
if t_supply > 0 and t_vref > 0 and vref_end > 0
  let vref_node_us = (t_vref - t_supply) * 1e6
  if vref_node_us < 0
    let vref_node_us = 0
  end
  echo "vref_node_us = $&vref_node_us"
end

* review R1: slow 0.4 to 1.0 V; the comparator's inputs read good
* (inp = vref above inm = vtap) while ok and below the 0.95 V trip
alter @vsup[pwl] = [ 0 0 10u 0.4 20u 0.4 620u 1.0 ]
tran 100n 620u 0 200n
let wrong = (v(xdut.vref) gt v(xdut.vtap)) * (v(xdut.ok) gt v(vdd) / 2) * (v(vdd) lt 0.95)
* the count means something only if OK rose in this part, 0.1 V above half the supply (the
* difference starts at 0 and reads 1e-16 when OK stays low): else it prints the miss 620 us
let ok_over = v(xdut.ok) - v(vdd) / 2
let ok_rose = -1
meas tran ok_rose max ok_over from=0 to=620u
let low_us = -1
meas tran low_us integ wrong from=0 to=620u
if ok_rose le 0.1
  echo "lowsupply miss: OK never rose above half the supply"
  echo "lowsupply_violations = 620"
end
if ok_rose > 0.1 and low_us > -1
  let lowsupply_violations = low_us * 1e6
  echo "lowsupply_violations = $&lowsupply_violations"
end
.endc
.end
