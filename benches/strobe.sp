* strobe: the strobed brown-out mode (MODE = 1) on the whole circuit, at the trimmed code
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 mode rst_n iw_por
vsup vs 0 pwl(0 0 10u {vdd})
rs vs vdd 10
cl rst_n 0 50f

* the node's decoupling: the string's caps charge at each window's start
cdec vdd 0 100p

* mode strap, low for the trim pick, then tied to the supply
.param strap=0
emode ms 0 vdd 0 {strap}
rmode ms mode 1k

* supply read back in control
vlevel nlevel 0 {vdd}
rlevel nlevel 0 1meg

* the logic alone, for its leakage in each mode: released, off phase
vlk0 vl0 0 pwl(0 0 2u {vdd})
vlk1 vl1 0 pwl(0 0 2u {vdd})
vlrst lrs 0 pwl(0 0 5u 0 6u {vdd})
xleak0 vl0 0 0 0 lrs vl0 le0 lh0 lr0 iw_strobe
xleak1 vl1 0 0 vl1 lrs 0 le1 lh1 lr1 iw_strobe

.include trim_pick.inc

.control
alterparam strap=1
reset
save v(vdd) v(rst_n) v(xdut.good) v(xdut.held) v(xdut.ck) v(xdut.run) i(vsup) i(vlk0) i(vlk1)
let level = @vlevel[dc]

