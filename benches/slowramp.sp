* slowramp: reset hold and release on a 100 ms supply ramp, at the trimmed code
.include ../ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
vsup vs 0 pwl(0 0 10u {vdd})
rs vs vdd 10
cl rst_n 0 50f

* supply read back in control
vlevel nlevel 0 {vdd}
rlevel nlevel 0 1meg

.include trim_pick.inc

.control
save v(vdd) v(rst_n) v(xdut.good)
let level = @vlevel[dc]

* static rising trip at the run's temperature: coarse rise at 5 mv/us from 0.75 v, held
* 50 us to settle, then 0.25 mv/us from 70 mv below the coarse trip
alter @vsup[pwl] = [ 0 0 10u 0.75 60u 0.75 190u 1.4 ]
stop when time > 60u when v(xdut.good) > 0.55
tran 100n 190u
delete all
reset
set coarse = 0
meas tran before find v(xdut.good) at=60u
let after = vecmax(v(xdut.good)*(time gt 60u))
if before lt 0.45 and after gt 0.45
  meas tran tgood when v(xdut.good)=0.45 rise=1 from=60u
  meas tran coarse find v(vdd) at=tgood
  set coarse = $&coarse
end
* measures live in the run's plot, so values are carried over in variables
destroy all
setplot const
let coarse = $coarse

set rise = 0
if coarse gt 0
  let start = coarse - 0.07
  if start lt 0.75
    let start = 0.75
  end
  let finish = coarse + 0.01
  let tstart = 60u + (start - 0.75)*100u
  let tslow = tstart + 10u
  let tfinish = tslow + (finish - start)*4m
  alter @vsup[pwl] = [ 0 0 10u 0.75 60u 0.75 $&tstart $&start $&tslow $&start $&tfinish $&finish ]
  stop when time > $&tslow when v(xdut.good) > 0.55
  tran 100n $&tfinish
  delete all
  reset
  let good = v(xdut.good) - 0.5*v(vdd)
  meas tran before find good at=$&tslow
  let after = vecmax(good*(time gt tslow))
  if before lt 0 and after gt 0
    meas tran tcross when good=0 rise=1 from=$&tslow
    meas tran rise find v(vdd) at=tcross
    let rise_mv = rise*1000
    echo "rise_static_mv = $&rise_mv"
    set rise = $&rise
  end
  destroy all
  setplot const
end
let rise = $rise

* 100 ms from all nodes at 0 v to the corner's supply; a 50 us maximum step stopped such
* runs with "timestep too small" at nref, 2 us runs
if rise gt 0 and rise lt level and trim_best ge 0
  let tramp = 100m
  * run 6 mv past the static trip (500 us here) and the longest release after it
  let tstop = tramp + 100u
  if rise + 0.006 lt level
    let tstop = tramp*(rise + 0.006)/level + 100u
  end
  alter @vsup[pwl] = [ 0 0 $&tramp $&level ]
  tran 1u $&tstop 0 2u uic
  * a long run ends short of its stop time by up to about a millionth of it (259 ns on a 1 s
  * ramp): a run counts as whole within that
  let tlast = time[length(time)-1]
  if tlast ge tstop*(1 - 1e-6)
    let ratio = 100*v(rst_n)/(abs(v(vdd)) + 1e-9)
    let half = v(rst_n) - 0.5*v(vdd)
    let good = v(xdut.good) - 0.5*v(vdd)
    meas tran tlive when v(vdd)=0.4 rise=1

    * the rising trip on this ramp is where good rises: at 12 mv/ms a static trip taken on
    * a 0.25 mv/us ramp lies a fraction of a mv high, which is tens of us here, so the
    * window ends at good and good itself is held to the static trip
    meas tran before find good at=$&tlive
    let after = vecmax(good*(time gt tlive))
    if before lt 0 and after gt 0
      meas tran tgood when good=0 rise=1 from=$&tlive
      meas tran tlast when good=0 rise=last from=$&tlive
      meas tran vgood find v(vdd) at=tgood
      let shift = (vgood - rise)*1000
      echo "good_shift_mv = $&shift"
      meas tran hold max ratio from=$&tlive to=$&tgood
      echo "rst_hold_pct = $&hold"

      * rising edges of good through half the supply: a blip that falls back counts,
      * and the release is timed from the last edge
      let above = (good gt 0)*(time gt tlive)
      let points = length(above)
      let step = above[1,points-1] - above[0,points-2]
      let rising = step gt 0
      let edges = mean(rising)*length(rising)
      echo "good_edges = $&edges"
      meas tran before find half at=$&tlive
      let after = vecmax(half*(time gt tlive))
      if before lt 0 and after gt 0
        meas tran trelease when half=0 rise=1 from=$&tlive
        let release = (trelease - tlast)*1e6
        echo "t_release_us = $&release"
      end
    end
  end
end
.endc
.end
