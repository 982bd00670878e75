* trim pick, included by the benches that run at the trimmed code, with the trim pins it
* sets. The deck drives the supply from vsup through rs into vdd and names the part xdut. The
* pick runs at 27 C for the run's process corner, as the product is trimmed; the deck's own
* runs after it are back at the run's temperature and supply.
.param b0=0 b1=0 b2=0 b3=0
eb0 tb0 0 vdd 0 {b0}
eb1 tb1 0 vdd 0 {b1}
eb2 tb2 0 vdd 0 {b2}
eb3 tb3 0 vdd 0 {b3}
rt0 t0 tb0 1k
rt1 t1 tb1 1k
rt2 t2 tb2 1k
rt3 t3 tb3 1k

.control
save v(vdd) v(xdut.good)
let trim_trips = vector(16)*0
let trim_code = 8
let trim_window = 0
let trim_base = 0

* code 8 on a 5 mv/us fall, then the predicted code and its neighbour toward 0.95 v,
* each on a 1 mv/us fall through 40 mv either side of its expected trip. the approach is at
* 5 mv/us too: at 20 mv/us the tap lagged enough at ff with slow passives that good fell
* before the window. a code with no trip in its window leaves no code picked, and the
* benches then print no figure
repeat 3
  if trim_code ge 0
    let b3 = floor(trim_code/8)
    let b2 = floor((trim_code - 8*b3)/4)
    let b1 = floor((trim_code - 8*b3 - 4*b2)/2)
    let b0 = trim_code - 8*b3 - 4*b2 - 2*b1
    alterparam b0=$&b0
    alterparam b1=$&b1
    alterparam b2=$&b2
    alterparam b3=$&b3
    reset
    * reset brings back the deck's temperature
    option temp=27

    let high = 1.45
    let low = 0.70
    let rate = 5e3
    if trim_window gt 0
      let high = trim_window + 0.04
      let low = trim_window - 0.04
      let rate = 1e3
    end
    let tfast = 40u + (1.45 - high)/5e3
    let tslow = tfast + 10u
    let tlow = tslow + (high - low)/rate
    alter @vsup[pwl] = [ 0 0 10u 1.45 40u 1.45 $&tfast $&high $&tslow $&high $&tlow $&low ]
    stop when time > $&tslow when v(xdut.good) < 0.2
    tran 100n $&tlow
    delete all
    let good = v(xdut.good) - 0.5*v(vdd)
    let before = -1
    set trim_found = 0
    meas tran before find good at=$&tslow
    let after = vecmin(good + 2*(time lt tslow))
    if before gt 0 and after lt 0
      meas tran tcross when good=0 fall=1 from=$&tslow
      meas tran trip find v(vdd) at=tcross
      set trim_found = $&trip
    end
    * measures live in the run's plot, so the trip is carried over in a variable
    destroy all
    setplot const
    let trip = $trim_found

    let next = -1
    if trip gt 0 and trim_window eq 0
      let trim_base = trip
      let next = floor(8 + ln(0.95/trip)/ln(1.0163) + 0.5)
      if next lt 0
        let next = 0
      end
      if next gt 15
        let next = 15
      end
    end
    if trip gt 0 and trim_window gt 0
      let trim_trips[$&trim_code] = trip
      let next = trim_code - 1
      if trip lt 0.95
        let next = trim_code + 1
      end
      if next lt 0 or next gt 15
        let next = -1
      end
    end
    if trip le 0
      echo "trim pick: no falling trip at code $&trim_code"
      let trim_trips = vector(16)*0
    end
    if next ge 0
      if trim_trips[$&next] gt 0
        let next = -1
      end
    end
    if next ge 0
      if trim_window eq 0
        let trim_window = trim_base*exp((next - 8)*ln(1.0163))
      else
        let trim_window = trip*exp((next - trim_code)*ln(1.0163))
      end
    end
    let trim_code = next
  end
end

* the code nearest 0.95 v of those measured on the fine fall, the lower on a tie
let trim_best = -1
let trim_error = 1
let index = 0
repeat 16
  if trim_trips[$&index] gt 0
    if abs(trim_trips[$&index] - 0.95) lt trim_error - 1e-6
      let trim_error = abs(trim_trips[$&index] - 0.95)
      let trim_best = index
    end
  end
  let index = index + 1
end
if trim_best ge 0
  let b3 = floor(trim_best/8)
  let b2 = floor((trim_best - 8*b3)/4)
  let b1 = floor((trim_best - 8*b3 - 4*b2)/2)
  let b0 = trim_best - 8*b3 - 4*b2 - 2*b1
  alterparam b0=$&b0
  alterparam b1=$&b1
  alterparam b2=$&b2
  alterparam b3=$&b3
  let trim_fall = trim_trips[$&trim_best]*1000
  echo "code = $&trim_best"
  echo "trim_pick_mv = $&trim_fall"
end
reset
.endc
