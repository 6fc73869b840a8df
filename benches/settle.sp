* Detector settling after 6 dB steps
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Steps on carrier zero crossings, 300 ns apart
.param t_up=300n t_down=600n

Vdd vdd 0 {vdd}

* Reference through 100 ohm, band from the ladder in the narrow range
Vref vref_src 0 0.9
Rref vref_src vref 100
Vwide wide_in 0 {vdd}
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__inv_2
xladder vdd 0 vref wide vband ladder

xbias vdd 0 ib_det ib_upper ib_lower ready bias

* IF carrier of 500 MHz through 50 ohm, 100 mV peak and 200 mV peak between the steps
Bif if_src 0 v = (0.1 + 0.1*(time >= t_up)*(time < t_down))*sin(2*pi*500e6*time)
Rif if_src if_in 50

* Detector loaded by both preamps as in the channel
xdet vdd 0 if_in ib_det vdet detector
xupper vdd 0 vdet vref vref vband ib_upper upper_p upper_n preamp
xlower vdd 0 vref vdet vref vband ib_lower lower_p lower_n preamp

.control
set num_threads=1
save v(vdet)
echo "settle: 900 ns transient, steps at 300 ns and 600 ns"
tran 50p 900n 0 50p

* Final values over the last five carrier cycles before each step
* The final value is read 290 ns after the step, so a drift slower than that (the 3 us gate
* corner) is not counted. The detector keeps that drift under 0.5 mV.
let start = -1
let high = -1
let low = -1
let ripple_low = -1
let ripple_high = -1
meas tran start avg v(vdet) from=290n to=300n
meas tran high avg v(vdet) from=590n to=600n
meas tran low avg v(vdet) from=890n to=900n
meas tran ripple_low min v(vdet) from=590n to=600n
meas tran ripple_high max v(vdet) from=590n to=600n
if start le 0 or high le 0 or low le 0 or ripple_low le 0 or ripple_high le 0
  echo "settle: vdet levels not measured"
  quit 1
end
echo "settle: vdet $&start V at 100 mV, $&high V at 200 mV, $&low V at 100 mV again"

* A detector that does not follow the steps would settle in no time, so demand a real step
if high - start lt 0.01 or high - low lt 0.01
  echo "settle: vdet does not follow the IF steps"
  quit 1
end

* Last time the distance from the final value falls through 2 mV after each step
let rise_error = abs(v(vdet) - high)
let fall_error = abs(v(vdet) - low)
let rise_last = -1
let fall_last = -1
meas tran rise_last when rise_error=2m cross=LAST from=300n to=600n
meas tran fall_last when fall_error=2m cross=LAST from=600n to=900n
if rise_last gt 0
  let rise_ns = 1e9*(rise_last - 300n)
  echo "rise_ns = $&rise_ns"
else
  echo "settle: rise never reached the band"
end
if fall_last gt 0
  let fall_ns = 1e9*(fall_last - 600n)
  echo "fall_ns = $&fall_ns"
else
  echo "settle: fall never reached the band"
end
let ripple_mv = 1000*(ripple_high - ripple_low)
echo "ripple_mv = $&ripple_mv"

* Keep the waveform for the datasheet
wrdata settle_vdet.txt v(vdet)

.endc
.end
