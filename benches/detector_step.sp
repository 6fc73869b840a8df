* Detector settling after 6 dB steps, detector alone
.include build/netlist/bias.spice
.include build/netlist/detector.spice

* Largest time step: 50 ps follows the 500 MHz IF
.param maxstep=50p
.csparam maxstep={maxstep}

* Solve with KLU, as the settle bench does
.options klu

Vdd vdd 0 {vdd}

* Bias cell as in the channel
xbias vdd 0 ib_det ib_upper ib_lower ready bias

* IF of 200 mV peak from 50 ohm, down to 100 mV at 400 ns and back up at 700 ns
* Both steps fall on carrier zero crossings.
Vamp amp 0 pwl(0 0.2 400n 0.2 400.01n 0.1 700n 0.1 700.01n 0.2)
Bif if_src 0 v = v(amp)*sin(2*pi*500e6*time)
Rif if_src if_in 50

* Detector loaded by both preamps' input gates and the wire to them
xdet vdd 0 if_in ib_det vdet detector
Cgates vdet 0 1.8p
Cwire vdet 0 25f

.control
set num_threads=1
save v(vdet)
echo "detector_step: 1 us transient, 6 dB down at 400 ns and up at 700 ns"
tran 0.1n 1000n 0 $&maxstep

* Take each settled level as the mean over the last 25 carrier cycles before the next step
let high_before = -1
let low = -1
let high_after = -1
meas tran high_before avg v(vdet) from=350n to=400n
meas tran low avg v(vdet) from=650n to=700n
meas tran high_after avg v(vdet) from=950n to=1000n
if high_before le 0 or low le 0 or high_after le 0
  echo "detector_step: vdet levels not measured"
  quit 1
end
if high_before - low lt 0.01 or high_after - low lt 0.01
  echo "detector_step: vdet does not follow the IF steps"
  quit 1
end

* Demand that each level is flat over its window, to 0.5 mV between its two halves
let low_first = -1
let low_second = -1
let high_first = -1
let high_second = -1
meas tran low_first avg v(vdet) from=650n to=675n
meas tran low_second avg v(vdet) from=675n to=700n
meas tran high_first avg v(vdet) from=950n to=975n
meas tran high_second avg v(vdet) from=975n to=1000n
if low_first le 0 or low_second le 0 or high_first le 0 or high_second le 0
  echo "detector_step: vdet halves of a window not measured"
  quit 1
end
if abs(low_second - low_first) gt 0.5m or abs(high_second - high_first) gt 0.5m
  echo "detector_step: vdet has not settled 250 ns after a step"
  quit 1
end

* Find the last time vdet is 2 mV or more away from each settled level
* The carrier ripple, some 0.4 mV peak to peak, rides on vdet through both crossings.
let fall_band = low + 2m
let rise_band = high_after - 2m
let fall_at = -1
let rise_at = -1
meas tran fall_at when v(vdet)=$&fall_band fall=last from=400n to=700n
meas tran rise_at when v(vdet)=$&rise_band rise=last from=700n to=1000n
if fall_at lt 400n or rise_at lt 700n
  echo "detector_step: vdet does not come within 2 mV of a settled level"
  quit 1
end
let fall_ns = 1e9*(fall_at - 400n)
let rise_ns = 1e9*(rise_at - 700n)
let step_mv = 1000*(high_before - low)
echo "step_mv = $&step_mv"
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
.endc
.end
