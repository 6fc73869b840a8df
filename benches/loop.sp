* Closed gain loop with the tracker acting in co-simulation
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include netlist/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixtures/front_end.sp

* Cases: 0 IF 1.5 dB above 200 mV peak at code 64, 1 IF 1.5 dB below,
* 2 IF 1.5 dB above from a 1 us supply ramp from zero, 3 the same from a 100 us ramp
* The ramp cases keep vref_set as the reference, because the calibration needs a settled supply.
* Time steps: largest step, and the spacing of the breakpoints after each rising clock edge
* A 100 ps step keeps the detector level within 0.1 mV of a 50 ps run.
* XSPICE cuts the truncation tolerance to 1 when the tracker is present; the options keep the
* default of 7 that the other benches use, which moves the level by less than 0.1 mV.
.param case=0
.param maxstep=100p brkstep=100p
* The record of the 100 us ramp delays the breakpoint grid by grid_delay (see the design notes).
.options xtrtol=7
.csparam maxstep={maxstep}

* Solve with KLU, as the settle bench does: at tt, as extracted, the run took 365 s against 474 s,
* locked at the same edge, and read the level at lock 1 uV apart.
.options klu

.param vref_set=0.9
.param offset_db={case == 1 ? -1.5 : 1.5}
.param ramp={case == 2 ? 1u : (case == 3 ? 100u : 0)}
.csparam ramp={ramp}

* Run on past lock for a hundred cycles, longer than the detector's 3 us gate bias corner
.param past_lock=10u
.csparam past_lock={past_lock}

* Start of the loop: after the calibration, or at the start of a supply ramp
.param tstart={ramp > 0 ? 0 : 300n}
.csparam tstart={tstart}
.csparam vdd_nominal={vdd}
.param amp_test={0.2*pwr(10, offset_db/20)}
.param amp_start={ramp > 0 ? amp_test : 0.2}

* Channel supply, and a separate one for the bench drivers, ramped together from zero
* A zero ramp stands for a supply that is up before the run; the operating point finds it.
Vdd vdd 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})
Vbench vdd_bench 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})

* Reference source, set to the calibrated detector level before the loop starts
Vref vref_src 0 {vref_set}

* IF generator: a 500 MHz carrier through 50 ohm, after a gain stage of 0.25 dB a code
* Before the loop starts the IF is 200 mV peak and the tracker is held in reset at code 64.
Vamp amp 0 pwl(0 {amp_start} {tstart} {amp_start} {tstart + 10p} {amp_test})
Bif if_src 0 v = v(amp)*exp(0.0125*ln(10)*(v(code) - 64))*sin(2*pi*500e6*time)
Rif if_src if_in 50

* Range select (narrow) and clock from kit inverters
Vwide wide_in 0 {vdd}
xfront vdd_bench vref_src vref wide_in wide clk front_end

xchannel vdd 0 if_in vref clk wide up down ready channel

* Force fine steps through each decision
.include benches/fixtures/breakpoints.sp

* Tracker inputs: a kit gate on each output, and a second one to restore the sense
xload_up up 0 0 vdd_bench vdd_bench up_load sky130_fd_sc_hd__inv_2
xload_down down 0 0 vdd_bench vdd_bench down_load sky130_fd_sc_hd__inv_2
xload_ready ready 0 0 vdd_bench vdd_bench ready_load sky130_fd_sc_hd__inv_2
xbuf_up up_load 0 0 vdd_bench vdd_bench up_in sky130_fd_sc_hd__inv_2
xbuf_down down_load 0 0 vdd_bench vdd_bench down_in sky130_fd_sc_hd__inv_2
xbuf_ready ready_load 0 0 vdd_bench vdd_bench ready_in sky130_fd_sc_hd__inv_2

* Reset from the bench, released 10 ns after the start of the loop
* Icarus misses a reset that is low from time zero, so it falls at 1 ns.
Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 2n 0 {tstart + 10n} 0 {tstart + 11n} {vdd})

* Tracker in Icarus, with 1 ps bridges and output delay in place of the 1 ns defaults
* Icarus lists the bits of code from the most significant one. Every bit switches with the
* same 100 ps edge, so the gain passes monotonically from one code to the next.
aadc [clk rst_src ready_in up_in down_in] [clk_d rst_n_d ready_d up_d down_d] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
atracker [clk_d rst_n_d ready_d up_d down_d]
+ [code6_d code5_d code4_d code3_d code2_d code1_d code0_d lock_d] null tracker
.model tracker d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tracker_cosim.vvp"] delay=1p
adac [code0_d code1_d code2_d code3_d code4_d code5_d code6_d lock_d]
+ [code0 code1 code2 code3 code4 code5 code6 lock] dac
.model dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p

