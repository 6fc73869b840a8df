* Decisions at the band edges
.include build/netlist/bias.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixtures/front_end.sp

* Band and test levels, in band edges from vref
* Time steps: largest step, and the spacing of the breakpoints after each rising clock edge
* Each level is held, so a 2 ns step outside the breakpoint grid decides as 0.5 ns did (slow_hot
* and fast_cold, both ranges: no error, and the same pair Vds and output common mode to 1 uV).
.param maxstep=2n brkstep=100p
.csparam maxstep={maxstep}
.param vref_set=0.9
.param band={vref_set*(1 + 3*wide)/90}
.param l0=0.5 l1=1.5 l2=-0.5 l3=-1.5 l4=0.5 l5=-1.5 l6=1.5 l7=-0.5

* Supply, reference source and range select, with the clock, from kit inverters
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref_set}
Vwide wide_in 0 {(1 - wide)*vdd}
xfront vdd vref_src vref wide_in wide clk front_end

* Detector output through a copy of its low-pass
Vdet det_src 0 pwl(0 {vref_set + l0*band} 202n {vref_set + l0*band} 203n {vref_set + l1*band}
+ 402n {vref_set + l1*band} 403n {vref_set + l2*band} 602n {vref_set + l2*band} 603n {vref_set + l3*band}
+ 802n {vref_set + l3*band} 803n {vref_set + l4*band} 1002n {vref_set + l4*band} 1003n {vref_set + l5*band}
+ 1202n {vref_set + l5*band} 1203n {vref_set + l6*band} 1402n {vref_set + l6*band} 1403n {vref_set + l7*band})
.include benches/fixtures/lowpass.sp

* Force fine steps through each decision
.include benches/fixtures/breakpoints.sp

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
save v(up) v(down) v(ready) v(vdd) v(hi_p) v(hi_n) v(lo_p) v(lo_n) v(xpre_hi.first_p) v(xpre_hi.first_n) v(xpre_lo.first_p) v(xpre_lo.first_n) v(xpre_hi.tail_a) v(xpre_hi.tail_b) v(xpre_lo.tail_a) v(xpre_lo.tail_b)

* Measure the preamp operating point at the first level
op
let cm_hi = (v(hi_p) + v(hi_n))/2
let cm_lo = (v(lo_p) + v(lo_n))/2
let out_cm = cm_hi
if cm_lo lt out_cm
  let out_cm = cm_lo
end
let vds = vector(8)
let vds[0] = v(xpre_hi.first_n) - v(xpre_hi.tail_a)
let vds[1] = v(xpre_hi.first_p) - v(xpre_hi.tail_a)
let vds[2] = v(xpre_hi.first_p) - v(xpre_hi.tail_b)
let vds[3] = v(xpre_hi.first_n) - v(xpre_hi.tail_b)
let vds[4] = v(xpre_lo.first_n) - v(xpre_lo.tail_a)
let vds[5] = v(xpre_lo.first_p) - v(xpre_lo.tail_a)
let vds[6] = v(xpre_lo.first_p) - v(xpre_lo.tail_b)
let vds[7] = v(xpre_lo.first_n) - v(xpre_lo.tail_b)
let input_vds = minimum(vds)
echo "out_cm_v = $&out_cm"
echo "input_vds_v = $&input_vds"

* Run two clock cycles at each level
tran 0.1n 1600n 0 $&maxstep

* Judge each decision before the tracker's falling-edge sample
compose levels values 0.5 1.5 (-0.5) (-1.5) 0.5 (-1.5) 1.5 (-0.5)
let half = mean(v(vdd))/2
let errors = 0
let missing = 0
let cycle = 0
while cycle lt 16
  let ts = 98n + cycle*100n
  let level = levels[floor(cycle/2)]
  let up_now = -1
  let down_now = -1
  let ready_now = -1
  meas tran up_now find v(up) at=$&ts
  meas tran down_now find v(down) at=$&ts
  meas tran ready_now find v(ready) at=$&ts
  if up_now lt -0.5 or down_now lt -0.5 or ready_now lt -0.5
    let missing = missing + 1
  end
  let up_want = level gt 1
  let down_want = level lt -1
  let up_got = up_now gt half
  let down_got = down_now gt half
  let ready_got = ready_now gt half
  if up_got ne up_want or down_got ne down_want or ready_got eq 0
    let errors = errors + 1
    echo "miss at $&ts s: level $&level, up $&up_got, down $&down_got, ready $&ready_got"
  end
  let cycle = cycle + 1
end

* Print the count only when every sample was read
if missing eq 0
  echo "errors = $&errors"
else
  echo "decide: $&missing samples could not be read"
end

.endc
.end