* power-up in mode 1: release, its rising edges, and the first off phase (the run stops at
* the oscillator's first window)
alter @vsup[pwl] = [ 0 0 10u $&level 20m $&level ]
stop when time > 20u when v(xdut.ck) > 0.6
tran 1u 20m 0 1u uic
delete all
let half = v(rst_n) - 0.5*v(vdd)
let good = v(xdut.good) - 0.5*v(vdd)
let tlast = time[length(time)-1]
set toff = 0
set trel = 0
if trim_best ge 0 and tlast lt 19.9m
  meas tran tgood when good=0 rise=1
  meas tran trelease when half=0 rise=1 from=$&tgood
  let release = (trelease - tgood)*1e6
  echo "t_release_us = $&release"

  * rising edges up to 100 us after the release: a ring would add more
  let above = half gt 0
  let n = length(above)
  let edges = 0
  let k = 1
  while k lt n
    if time[k] gt trelease + 100u
      break
    end
    if above[k] gt above[k - 1]
      let edges = edges + 1
    end
    let k = k + 1
  end
  echo "release_edges = $&edges"
  let off = (tlast - trelease)*1e6
  echo "first_off_us = $&off"
  set toff = $&off
  set trel = $&trelease
end
* leakage of the logic alone, from this run's end
let ileak0 = -1
let ileak1 = -1
meas tran ileak0 avg i(vlk0) from=15u to=$&tlast
meas tran ileak1 avg i(vlk1) from=15u to=$&tlast
let leak0 = -ileak0*1e9
let leak1 = -ileak1*1e9
echo "logic_leak_mode0_na = $&leak0"
echo "logic_leak_mode1_na = $&leak1"
destroy all
setplot const
let toff = $toff*1e-6
let trel = $trel

* one run in mode 1, windows expected at trel + toff + k period, the period taken as 1.2
* times the first off phase: a sag to 1.00 v before the first window (the register at its
* set value), back up for two windows, a second sag to 1.00 v for the fourth window (the
* register loaded with good), back up, then the 1 mv/us sag to 0.80 v and the supply parked
* there. each segment must hold the windows it was placed around, or no figure. the times
* are named u.., because names such as tb0 are the trim pick's nodes
if toff gt 0
  let period = 1.2*toff
  let first = trel + toff
  let ramp = (level - 1.0)/10e3
  let ua0 = trel + 0.1*toff
  let ua1 = ua0 + ramp
  let ub0 = first + 0.5*period
  let ub1 = ub0 + ramp
  let ub2 = first + 2.5*period
  let ub3 = ub2 + ramp
  let uc0 = first + 3.5*period
  let uc1 = uc0 + ramp + 40u
  let uc2 = uc1 + (level - 0.8)/1e3
  let tend = uc2 + 1.5*period
  let uc0r = uc0 + ramp
  alter @vsup[pwl] = [ 0 0 10u $&level $&ua0 $&level $&ua1 1.0 $&ub0 1.0 $&ub1 $&level $&ub2 $&level $&ub3 1.0 $&uc0 1.0 $&uc0r $&level $&uc1 $&level $&uc2 0.8 $&tend 0.8 ]
  tran 1u $&tend 0 2u uic
  let tlast = time[length(time)-1]
  if tlast ge tend - 100n
    let ratio = 100*v(rst_n)/(abs(v(vdd)) + 1e-9)
    let half = v(rst_n) - 0.5*v(vdd)
    let clock = v(xdut.ck) - 0.5*v(vdd)

    * a window must end (the sample) in each segment at 1.00 v and in the one at the supply
    meas tran end_a when clock=0 fall=1 from=$&ua1
    meas tran end_b when clock=0 fall=1 from=$&ub1
    meas tran end_c when clock=0 fall=1 from=$&ub3
    meas tran ck1 when clock=0 rise=1 from=$&ub1
    meas tran ck2 when clock=0 rise=2 from=$&ub1
    meas tran ckf when clock=0 fall=1 from=$&ck1
    if end_a lt ub0 and end_b lt ub2 and end_c lt uc0 and ck2 lt ub2

      * released node at 1.00 v, from both states of the register
      let after = trel + 10u
      meas tran first_min min ratio from=$&after to=$&ub1
      echo "s2_first_min_pct = $&first_min"
      meas tran later_min min ratio from=$&ub2 to=$&uc0r
      echo "s2_later_min_pct = $&later_min"

      * period, window and the mean supply current over one whole period at the supply
      let period_us = (ck2 - ck1)*1e6
      let window_us = (ckf - ck1)*1e6
      echo "period_us = $&period_us"
      echo "window_us = $&window_us"
      meas tran isup avg i(vsup) from=$&ck1 to=$&ck2
      let iq_na = -isup*1e9
      echo "iq_na = $&iq_na"

      * latency of the 1 mv/us sag, from the supply at 0.98 v (the highest trip after
      * trim), as a share of a period plus a window at the supply; then reset held at 0.80 v
      meas tran tcross when v(vdd)=0.98 fall=1 from=$&uc1
      meas tran tassert when half=0 fall=1 from=$&uc1
      let latency_us = (tassert - tcross)*1e6
      let latency_share = (tassert - tcross)/(ck2 - ck1 + ckf - ck1)
      echo "sag_latency_us = $&latency_us"
      echo "sag_latency_share = $&latency_share"
      let settled = tassert + 1u
      meas tran park_max max ratio from=$&settled to=$&tend
      echo "park_max_pct = $&park_max"
    else
      echo "strobe: a segment holds no sample"
    end
  end
  destroy all
  setplot const

  * a sag to 0.5 v in the first off phase and a return to 0.93 v, below every trip:
  * an unsettled string must read bad
  let ud0 = trel + 0.1*toff
  let ud1 = ud0 + (level - 0.5)/10e3
  let ud2 = ud1 + 20u
  let ud3 = ud2 + 0.43/10e3
  let tend = ud3 + 200u
  alter @vsup[pwl] = [ 0 0 10u $&level $&ud0 $&level $&ud1 0.5 $&ud2 0.5 $&ud3 0.93 $&tend 0.93 ]
  tran 1u $&tend 0 2u uic
  let tlast = time[length(time)-1]
  if tlast ge tend - 100n
    let ratio = 100*v(rst_n)/(abs(v(vdd)) + 1e-9)
    meas tran return_max max ratio from=$&ud2 to=$&tend
    echo "return_max_pct = $&return_max"
  end
end
.endc
.end
