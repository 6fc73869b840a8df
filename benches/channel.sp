* Whole channel at four IF amplitudes in both ranges
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include netlist/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Cases of 300 ns, three clock cycles each: IF peak amplitude and range
* 1 200 mV narrow (hold), 2 100 mV narrow (down), 3 400 mV narrow (up), 4 no IF narrow (down),
* 5 200 mV wide (hold), 6 100 mV wide (down), 7 400 mV wide (up)
* Time steps: largest step of the seven cases, and the spacing of the breakpoints after each
* rising clock edge, which resolve each latch decision as in the loop bench. The calibration run,
* where the kick and the ripple are read, keeps a 50 ps step.
.param maxstep=100p brkstep=100p
.csparam maxstep={maxstep}

* Solve with KLU, as the settle bench does: at tt the run took 203 s against 236 s, with the same
* decisions, kick and power
.options klu
.param vref_set=0.9
.param calibrate=0

* Channel supply, and a separate one for the bench drivers
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* Reference source
Vref vref_src 0 {vref_set}
Rref vref_src vref 100

* IF generator: a 500 MHz carrier under a stepped envelope, through 50 ohm
Vamp amp 0 pwl(0 0.2 300n 0.2 300.01n {calibrate ? 0.2 : 0.1} 600n {calibrate ? 0.2 : 0.1}
+ 600.01n {calibrate ? 0.2 : 0.4} 900n {calibrate ? 0.2 : 0.4} 900.01n {calibrate ? 0.2 : 0}
+ 1200n {calibrate ? 0.2 : 0} 1200.01n 0.2 1500n 0.2 1500.01n 0.1 1800n 0.1 1800.01n 0.4 2100n 0.4)
Bif if_src 0 v = v(amp)*sin(2*pi*500e6*time)
Rif if_src if_in 50

* Range select and clock from kit inverters
Vwide wide_in 0 pwl(0 {vdd} 1201n {vdd} 1202n 0)
xwide wide_in 0 0 vdd_bench vdd_bench wide sky130_fd_sc_hd__inv_2
Vclk clk_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
xclk clk_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_2

xchannel vdd 0 if_in vref clk wide up down ready channel

* Force fine steps through each decision
.include benches/fixtures/breakpoints.sp

* Tracker inputs, a kit gate on each output, on the bench supply
xload_up up 0 0 vdd_bench vdd_bench up_load sky130_fd_sc_hd__inv_2
xload_down down 0 0 vdd_bench vdd_bench down_load sky130_fd_sc_hd__inv_2
xload_ready ready 0 0 vdd_bench vdd_bench ready_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(xchannel.vdet) v(xchannel.vband) v(vref) v(clk) v(up) v(down) v(ready) i(Vdd) v(vdd)

* Find the detector level at 200 mV peak in this corner
alterparam calibrate=1
reset
tran 0.1n 455n 0 50p
let level = -1
meas tran level avg v(xchannel.vdet) from=250n to=300n
if level lt 0
  echo "channel: detector level not measured"
  quit 1
end
set level = "$&level"
echo "level_v = $level"

* Measure the clock kick on both soft gates at the fourth rising edge and the falling edge after it
* Each value is averaged over one IF period, so the carrier ripple drops out of the residue. The
* detector is still drifting slowly from its operating point, so the residue is read against the
* line through the settled values before the edge and before the next one.
let edge_half = mean(v(vdd))/2
let t_rise = -1
let t_fall = -1
let t_next = -1
meas tran t_rise when v(clk)=$&edge_half rise=4
meas tran t_fall when v(clk)=$&edge_half fall=4
meas tran t_next when v(clk)=$&edge_half rise=5
if t_rise lt 300n or t_fall lt t_rise or t_next lt t_fall
  echo "channel: clock edges for the kick not found"
  quit 1
