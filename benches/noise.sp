* Input-referred noise at the band edges
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixtures/front_end.sp

.param vref_set=0.9

* Supply
Vdd vdd 0 {vdd}

* Comparator part: vdet held through a copy of the detector low-pass
* The clock input stays high for 50 ns, past the 10 ns transient below, so the latches stay in
* precharge as they do at the operating point.
Vref vref_src 0 {vref_set}
Vwide wide_in 0 {vdd}
xfront vdd vref_src vref wide_in wide clk front_end
Vdet det_src 0 dc {vref_set} ac 1
.include benches/fixtures/lowpass.sp
xbias vdd 0 ib_det ib_upper ib_lower ready bias
XMdet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xladder vdd 0 vref wide vband ladder
xpre_hi vdd 0 vdet vref vref vband ib_upper hi_p hi_n preamp
xpre_lo vdd 0 vref vdet vref vband ib_lower lo_p lo_n preamp
xlatch_hi vdd 0 clk hi_p hi_n up latch
xlatch_lo vdd 0 clk lo_p lo_n down latch

* Detector part: its own bias, loaded by two preamps
Vif if_src 0 dc 0 ac 1
Rif if_src if_in 50
Vref_d vref_d_src 0 {vref_set}
Rref_d vref_d_src vref_d 100
xbias_d vdd 0 ib_det_d ib_upper_d ib_lower_d ready_d bias
xdet vdd 0 if_in ib_det_d vdet_d detector
xload_hi vdd 0 vdet_d vref_d vref_d vref_d ib_upper_d load_hi_p load_hi_n preamp
xload_lo vdd 0 vref_d vdet_d vref_d vref_d ib_lower_d load_lo_p load_lo_n preamp

* Latch part: a copy clocked once with both inputs at the preamp output level
Vlatch_in latch_in 0 {vref_set}
Vclk_once clk_once_in 0 pulse({vdd} 0 2n 100p 100p 20n 40n)
xclk_once clk_once_in 0 0 vdd vdd clk_once sky130_fd_sc_hd__inv_2
xlatch_once vdd 0 clk_once latch_in latch_in q_once latch

* and a replica of its input device, biased where the integration is halfway
* The drain current is read through Vpair_sense and turned into a voltage for .noise.
Vpair_gate pair_gate 0 dc {vref_set} ac 1
Vpair_source pair_source 0 0.3
Vpair_drain pair_drain 0 1
Vpair_sense pair_drain pair_sense 0
XMpair pair_sense pair_gate pair_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.75 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Hpair pair_current 0 Vpair_sense 1

.control
set num_threads=1
set sqrnoise
op
let source = v(vref_src)
let supply = v(vdd)
set source = "$&source"
set supply = "$&supply"
let latch_cm = (v(hi_p) + v(hi_n))/2
set latch_cm = "$&latch_cm"

* Time the latch's integration: from the tail switch on to the drains 0.4 V below their peak
* The clock edge lifts the drains above the supply, so the fall counts from the peak.
alter Vlatch_in dc = $latch_cm
tran 5p 10n 0 5p
let half = $supply/2
let t_eval = -1
let t_end = -1
let drain_peak = -1
meas tran t_eval when v(xlatch_once.eval)=$&half rise=1
let t_look = t_eval + 2n
meas tran drain_peak max v(xlatch_once.drain_p) from=$&t_eval to=$&t_look
let drain_stop = drain_peak - 0.4
meas tran t_end when v(xlatch_once.drain_p)=$&drain_stop fall=1
if t_eval lt 0 or t_end le t_eval
  echo "noise: latch integration window not found"
  quit 1
end
let window = t_end - t_eval
let t_mid = (t_eval + t_end)/2
let tail_mid = -1
let drain_mid = -1
meas tran tail_mid find v(xlatch_once.tail) at=$&t_mid
meas tran drain_mid find v(xlatch_once.drain_p) at=$&t_mid
if tail_mid lt -0.5 or drain_mid lt -0.5
  echo "noise: latch bias at the middle of the window not found"
  quit 1
end
set window = "$&window"
set tail_mid = "$&tail_mid"
set drain_mid = "$&drain_mid"

* Refer the input pair's noise over that window to its input
* An integration over T passes white noise in a bandwidth of 1/(2T); the pair has two devices.
* The density is read a decade below that bandwidth, where the gate still drives the drain
* through gm alone and not yet through its overlap capacitance.
alter Vpair_gate dc = $latch_cm
alter Vpair_source dc = $tail_mid
alter Vpair_drain dc = $drain_mid
let band = 1/(2*$window)
let read = band/10
let read_top = 1.01*read
set band = "$&band"
set read = "$&read"
set read_top = "$&read_top"
noise v(pair_current) Vpair_gate lin 2 $read $read_top
setplot noise1
let density = inoise_spectrum[0]
let latch_input = 1000*sqrt(2*density*$band)
echo "latch_input_mv = $&latch_input" > latch.txt
echo "window_s = $window" >> latch.txt
echo "latch window $window s, tail $tail_mid V, drain $drain_mid V at its middle"

* Upper edge, narrow range
alter Vwide dc = $supply
let level = $source*91/90
alter Vdet dc = $&level
ac dec 1 1k 1k
let gain = abs(v(hi_p) - v(hi_n))
echo "gain = $&gain" > edge_upper10.txt
noise v(hi_p,hi_n) Vdet dec 20 1k 10G 1
print all >> edge_upper10.txt

* Lower edge, narrow range
let level = $source*89/90
alter Vdet dc = $&level
ac dec 1 1k 1k
let gain = abs(v(lo_p) - v(lo_n))
echo "gain = $&gain" > edge_lower10.txt
noise v(lo_p,lo_n) Vdet dec 20 1k 10G 1
print all >> edge_lower10.txt

* Upper edge, wide range
alter Vwide dc = 0
let level = $source*94/90
alter Vdet dc = $&level
ac dec 1 1k 1k
let gain = abs(v(hi_p) - v(hi_n))
echo "gain = $&gain" > edge_upper40.txt
noise v(hi_p,hi_n) Vdet dec 20 1k 10G 1
print all >> edge_upper40.txt

* Lower edge, wide range
let level = $source*86/90
alter Vdet dc = $&level
ac dec 1 1k 1k
let gain = abs(v(lo_p) - v(lo_n))
echo "gain = $&gain" > edge_lower40.txt
noise v(lo_p,lo_n) Vdet dec 20 1k 10G 1
print all >> edge_lower40.txt

* Detector output at its own operating point
echo "gain = 1" > detector.txt
noise v(vdet_d) Vif dec 20 1k 10G 1
print all >> detector.txt

.endc
.end
