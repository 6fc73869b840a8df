* Threshold search, narrow range
.include build/netlist/bias.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Reference
.param vref_set=0.9

* Time steps: largest step, and the spacing of the breakpoints after each rising clock edge
.param maxstep=0.5n brkstep=100p
.csparam maxstep={maxstep}

* Supply and reference source
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref_set}
Rref vref_src vref 100

* Narrow range and clock from kit inverters
Vwide wide_in 0 {vdd}
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__inv_2
Vclk clk_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* Detector output through a copy of its low-pass
* The level is swept for the static crossings, then set once a cycle by the search below.
Vsweep det_src 0 {vref_set}
XRfilter det_src det_mid 0 sky130_fd_pr__res_high_po_1p41 L=5.5 mult=1 m=1
XCfilter det_mid 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRoutput det_mid vdet 0 sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
Cwire vdet 0 45f

* Force fine steps through each decision
* A breakpoint every brkstep from 0.2 ns before each rising clock edge holds the step near
* brkstep/10 while the latches regenerate, and the step may grow to maxstep elsewhere.
* The source drives only its own resistor.
Vbreak breakpoints 0 pwl(0 0 {49.8n + 0*brkstep} 0 {49.8n + 1*brkstep} 0 {49.8n + 2*brkstep} 0
+ {49.8n + 3*brkstep} 0 {49.8n + 4*brkstep} 0 {49.8n + 5*brkstep} 0 {49.8n + 6*brkstep} 0
+ {49.8n + 7*brkstep} 0 {49.8n + 8*brkstep} 0 {49.8n + 9*brkstep} 0 {49.8n + 10*brkstep} 0
+ {49.8n + 11*brkstep} 0 {49.8n + 12*brkstep} 0 {49.8n + 13*brkstep} 0 {49.8n + 14*brkstep} 0
+ {49.8n + 15*brkstep} 0 {49.8n + 16*brkstep} 0 {49.8n + 17*brkstep} 0 {49.8n + 18*brkstep} 0
+ {49.8n + 19*brkstep} 0 {49.8n + 20*brkstep} 0 {49.8n + 21*brkstep} 0 {49.8n + 22*brkstep} 0
+ {49.8n + 23*brkstep} 0 {49.8n + 24*brkstep} 0 {49.8n + 25*brkstep} 0 {49.8n + 26*brkstep} 0
+ {49.8n + 27*brkstep} 0 {49.8n + 28*brkstep} 0 {49.8n + 29*brkstep} 0 {49.8n + 30*brkstep} 0
+ {49.8n + 31*brkstep} 0 {49.8n + 32*brkstep} 0 100n 0) r=0
Rbreak breakpoints 0 1k

* Channel without its detector
xbias vdd 0 ib_det ib_upper ib_lower ready bias
XMdet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xladder vdd 0 vref wide vband ladder
xpre_hi vdd 0 vdet vref vref vband ib_upper hi_p hi_n preamp
xpre_lo vdd 0 vref vdet vref vband ib_lower lo_p lo_n preamp
xlatch_hi vdd 0 clk hi_p hi_n up latch
xlatch_lo vdd 0 clk lo_p lo_n down latch

* Tracker inputs, a kit gate on each output
xload_up up 0 0 vdd vdd up_load sky130_fd_sc_hd__inv_2
xload_down down 0 0 vdd vdd down_load sky130_fd_sc_hd__inv_2
xload_ready ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(hi_p) v(hi_n) v(lo_p) v(lo_n) v(vref) v(vref_src) v(vdet) v(up) v(down) v(vdd)

* Read the reference at the source and at the pin
op
let source = v(vref_src)
let pin = v(vref)
let sweep_low = source - 0.03
let sweep_high = source + 0.03
set source = "$&source"
set pin = "$&pin"

* Find the static crossing of each preamp
* Each point of the sweep needs gmin stepping, so the step is 1 mV; on the seven samples
* compared, its interpolated crossings matched a 0.2 mV sweep to 1 uV.
dc Vsweep $&sweep_low $&sweep_high 1m
let upper_x = -1
let lower_x = -1
meas dc upper_x find v(vdet) when v(hi_p)=v(hi_n)
meas dc lower_x find v(vdet) when v(lo_p)=v(lo_n)
if upper_x lt -0.5 or lower_x lt -0.5
  echo "thresholds: a preamp output never crosses zero"
  quit 1
end
set upper_x = "$&upper_x"
set lower_x = "$&lower_x"
echo "static crossings: upper $upper_x V, lower $lower_x V, pin at $pin V"

* Search each threshold by bisection, one decision a cycle, in one transient
* The level for the decision at 50 ns + k*100 ns is set as the one before is read, 48 ns ahead.
* The first decision after the operating point is not judged, so the run starts one cycle early.
* Each search first checks that 10 mV either side of the static crossing decides oppositely,
* then halves the 20 mV bracket eight times, to 0.08 mV.
let first_level = $upper_x - 10m
alter Vsweep dc = $&first_level
stop when time = 198n
tran 0.1n 2200n 0 $&maxstep
let half = mean(v(vdd))/2
let cycle = 1
let search = 0
let trips = vector(2)
let failed = 0
while search lt 2
  if search eq 0
    let centre = $upper_x
    let sense = 1
  else
    let centre = $lower_x
    let sense = -1
  end
  let low = centre - 10m*sense
  let high = centre + 10m*sense
  let step = 0
  while step lt 10

    * Read this cycle's decision at the stop
    let last = length(time) - 1
    if abs(time[last] - (98n + cycle*100n)) gt 1p
      echo "thresholds: the run did not stop at the decision of cycle $&cycle"
      quit 1
    end
    if search eq 0
      let fired = v(up)[last] gt half
    else
      let fired = v(down)[last] gt half
    end

    * Check the bracket, then bisect
    if step eq 0 and fired
      let failed = 1
    end
    if step eq 1 and fired eq 0
      let failed = 1
    end
    if step gt 1
      if fired
        let high = (low + high)/2
      else
        let low = (low + high)/2
      end
    end

    * Set the next level
    let next = (low + high)/2
    if step eq 0
      let next = high
    end
    if step eq 9 and search eq 0
      let next = $lower_x + 10m
    end
    let trips[search] = (low + high)/2
    let cycle = cycle + 1
    let stop_time = 98n + cycle*100n
    alter Vsweep dc = $&next
    if cycle lt 21
      stop when time = $&stop_time
      resume
    end
    let step = step + 1
  end
  let search = search + 1
end

* Print errors only when both ends of each bracket decided oppositely
if failed
  echo "thresholds: a search did not bracket its threshold"
  quit 1
end
let upper_trip = trips[0]
let lower_trip = trips[1]
let upper_error = 1000*(upper_trip - $source*91/90)
let lower_error = 1000*(lower_trip - $source*89/90)
let upper_pin_error = 1000*(upper_trip - $pin*91/90)
let lower_pin_error = 1000*(lower_trip - $pin*89/90)
let upper_dynamic = 1000*(upper_trip - $upper_x)
let lower_dynamic = 1000*(lower_trip - $lower_x)
echo "upper_error_mv = $&upper_error"
echo "lower_error_mv = $&lower_error"
echo "upper_pin_error_mv = $&upper_pin_error"
echo "lower_pin_error_mv = $&lower_pin_error"
echo "upper_dynamic_mv = $&upper_dynamic"
echo "lower_dynamic_mv = $&lower_dynamic"

.endc
.end
