* Window comparator channel

.subckt channel vdd vss if_in vref clk wide up down ready

* Bias
xbias vdd vss ib_det ib_upper ib_lower ready bias

* Envelope detector
xdet vdd vss if_in ib_det vdet detector

* Reference ladder
xladder vdd vss vref wide vband ladder

* Preamps: the upper one compares vdet - vref with vref - vband
xpre_hi vdd vss vdet vref vref vband ib_upper hi_p hi_n preamp
* and the lower one vref - vdet with vref - vband
xpre_lo vdd vss vref vdet vref vband ib_lower lo_p lo_n preamp

* Latches
xlatch_hi vdd vss clk hi_p hi_n up latch
xlatch_lo vdd vss clk lo_p lo_n down latch

* Estimate wire loads between blocks
cw_vdet vdet vss 25f
cw_vref vref vss 40f
cw_vband vband vss 20f
cw_hi_p hi_p vss 8f
cw_hi_n hi_n vss 8f
cw_lo_p lo_p vss 8f
cw_lo_n lo_n vss 8f
cw_ib_det ib_det vss 10f
cw_ib_upper ib_upper vss 15f
cw_ib_lower ib_lower vss 15f
cw_clk clk vss 20f
cw_up up vss 5f
cw_down down vss 5f
cw_ready ready vss 5f

.ends
