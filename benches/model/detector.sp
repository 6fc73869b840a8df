* Detector level and 6 dB steps
.include @HEADER@
.include @NETLIST@

* Supply and reference source
Vdd vdd 0 {vdd}
Vref vref_src 0 0.9
Rref vref_src vref 100

xbias vdd 0 ib_det ib_upper ib_lower ready bias

* IF carrier of 500 MHz through 50 ohm, its peak amplitude stepped on carrier zero crossings
* Levels are read over the last 10 ns of each dwell.
Vamp amp 0 pwl(@AMPLITUDE_STEPS@)
Bif if_src 0 v = v(amp)*sin(2*pi*500e6*time)
Rif if_src if_in 50

* Detector loaded by both preamps' input gates as in the channel
xdet vdd 0 if_in ib_det vdet detector
xupper vdd 0 vdet vref vref vref ib_upper upper_p upper_n preamp
xlower vdd 0 vref vdet vref vref ib_lower lower_p lower_n preamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdet) v(amp)
tran 100p @STOP_TIME@ 0 100p
wrdata detector.txt v(amp) v(vdet)
.endc
.end
