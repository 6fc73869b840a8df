* Threshold search, both ranges
.include build/netlist/bias.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixtures/front_end.sp

* Reference
.param vref_set=0.9

* Time steps: largest step, and the spacing of the breakpoints after each rising clock edge
* The level is held between decisions, so a 2 ns step outside the breakpoint grid decides as 0.5 ns
* did (tt, no mismatch: the same four thresholds to 1 uV) in 0.7 of the time.
.param maxstep=2n brkstep=100p
.csparam maxstep={maxstep}

* Supply and reference source
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref_set}

* Range select, narrow first, with the clock, from kit inverters
Vwide wide_in 0 {vdd}
xfront vdd vref_src vref wide_in wide clk front_end

* Detector output through a copy of its low-pass
* The level is swept for the static crossings, then set once a cycle by the search below.
Vsweep det_src 0 {vref_set}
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
save v(hi_p) v(hi_n) v(lo_p) v(lo_n) v(vref) v(vref_src) v(vdet) v(up) v(down) v(vdd)

* Read the reference at the source and at the pin
op
let source = v(vref_src)
let pin = v(vref)
let supply = v(vdd)
set source = "$&source"
set pin = "$&pin"
set supply = "$&supply"

* Find the static crossing of each preamp at each band edge, narrow range first
* Each DC point needs gmin stepping, so each crossing takes four: the line through the preamp's
* output at the ideal edge and 1 mV above it, then the line through 0.25 mV either side of that
* estimate. The preamp is linear over several mV about its crossing; at tt, as extracted, the
* crossings matched the interpolated crossings of a 1 mV sweep (see the design notes).
foreach edge 91 89 94 86
  if $edge gt 92 or $edge lt 88
    alter Vwide dc = 0
  else
    alter Vwide dc = $supply
  end
  let ideal = $source*$edge/90
  set estimate = "$&ideal"
  foreach half 0.5m 0.25m
    let from = $estimate - $half
    let to = $estimate + $half
    if $half gt 0.3m
      let from = $estimate
      let to = $estimate + 1m
    end
    let sweep_step = to - from
    dc Vsweep $&from $&to $&sweep_step
    if $edge gt 90
      let out = v(hi_p) - v(hi_n)
    else
      let out = v(lo_p) - v(lo_n)
    end
    let level = v(vdet)
    if length(out) lt 2
      echo "thresholds: a crossing sweep at edge $edge has fewer than two points"
      quit 1
    end
    let slope = (out[1] - out[0])/(level[1] - level[0])
    if abs(slope) lt 1
      echo "thresholds: the preamp output does not follow vdet at edge $edge"
      quit 1
    end
    let crossing = level[0] - out[0]/slope
    set estimate = "$&crossing"
  end
  let offset = $estimate - $source*$edge/90
  if abs(offset) gt 10m
    echo "thresholds: the crossing at edge $edge lies more than 10 mV from the band edge"
    quit 1
  end
  if $edge eq 91
    set upper_x = "$estimate"
  end
  if $edge eq 89
    set lower_x = "$estimate"
  end
  if $edge eq 94
    set wide_upper_x = "$estimate"
  end
  if $edge eq 86
    set wide_lower_x = "$estimate"
  end
end
echo "static crossings: upper $upper_x V, lower $lower_x V, pin at $pin V"
echo "static crossings, wide range: upper $wide_upper_x V, lower $wide_lower_x V"
alter Vwide dc = $supply

* Search each threshold by bisection, one decision a cycle, in one transient
* The level for the decision at 50 ns + k*100 ns is set as the one before is read, 48 ns ahead.
* The first decision after the operating point is not judged, so the run starts one cycle early.
* Each search halves a 2.5 mV bracket about the static crossing five times, to 0.08 mV. The static
* crossing already holds the preamp's offset; what the latch and the kick add was at most 0.12 mV
* in the 62 runs of the clean-clone CI of be25c86. A search whose bracket never moved at one end
* may have a trip outside it, and fails. The narrow range is searched first.
* Larger first steps moved later decisions: in the second tt sample a 20 mV bracket read the
* lower thresholds 0.16 mV above this search and a search that holds each level for three
* cycles, which agree to one step.
* The band takes several cycles to settle after wide rises (switching.band_residual_edges), so
* wide rises 2 ns before the falling clock edge after the last narrow decision and the wide
* searches start three decisions later.
alter Vsweep dc = $upper_x
stop when time = 198n
tran 0.1n 2400n 0 $&maxstep
compose centres values $upper_x $lower_x $wide_upper_x $wide_lower_x
compose senses values 1 (-1) 1 (-1)
let half = mean(v(vdd))/2
let cycle = 1
let search = 0
let trips = vector(4)
let failed = 0
while search lt 4
  let centre = centres[search]
  let sense = senses[search]
  let low = centre - 1.25m*sense
  let high = centre + 1.25m*sense
  let step = 0
  while step lt 5

    * Read this cycle's decision at the stop
    let last = length(time) - 1
    if abs(time[last] - (98n + cycle*100n)) gt 1p
      echo "thresholds: the run did not stop at the decision of cycle $&cycle"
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

    * Set the next level, and the range before the first wide search
    let next = (low + high)/2
    let cycle = cycle + 1
    if step eq 4 and search lt 3
      let next = centres[search + 1]
      if search eq 1
        alter Vwide dc = 0
        let cycle = cycle + 3
      end
    end
    let trips[search] = (low + high)/2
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
  end
  let search = search + 1
end

* Print errors only when every bracket moved at both ends
if failed
  echo "thresholds: a search did not bracket its threshold"
  quit 1
end
compose edges values 91 89 94 86
compose statics values $upper_x $lower_x $wide_upper_x $wide_lower_x
let errors = 1000*(trips - $source*edges/90)
let pin_errors = 1000*(trips - $pin*edges/90)
let dynamic = 1000*(trips - statics)
let upper_error = errors[0]
let lower_error = errors[1]
let upper_pin_error = pin_errors[0]
let lower_pin_error = pin_errors[1]
let upper_dynamic = dynamic[0]
let lower_dynamic = dynamic[1]
let wide_upper_error = errors[2]
let wide_lower_error = errors[3]
let wide_upper_pin_error = pin_errors[2]
let wide_lower_pin_error = pin_errors[3]
let wide_upper_dynamic = dynamic[2]
let wide_lower_dynamic = dynamic[3]
echo "upper_error_mv = $&upper_error"
echo "lower_error_mv = $&lower_error"
echo "upper_pin_error_mv = $&upper_pin_error"
echo "lower_pin_error_mv = $&lower_pin_error"
echo "upper_dynamic_mv = $&upper_dynamic"
echo "lower_dynamic_mv = $&lower_dynamic"
echo "wide_upper_error_mv = $&wide_upper_error"
echo "wide_lower_error_mv = $&wide_lower_error"
echo "wide_upper_pin_error_mv = $&wide_upper_pin_error"
echo "wide_lower_pin_error_mv = $&wide_lower_pin_error"
echo "wide_upper_dynamic_mv = $&wide_upper_dynamic"
echo "wide_lower_dynamic_mv = $&wide_lower_dynamic"

* Take the systematic error of each range as the larger of its two, with its sign
let systematic = errors[0]
if abs(errors[1]) gt abs(errors[0])
  let systematic = errors[1]
end
let wide_systematic = errors[2]
if abs(errors[3]) gt abs(errors[2])
  let wide_systematic = errors[3]
end
echo "systematic_error_mv = $&systematic"
echo "wide_systematic_error_mv = $&wide_systematic"

.endc
.end
