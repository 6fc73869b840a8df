* Input-referred noise at the band edges
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vref_set=0.9

* Supply, and the corner temperature as a voltage
Vdd vdd 0 {vdd}
Bcorner temperature 0 v=temper

* Comparator part: vdet held through a copy of the detector low-pass
Vref vref_src 0 {vref_set}
Rref vref_src vref 100
Vwide wide_in 0 {vdd}
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__inv_2
Vclk clk_in 0 {vdd}
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Vdet det_src 0 dc {vref_set} ac 1
XRfilter det_src det_mid 0 sky130_fd_pr__res_high_po_1p41 L=5.5 mult=1 m=1
XCfilter det_mid 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRoutput det_mid vdet 0 sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
Cwire vdet 0 45f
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

.control
set num_threads=1
set sqrnoise
op
let source = v(vref_src)
let supply = v(vdd)
let kelvin = 273.15 + v(temperature)
set kelvin = "$&kelvin"
set source = "$&source"
set supply = "$&supply"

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

* Estimate the latch share from its input pair over the integration
* .noise cannot follow a clocked latch, so the share is 4kT gamma n UT/(Cx dV), taken with
* gamma 1, n 1.5, 15 fF on each integrating node and a 0.4 V fall before regeneration.
let boltzmann = 1.380649e-23
let thermal = boltzmann*$kelvin/1.602177e-19
let latch_power = 4*boltzmann*$kelvin*1*1.5*thermal/(15e-15*0.4)
let latch_input = 1000*sqrt(latch_power)
echo "latch_input_mv = $&latch_input" > latch.txt

* Detector output at its own operating point
echo "gain = 1" > detector.txt
noise v(vdet_d) Vif dec 20 1k 10G 1
print all >> detector.txt

.endc
.end