end
let kick_peak = -1
let kick_residue = -1
foreach node xchannel.vdet xchannel.vband
  foreach edge 1 2
    if $edge eq 1
      let t_edge = t_rise
      let t_end = t_fall
    else
      let t_edge = t_fall
      let t_end = t_next
    end
    let before_from = t_edge - 2.5n
    let before_to = t_edge - 0.5n
    let peak_from = t_edge - 0.5n
    let peak_to = t_edge + 12.5n
    let later_from = t_edge + 11.5n
    let later_to = t_edge + 13.5n
    let settled_from = t_end - 2.5n
    let settled_to = t_end - 0.5n
    let base = -100
    let top = -100
    let bottom = -100
    let later = -100
    let settled = -100
    meas tran base avg v($node) from=$&before_from to=$&before_to
    meas tran top max v($node) from=$&peak_from to=$&peak_to
    meas tran bottom min v($node) from=$&peak_from to=$&peak_to
    meas tran later avg v($node) from=$&later_from to=$&later_to
    meas tran settled avg v($node) from=$&settled_from to=$&settled_to
    if base lt -50 or top lt -50 or bottom lt -50 or later lt -50 or settled lt -50
      echo "channel: kick on $node at edge $edge not measured"
      quit 1
    end
    let peak = top - base
    if base - bottom gt peak
      let peak = base - bottom
    end
    if peak gt kick_peak
      let kick_peak = peak
    end
    let drift_line = base + (settled - base)*(later_from - before_from)/(settled_from - before_from)
    if abs(later - drift_line) gt kick_residue
      let kick_residue = abs(later - drift_line)
    end
  end
end
let kick_peak_mv = 1000*kick_peak
let kick_residue_mv = 1000*kick_residue
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_residue_mv = $&kick_residue_mv"

* Measure ripple at 200 mV peak before a decision, and the clock kick over a cycle
* The IF ripple is taken over the 20 ns before the rising clock edge, where the latches sample.
let ripple_low = -1
let ripple_high = -1
let kick_low = -1
let kick_high = -1
meas tran ripple_low min v(xchannel.vdet) from=230n to=249.5n
meas tran ripple_high max v(xchannel.vdet) from=230n to=249.5n
meas tran kick_low min v(xchannel.vdet) from=200n to=300n
meas tran kick_high max v(xchannel.vdet) from=200n to=300n
if ripple_low lt 0 or ripple_high lt 0 or kick_low lt 0 or kick_high lt 0
  echo "channel: ripple not measured"
  quit 1
end
let ripple = 1000*(ripple_high - ripple_low)
let kick = 1000*(kick_high - kick_low)
echo "ripple_mv = $&ripple"
echo "kick_mv = $&kick"

* Run the seven cases with the reference at that level
alterparam calibrate=0
alterparam vref_set = $level
reset
tran 0.1n 2100n 0 $&maxstep

* Judge the last two decisions of each case
compose want_up values 0 0 1 0 0 0 1
compose want_down values 0 1 0 1 0 1 0
let half = mean(v(vdd))/2
let errors = 0
let missing = 0
let number = 0
while number lt 7
  let sample = 0
  while sample lt 2
    let ts = number*300n + 198n + sample*100n
    let up_now = -1
    let down_now = -1
    let ready_now = -1
    meas tran up_now find v(up) at=$&ts
    meas tran down_now find v(down) at=$&ts
    meas tran ready_now find v(ready) at=$&ts
    if up_now lt -0.5 or down_now lt -0.5 or ready_now lt -0.5
      let missing = missing + 1
    end
    let up_got = up_now gt half
    let down_got = down_now gt half
    let ready_got = ready_now gt half
    if up_got ne want_up[number] or down_got ne want_down[number] or ready_got eq 0
      let errors = errors + 1
      echo "miss in case $&number at $&ts s: up $&up_got, down $&down_got, ready $&ready_got"
    end
    let sample = sample + 1
  end
  let number = number + 1
end

* Measure the power
let current = 1
meas tran current avg i(Vdd) from=100n to=2100n
if missing gt 0 or current gt 0
  echo "channel: $&missing decisions unread, or current not measured"
  quit 1
end
let power = -1000*current*mean(v(vdd))
echo "errors = $&errors"
echo "power_mw = $&power"

.endc
.end
