* Bias start-up from a zero supply on 1 us and 100 us ramps
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/preamp.spice

.param ramp=1u

* Supply ramp from zero through a small series resistance
Vramp supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdd 1

* Corner temperature as a voltage, for the design current
Bcorner temperature 0 v=temper

xbias vdd 0 ib_det ib_upper ib_lower ready bias

* Detector with its IF input idle through 50 ohm
Rif if_in 0 50
xdet vdd 0 if_in ib_det vdet detector

* Preamps with all four inputs on a 0.9 V reference through 100 ohm
Vref vref_src 0 0.9
Rref vref_src vref 100
Vsense ib_upper ib_upper_load 0
xupper vdd 0 vref vref vref vref ib_upper_load upper_p upper_n preamp
xlower vdd 0 vref vref vref vref ib_lower lower_p lower_n preamp

.control
set num_threads=1
save v(vdd) i(Vsense) v(ready) v(vdet) v(temperature)

* Crossing times come from vector masks rather than meas, so a missing crossing
* reads as out of range instead of keeping a stale value.
let worst_time = 0
let worst_ready = -1e6
let lowest_current = 1e6
let all_valid = 1
foreach ramp 1u 100u
  alterparam ramp=$ramp
  reset
  let ramp_time = $ramp
  let stop = ramp_time + 120u
  let step = 10n + ramp_time/1000
  tran 10n $&stop 0 $&step

  * Read the final values over the last 2 us
  let tail = time ge (stop - 2u)
  let supply_end = mean(v(vdd)*tail)/mean(tail)
  let current_end = mean(i(Vsense)*tail)/mean(tail)
  let vdet_end = mean(v(vdet)*tail)/mean(tail)
  let design = 4e-6*(273.15 + v(temperature)[0])/300.15

  * Find the supply at 90 %, the current arrival, the VDET settling and the READY rise
  let supply_level = 0.9*supply_end
  let t_supply = vecmin(time + 1e3*(v(vdd) lt supply_level))
  let current_level = 0.9*design
  let t_current = vecmax(time*(i(Vsense) lt current_level))
  let t_settle = vecmax(time*(abs(v(vdet) - vdet_end) gt 2m))
  let half = supply_end/2
  let t_ready = vecmin(time + 1e3*(v(ready) lt half))
  let ready_end = mean(v(ready)*tail)/mean(tail)

  let ratio = current_end/design
  let time_us = 1e6*(t_current - t_supply)
  if time_us < 0
    let time_us = 0
  end
  let ready_us = 1e6*(t_ready - t_supply)
  let current_ua = 1e6*current_end
  let settle_us = 1e6*(t_settle - t_supply)
  if t_ready > 1
    echo "startup: $ramp ramp, current $&current_ua uA ($&ratio of design), at 90 % after $&time_us us, VDET settled after $&settle_us us, READY never rises"
  else
    echo "startup: $ramp ramp, current $&current_ua uA ($&ratio of design), at 90 % after $&time_us us, VDET settled after $&settle_us us, READY after $&ready_us us"
  end

  * Judge this ramp
  let valid = 1
  if ratio < 0.9 or ratio > 1.5
    echo "startup: $ramp ramp, current never arrives or lies outside 0.9 to 1.5 times its design value"
    let valid = 0
  end
  if t_ready > 1 or ready_end < half
    echo "startup: $ramp ramp, READY does not rise and stay high"
    let valid = 0
  else
    if t_ready < t_current or t_ready < t_settle
      echo "startup: $ramp ramp, READY rises before the current has arrived or VDET has settled"
      let valid = 0
    end
    if ready_us > 100
      echo "startup: $ramp ramp, READY later than 100 us after the supply"
      let valid = 0
    end
  end

  if valid eq 0
    let all_valid = 0
  end
  if time_us > worst_time
    let worst_time = time_us
  end
  if ready_us > worst_ready
    let worst_ready = ready_us
  end
  if current_ua < lowest_current
    let lowest_current = current_ua
  end
end

echo "current_ua = $&lowest_current"
if all_valid
  echo "time_us = $&worst_time"
  echo "ready_us = $&worst_ready"
end

.endc
.end
