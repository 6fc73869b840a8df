* Latch offset behind the preamp's output impedance
.include @HEADER@
.include @NETLIST@
.include @HD_CELLS@

* Input common modes of the upper and lower latches, from the preamps at balance
.param cm_upper=@UPPER_CM@ cm_lower=@LOWER_CM@

* Time steps: largest step, and the spacing of the breakpoints after each rising clock edge
.param maxstep=0.5n brkstep=100p
.csparam maxstep={maxstep}

Vdd vdd 0 {vdd}

* Clock from a kit inverter, rising at 50 ns and every 100 ns after
Vclk clk_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* Inputs through the preamp's second stage, a 69 kohm Thevenin source with its 100 fF caps, set once a cycle by the search
Vinp inp_source 0 {cm_upper}
Vinn inn_source 0 {cm_upper}
XRinp1 inp_source inp_1 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinp2 inp_1 inp_2 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinp3 inp_2 inp 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinn1 inn_source inn_1 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinn2 inn_1 inn_2 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinn3 inn_2 inn 0 sky130_fd_pr__res_high_po_0p69 l=48
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* Force fine steps through each decision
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

* Latch and its load
xdut vdd 0 clk inp inn q latch
xload q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(q) v(clk) v(vdd)

* Search the input offset at each common mode by bisection, one decision a cycle
* Each search first checks that 5 mV either side decides oppositely, then halves the
* 10 mV bracket eight times. The first decision after the operating point is not judged.
let first = @UPPER_CM@ - 2.5m
alter Vinp dc = $&first
let first = @UPPER_CM@ + 2.5m
alter Vinn dc = $&first
stop when time = 198n
tran 0.1n 2100n 0 $&maxstep
let supply = mean(v(vdd))
let half = supply/2
compose modes values @UPPER_CM@ @LOWER_CM@
let offsets = vector(2)
let cycle = 1
let search = 0
let failed = 0
while search lt 2
  let low = -5m
  let high = 5m
  let step = 0
  while step lt 10
    let last = length(time) - 1
    if abs(time[last] - (98n + cycle*100n)) gt 1p
      echo "latch: the run did not stop at the decision of cycle $&cycle"
      quit 1
    end
    let fired = v(q)[last] gt half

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
    let offsets[search] = (low + high)/2

    * Set the next difference about this search's common mode, or the next one's
    let mode = modes[search]
    let next = (low + high)/2
    if step eq 0
      let next = high
    end
    if step eq 9 and search eq 0
      let mode = modes[1]
      let next = -5m
    end
    let level_p = mode + next/2
    let level_n = mode - next/2
    alter Vinp dc = $&level_p
    alter Vinn dc = $&level_n
    let cycle = cycle + 1
    if search eq 0 or step lt 9
      let stop_time = 98n + cycle*100n
      stop when time = $&stop_time
      resume
    end
    let step = step + 1
  end
  let search = search + 1
end
if failed
  echo "latch: a search did not bracket its offset"
  quit 1
end

* Time the decision of 5 mV, the second judged cycle of the first search
let t_edge = -1
let t_q = -1
meas tran t_edge when v(clk)=$&half rise=3
meas tran t_q when v(q)=$&half rise=1 td=$&t_edge
if t_edge lt 0 or t_q lt t_edge
  echo "latch: decision time not found"
  quit 1
end
let decision_ns = 1e9*(t_q - t_edge)
let upper_offset = offsets[0]
let lower_offset = offsets[1]
echo "upper_latch_offset_v = $&upper_offset"
echo "lower_latch_offset_v = $&lower_offset"
echo "decision_ns = $&decision_ns"
.endc
.end
