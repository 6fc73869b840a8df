* Ladder taps and preamp transfers
.include @HEADER@
.include @NETLIST@
.include @HD_CELLS@

.param vref_set=0.9

* Supply and reference source
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref_set}
Rref vref_src vref 100

* Ladder alone, range from a kit inverter
Vwide wide_in 0 {vdd}
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__inv_2
xladder vdd 0 vref wide tap ladder

* Bias and the detector's mirror
xbias vdd 0 ib_det ib_upper ib_lower ready bias
XMdet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Detector output through a copy of its low-pass, band input from its own source
* Each input steps from vref_set - 120 mV to vref_set + 120 mV in 5 mV steps of 80 ns, pair A
* first and pair B after it. A transient stands in for .dc, where the bias's start-up nodes
* take about a hundred iterations a point.
Vdet det_src 0 pwl(@PAIR_A_STEPS@)
XRfilter det_src det_mid 0 sky130_fd_pr__res_high_po_1p41 L=5.5 mult=1 m=1
XCfilter det_mid 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRoutput det_mid vdet 0 sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
Vband vband 0 pwl(@PAIR_B_STEPS@)

* Preamps wired as in the channel, each loaded by a latch in precharge
xpre_hi vdd 0 vdet vref vref vband ib_upper hi_p hi_n preamp
xpre_lo vdd 0 vref vdet vref vband ib_lower lo_p lo_n preamp
Vclk clk_in 0 {vdd}
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xlatch_hi vdd 0 clk hi_p hi_n up latch
xlatch_lo vdd 0 clk lo_p lo_n down latch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read the taps in both ranges
op
let pin = v(vref)
let narrow_tap = v(tap)
set pin = "$&pin"
set narrow_tap = "$&narrow_tap"
alter Vwide dc = 0
op
let wide_tap = v(tap)
set wide_tap = "$&wide_tap"
echo "vref_pin_v = $pin" > ladder.txt
echo "narrow_tap_v = $narrow_tap" >> ladder.txt
echo "wide_tap_v = $wide_tap" >> ladder.txt

* Step each pair through its inputs with the other balanced
save v(vdet) v(vref) v(vband) v(hi_p) v(hi_n) v(lo_p) v(lo_n)
+ v(xpre_hi.first_p) v(xpre_hi.first_n) v(xpre_lo.first_p) v(xpre_lo.first_n)
tran 1n @STOP_TIME@ 0 2n
let pair_a = v(vdet) - v(vref)
let pair_b = v(vref) - v(vband)
let upper_out = v(hi_p) - v(hi_n)
let upper_cm = (v(hi_p) + v(hi_n))/2
let lower_out = v(lo_p) - v(lo_n)
let lower_cm = (v(lo_p) + v(lo_n))/2
let upper_first = v(xpre_hi.first_p) - v(xpre_hi.first_n)
let lower_first = v(xpre_lo.first_p) - v(xpre_lo.first_n)
wrdata preamp.txt pair_a pair_b upper_out lower_out upper_cm lower_cm upper_first lower_first
.endc
.end