* Code as a number, for the gain stage and the measures
Bcode code 0 v = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6)

.control
set num_threads=1
save v(xchannel.vdet) v(vref) v(ready_in) v(code) v(lock) v(vdd)

* Stop after the calibration, or at lock when there is none
* Lock must come within 10 us of the start of the loop, or 120 us after a supply ramp.
* After a supply ramp, ready waits some 25 to 80 us for the detector to settle.
let t_cal = tstart
if ramp eq 0
  let t_give_up = tstart + 10u
else
  let t_give_up = ramp + 120u
end
let t_limit = t_give_up + past_lock
if ramp eq 0
  stop when time = $&t_cal
else
  stop when v(lock) > 0.5
  stop when time = $&t_give_up
end
tran 0.1n $&t_limit 0 $&maxstep

* Find the detector level at 200 mV peak in this corner and set the reference to it
if ramp eq 0
  let level = -1
  meas tran level avg v(xchannel.vdet) from=250n to=300n
  if level lt 0
    echo "loop: detector level not measured"
    quit 1
  end
  echo "level_v = $&level"
  alter Vref dc = $&level
  delete all
  stop when v(lock) > 0.5
  stop when time = $&t_give_up
  resume
end

* Run on past lock, where a further run of eight decisions must leave the code alone
let t_end = time[length(time) - 1]
if v(lock)[length(time) - 1] gt 0.5
  let t_lock = t_end
  let t_end = t_lock + past_lock
  delete all
  stop when time = $&t_end
  resume
  let t_end = time[length(time) - 1]
else
  let t_lock = -1
end

* Sample code, lock and ready at each rising clock edge, where none of them changes
let half = 0.5
let ready_half = vdd_nominal/2
let failures = 0
let moved_locked = 0
let moved_held = 0
let missing = 0
let first_edge = 50n
let edge = first_edge
let code_last = -1
let lock_last = 0
let code_now = -1
let ready_last = 0
let ready_edge = -1
while edge lt t_end
  let code_now = -1
  let lock_now = -1
  let ready_now = -1
  meas tran code_now find v(code) at=$&edge
  meas tran lock_now find v(lock) at=$&edge
  meas tran ready_now find v(ready_in) at=$&edge
  if code_now lt -0.5 or lock_now lt -0.5 or ready_now lt -0.5
    let missing = missing + 1
  end
  let code_now = floor(code_now + 0.5)
  if code_last gt -0.5 and code_now ne code_last
    if lock_last gt half
      let moved_locked = moved_locked + 1
      echo "code moved from $&code_last to $&code_now while locked, before $&edge s"
    end
  end
  if ready_now lt ready_half
    if code_now ne 64 or lock_now gt half
      let moved_held = moved_held + 1
      echo "code $&code_now, lock $&lock_now while ready is low, at $&edge s"
    end
  end
  if ready_now gt ready_half and ready_last lt ready_half
    let ready_edge = edge
  end
  let code_last = code_now
  let lock_last = lock_now
  let ready_last = ready_now
  let edge = edge + 100n
end
if missing gt 0
  echo "loop: $&missing samples could not be read"
  quit 1
end

* Judge the lock, the level at lock, and the code while locked or held
if t_lock lt 0
  let failures = failures + 1
  echo "lock never rose by $&t_end s"
else
  let from = t_lock - 100n
  let to = t_lock - 50n
  let vdet_lock = -1
  let vref_lock = -1
  meas tran vdet_lock avg v(xchannel.vdet) from=$&from to=$&to
  meas tran vref_lock avg v(vref) from=$&from to=$&to
  if vdet_lock lt 0 or vref_lock lt 0
    echo "loop: level at lock not measured"
    quit 1
  end
  let error = vdet_lock - vref_lock
  if abs(error) ge vref_lock/90
    let failures = failures + 1
    echo "vdet $&vdet_lock V outside the band around $&vref_lock V at lock"
  end
  let error_mv = 1000*error
  let cycles = floor((t_lock - tstart)/100n)
  let lock_us = 1e6*t_lock
  echo "lock_us = $&lock_us"
  echo "lock_error_mv = $&error_mv"
  echo "cycles_to_lock = $&cycles"
end
if moved_locked gt 0
  let failures = failures + 1
end
if moved_held gt 0
  let failures = failures + 1
end
if ramp gt 0
  if ready_edge lt 0
    echo "ready never rose"
  else
    let ready_us = 1e6*ready_edge
    echo "ready_us = $&ready_us"
  end
end
echo "final_code = $&code_now"
echo "failures = $&failures"

.endc
.end
