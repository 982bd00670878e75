* iw_comparator: delay from the inputs' crossing to GOOD falling, from EN falling to GOOD falling,
* and the hysteresis on a slow sweep, biased by iw_ibias; HELD tied to GOOD, as the logic passes
* GOOD on in the always-on mode
.include ../ip/iw_ibias.sp
xbias vdd 0 nb pb bok iw_ibias
xdut vdd 0 inp inm nb pb en good good iw_comparator

* en as from a kit nand: 0.1 ns edge, 1 kohm
ven sen 0 pwl(0 0 10u {vdd})
ren sen en 1k
vsup vs 0 pwl(0 0 10u {vdd})
rs vs vdd 10

* the timer's input: wire and a nand-sized pair
cw good 0 4f
xln gb good 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xlp gb good vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* inp at the vref level; inm from 30 mv below to 30 mv above it at 45 mv/us after settling,
* both through 1 meg as from the reference and the divider tap
vp sp 0 pwl(0 0 10u {vdd-0.425})
rp sp inp 1meg
vm sm 0 pwl(0 0 10u {vdd-0.455} 40u {vdd-0.455} 41.3333u {vdd-0.395})
rm sm inm 1meg

* supply read back in control
vlevel nlevel 0 {vdd}
rlevel nlevel 0 1meg

.control
save v(vdd) v(inp) v(inm) v(good) v(en)
let level = @vlevel[dc]
let half = level/2
tran 10n 46u 0 20n
let tlast = time[length(time)-1]
meas tran before find v(good) at=39u
meas tran after find v(good) at=45u
if tlast ge 46u - 1n and before gt half and after lt half
  meas tran tcross when v(inm)=v(inp) rise=1 from=39u
  meas tran tfall when v(good)=$&half fall=1 from=39u
  let delay = (tfall - tcross)*1e6
  echo "t_fall_us = $&delay"
end
destroy all

* good high, then en falls: the register that samples good on that edge needs good to hold
let below = level - 0.455
alter @vm[pwl] = [ 0 0 10u $&below ]
alter @ven[pwl] = [ 0 0 10u $&level 30u $&level 30.0001u 0 ]
tran 1n 31u 0 1n
let tlast = time[length(time)-1]
let high = level*0.9
meas tran before find v(good) at=29.9u
if tlast ge 31u - 1n and before gt high
  meas tran toff when v(en)=$&half fall=1 from=29.9u
  meas tran tgood when v(good)=$&high fall=1 from=29.9u
  let off = (tgood - toff)*1e9
  echo "t_off_ns = $&off"
end
destroy all

* hysteresis: inm from 5 mv below inp to 5 mv above it and back at 0.02 mv/us, slow enough that
* the crossing delay moves each edge by well under a tenth of a mv
alter @ven[pwl] = [ 0 0 10u $&level ]
let below = level - 0.430
let above = level - 0.420
alter @vm[pwl] = [ 0 0 10u $&below 40u $&below 540u $&above 560u $&above 1060u $&below ]
tran 100n 1060u 0 1u
let tlast = time[length(time)-1]
let good = v(good) - half
meas tran before find good at=40u
meas tran middle find good at=550u
let after = vecmax(good*(time gt 560u))
if tlast ge 1060u - 1n and before gt 0 and middle lt 0 and after gt 0
  meas tran tdown when good=0 fall=1 from=40u
  meas tran tup when good=0 rise=1 from=560u
  meas tran vdown find v(inm) at=tdown
  meas tran vup find v(inm) at=tup
  let hyst = (vdown - vup)*1000
  echo "hyst_mv = $&hyst"
end
.endc
.end
