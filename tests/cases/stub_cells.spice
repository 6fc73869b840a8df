* Stub cells with known thresholds for the bench tests

* Bias: IB_UPPER sources current_scale times the design current once the supply, delayed
* by current_delay, passes current_fraction of vdd; READY rises ready_delay after the supply
* passes 90 %, and not before ready_time. supply_load draws a known current.
.subckt bias VDD VSS IB_DET IB_UPPER IB_LOWER READY
Bsupply SUPPLY VSS v = v(VDD)
Rcurrent_line SUPPLY CURRENT_IN 50
Tcurrent CURRENT_IN VSS CURRENT_OUT VSS z0=50 td={current_delay}
Rcurrent_end CURRENT_OUT VSS 50
Rready_line SUPPLY READY_IN 50
Tready READY_IN VSS READY_OUT VSS z0=50 td={ready_delay}
Rready_end READY_OUT VSS 50
Bupper VDD IB_UPPER i = v(CURRENT_OUT) > {current_fraction}*{vdd}/2 ? {current_scale}*4u*(temper + 273.15)/300.15 : 0
Bready READY VSS v = v(READY_OUT) > 0.45*{vdd} && time >= {ready_time} ? v(VDD) : 0
Rload VDD VSS {supply_load}
Rdet IB_DET VSS 100k
Rlower IB_LOWER VSS 100k
.ends

* Ladder: an exact ratio behind a lag of band_lag seconds, drawing vref_load amperes from VREF;
* the wide band is wide_band_error volts larger than its ratio, and a kick of kick_band volts
* decays over kick_tau at each edge of the benches' 10 MHz clock
.subckt ladder VDD VSS VREF WIDE VBAND
Bband BAND_EXACT VSS v = v(VREF)*(1 - (v(WIDE) > 0.9 ? 4 : 1)/90) - (v(WIDE) > 0.9 ? {wide_band_error} : 0)
+ + {kick_band}*(time > 50.5n ? exp(-(time - 50.5n - 50n*floor((time - 50.5n)/50n))/{kick_tau}) : 0)
Rlag BAND_EXACT VBAND {band_lag*1e12}
Clag VBAND VSS 1p
Iload VREF VSS {vref_load}
.ends

* Preamp: gain 8 with a known input offset
.subckt preamp VDD VSS INA_P INA_N INB_P INB_N IBIAS OUTP OUTN
Rbias IBIAS VSS 100k
Bp OUTP VSS v = 1.0 + 4*((v(INA_P) - v(INA_N)) - (v(INB_P) - v(INB_N)) + {preamp_offset})
Bn OUTN VSS v = 1.0 - 4*((v(INA_P) - v(INA_N)) - (v(INB_P) - v(INB_N)) + {preamp_offset})
.ends

* Latch: samples INP - INN against a known offset in the 3 ns after the rising clock edge
* The held and ramp nodes leak through 1 Tohm, which gives KLU an operating point.
.subckt latch VDD VSS CLK INP INN Q
Bdecision DECISION VSS v = v(INP) - v(INN) > {latch_offset} ? v(VDD) : 0
Rdelay CLK DELAYED 50k
Cdelay DELAYED VSS 0.1p
Bwindow WINDOW VSS v = (v(CLK) > 0.9) && (v(DELAYED) < 0.9) ? 1 : 0
Bsample VSS HELD i = 2m*v(WINDOW)*(v(DECISION) - v(HELD))
Chold HELD VSS 1p
Rheld HELD VSS 1T
Bq Q VSS v = v(HELD)

* Integrating node: 0.3 V above the supply at the edge, then falling at latch_slope volts a second
* The other integrating node stands latch_over above the supply while the clock is high.
Beval EVAL VSS v = v(CLK)
Bclock_bar CLKB VSS v = v(VDD) - v(CLK)
Btail TAIL VSS v = {latch_tail}
Bramp VSS RAMP i = v(CLK) > 0.9 ? {latch_slope}*1p : 0
Cramp RAMP VSS 1p
Rramp RAMP VSS 1T
Bdrain DRAIN_P VSS v = v(VDD) + 0.3 - v(RAMP)
Bdrain_other DRAIN_N VSS v = v(VDD) + (v(CLK) > 0.9 ? {latch_over} : 0)
Blatch_p LATCH_P VSS v = v(VDD)
Blatch_n LATCH_N VSS v = v(VDD)
.ends

* Detector: detector_base plus detector_slope times the IF peak, rising with rise_tau and
* falling with fall_tau, with a 1 GHz ripple of detector_ripple volts peak to peak. The peak
* of a 500 MHz carrier is read from the carrier and a copy a quarter period late. After 300 ns
* the level also drifts by detector_drift volts for each 100 mV of change in the peak, with a
* time constant of drift_tau, and ramps by detector_ramp volts a second throughout. A kick of
* kick_det volts decays over kick_tau at each clock edge, as on the ladder.
.subckt detector VDD VSS IF_IN IBIAS VDET
Rbias IBIAS VSS 100k
Rinput IF_IN VSS 1meg
Bcopy COPY VSS v = v(IF_IN)
Rquarter_line COPY QUARTER_IN 50
Tquarter QUARTER_IN VSS QUARTER VSS z0=50 td=0.5n
Rquarter_end QUARTER VSS 50
Bpeak PEAK VSS v = sqrt(v(IF_IN)^2 + 4*v(QUARTER)^2 + 1e-12)
Bslow VSS SLOW i = 1p*(v(PEAK) - v(SLOW))/(time < 300n ? 1n : {drift_tau})
Cslow SLOW VSS 1p
Btarget TARGET VSS v = {detector_base} + {detector_slope}*v(PEAK) + {detector_drift}*(v(SLOW) - 0.1)/0.1
Bfollow VSS LEVEL i = 1p*(v(TARGET) - v(LEVEL))/(v(TARGET) > v(LEVEL) ? {rise_tau} : {fall_tau})
Clevel LEVEL VSS 1p
Bripple RIPPLED VSS v = v(LEVEL) + {detector_ripple}/2*sin(2*pi*1e9*time) + {detector_ramp}*time
+ + {kick_det}*(time > 50.5n ? exp(-(time - 50.5n - 50n*floor((time - 50.5n)/50n))/{kick_tau}) : 0)
Routput RIPPLED VDET 1k
.ends
