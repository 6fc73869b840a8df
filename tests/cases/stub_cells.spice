* Stub cells with known thresholds for the bench tests

* Bias: READY high, current pins loaded by resistors
.subckt bias VDD VSS IB_DET IB_UPPER IB_LOWER READY
Rready VDD READY 1k
Rdet IB_DET VSS 100k
Rupper IB_UPPER VSS 100k
Rlower IB_LOWER VSS 100k
.ends

* Ladder: an exact ratio, drawing no current from VREF, behind a lag of band_lag seconds
.subckt ladder VDD VSS VREF WIDE VBAND
Bband BAND_EXACT VSS v = v(VREF)*(1 - (v(WIDE) > 0.9 ? 4 : 1)/90)
Rlag BAND_EXACT VBAND {band_lag*1e12}
Clag VBAND VSS 1p
.ends

* Preamp: gain 8 with a known input offset
.subckt preamp VDD VSS INA_P INA_N INB_P INB_N IBIAS OUTP OUTN
Rbias IBIAS VSS 100k
Bp OUTP VSS v = 1.0 + 4*((v(INA_P) - v(INA_N)) - (v(INB_P) - v(INB_N)) + {preamp_offset})
Bn OUTN VSS v = 1.0 - 4*((v(INA_P) - v(INA_N)) - (v(INB_P) - v(INB_N)) + {preamp_offset})
.ends

* Latch: samples INP - INN against a known offset in the 3 ns after the rising clock edge
.subckt latch VDD VSS CLK INP INN Q
Bdecision DECISION VSS v = v(INP) - v(INN) > {latch_offset} ? v(VDD) : 0
Rdelay CLK DELAYED 5k
Cdelay DELAYED VSS 1p
Bwindow WINDOW VSS v = (v(CLK) > 0.9) && (v(DELAYED) < 0.9) ? 1 : 0
Bsample VSS HELD i = 2m*v(WINDOW)*(v(DECISION) - v(HELD))
Chold HELD VSS 1p
Bq Q VSS v = v(HELD)

* Integrating node: 0.3 V above the supply at the edge, then falling at latch_slope volts a second
Beval EVAL VSS v = v(CLK)
Btail TAIL VSS v = {latch_tail}
Bramp VSS RAMP i = v(CLK) > 0.9 ? {latch_slope}*1p : 0
Cramp RAMP VSS 1p
Bdrain DRAIN_P VSS v = v(VDD) + 0.3 - v(RAMP)
.ends

* Detector: a fixed level behind a resistor
.subckt detector VDD VSS IF_IN IBIAS VDET
Rbias IBIAS VSS 100k
Rinput IF_IN VSS 1meg
Blevel LEVEL VSS v = 0.9
Routput LEVEL VDET 1k
.ends
