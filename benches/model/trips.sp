* Threshold search of both ranges on transistors
.include @HEADER@
.include @NETLIST@
.include @HD_CELLS@

* Reference
.param vref_set=0.9

* Time steps: largest step, and the spacing of the breakpoints after each rising clock edge
* The level is held between decisions, so a 2 ns step outside the breakpoint grid decides as
* 0.5 ns did, as in the thresholds bench.
.param maxstep=2n brkstep=100p
.csparam maxstep={maxstep}

* Supply and reference source
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref_set}
Rref vref_src vref 100

* Range select and clock from kit inverters, narrow range first
Vwide wide_in 0 {vdd}
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__inv_2
Vclk clk_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* Detector output through a copy of its low-pass, set once a cycle by the search
Vsweep det_src 0 {vref_set}
XRfilter det_src det_mid 0 sky130_fd_pr__res_high_po_1p41 L=5.5 mult=1 m=1
XCfilter det_mid 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRoutput det_mid vdet 0 sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
Cwire vdet 0 45f

* Force fine steps through each decision
* A breakpoint every brkstep from 0.2 ns before each rising clock edge holds the step near
* brkstep/10 while the latches regenerate, and the step may grow to maxstep elsewhere.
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
save v(up) v(down) v(vdd) v(vref)

* Read the reference at the pin
op
let pin = v(vref)
set pin = "$&pin"
let supply = v(vdd)
set supply = "$&supply"
echo "trips: reference pin at $pin V"

* Search each threshold by bisection, one decision a cycle, in one transient
* Searches run upper and lower in the narrow range, then in the wide range after two
* unjudged cycles that let the band settle. Each halves a 2.5 mV bracket about the ideal edge
* five times, to 0.08 mV; the trips lay within 0.12 mV of the ideal edges at every corner in the
* clean-clone CI of c6e1f39. A search whose bracket never moved at one end may have a trip
* outside it, and fails.
* The level for the decision at 50 ns + k*100 ns is set as the one before is read, 48 ns ahead.
let first_level = $pin*91/90
alter Vsweep dc = $&first_level
stop when time = 198n
tran 0.1n 2300n 0 $&maxstep
compose edges values 1 (-1) 4 (-4)
let half = $supply/2
let cycle = 1
let search = 0
let trips = vector(4)
let failed = 0
while search lt 4
  let centre = $pin*(1 + edges[search]/90)
  let sense = 1
  if edges[search] lt 0
    let sense = -1
  end
  let low = centre - 1.25m*sense
  let high = centre + 1.25m*sense
  let step = 0
  while step lt 5

    * Read this cycle's decision at the stop
    let last = length(time) - 1
    if abs(time[last] - (98n + cycle*100n)) gt 1p
      echo "trips: the run did not stop at the decision of cycle $&cycle"
      quit 1
    end
    if sense gt 0
      let fired = v(up)[last] gt half
    else
      let fired = v(down)[last] gt half
    end

    * Bisect
    if fired
      let high = (low + high)/2
    else
      let low = (low + high)/2
    end
    let trips[search] = (low + high)/2

    * Set the next level, and switch to the wide range after the narrow searches
    let next = (low + high)/2
    if step eq 4 and search lt 3
      let next = $pin*(1 + edges[search + 1]/90)
    end
    if step eq 4 and search eq 1
      alter Vwide dc = 0
      let cycle = cycle + 2
    end
    let cycle = cycle + 1
    let stop_time = 98n + cycle*100n
    alter Vsweep dc = $&next
    if search lt 3 or step lt 4
      stop when time = $&stop_time
      resume
    end
    let step = step + 1
  end

  * Refuse a bracket that never moved at one end
  if abs(low - (centre - 1.25m*sense)) lt 1u or abs(high - (centre + 1.25m*sense)) lt 1u
    let failed = 1
    echo "trips: search $&search did not move one end of its bracket"
  end
  let search = search + 1
end

* Print the thresholds only when every bracket moved at both ends
if failed
  echo "trips: a search did not bracket its threshold"
  quit 1
end
let upper10 = trips[0]
let lower10 = trips[1]
let upper40 = trips[2]
let lower40 = trips[3]
echo "vref_pin_v = $pin"
echo "upper10_v = $&upper10"
echo "lower10_v = $&lower10"
echo "upper40_v = $&upper40"
echo "lower40_v = $&lower40"

.endc
.end
