* Detector settling after 6 dB steps
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include netlist/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixtures/front_end.sp

* Eighteen 6 dB steps, each first judged at one of nine delays to a rising clock edge
* The drift bench holds a step for 15 us.
* Largest time step: 100 ps, as in the loop bench; at slow, as extracted, the settling times
* were 47.15 and 52.63 ns against 47.05 and 52.62 ns at 50 ps.
.param maxstep=100p
.csparam maxstep={maxstep}

* Solve with KLU, a quarter faster here than the default solver, with the same levels to 1 uV
.options klu

* Channel supply, and a separate one for the bench drivers
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* Reference, narrow range and clock
Vref vref_src 0 0.9
Vwide wide_in 0 {vdd}
xfront vdd_bench vref_src vref wide_in wide clk front_end

* IF of 100 and 200 mV peak, stepped on carrier zero crossings
* Case 0 steps up and down in turn, 50, 40, 30, 20, 10, 90, 80, 70 and 60 ns ahead of the
* edges at 350 ns and every 300 ns after, so each delay is judged once on a rise and once on
* a fall.
Vsteps steps 0 pwl(0 0.1 300n 0.1 300.01n 0.2 600n 0.2 600.01n 0.1 910n 0.1 910.01n 0.2 1210n
+ 0.2 1210.01n 0.1 1520n 0.1 1520.01n 0.2 1820n 0.2 1820.01n 0.1 2130n 0.1 2130.01n 0.2 2430n
+ 0.2 2430.01n 0.1 2740n 0.1 2740.01n 0.2 3040n 0.2 3040.01n 0.1 3260n 0.1 3260.01n 0.2 3560n
+ 0.2 3560.01n 0.1 3870n 0.1 3870.01n 0.2 4170n 0.2 4170.01n 0.1 4480n 0.1 4480.01n 0.2 4780n
+ 0.2 4780.01n 0.1 5090n 0.1 5090.01n 0.2 5390n 0.2 5390.01n 0.1)
Bif if_src 0 v = v(steps)*sin(2*pi*500e6*time)
Rif if_src if_in 50

xchannel vdd 0 if_in vref clk wide up down ready channel

* Tracker inputs, a kit gate on each output
xload_up up 0 0 vdd_bench vdd_bench up_load sky130_fd_sc_hd__inv_2
xload_down down 0 0 vdd_bench vdd_bench down_load sky130_fd_sc_hd__inv_2
xload_ready ready 0 0 vdd_bench vdd_bench ready_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(xchannel.vdet)

* Run the steps
echo "settle: 5.65 us transient, eighteen steps from 300 ns"
tran 0.1n 5651n 0 $&maxstep

* Read vdet at each rising clock edge, before its kick
* For each step: the level at the edge before it, at the first and second edges after it,
* and at the third, taken as final.
compose delays values 50e-9 40e-9 30e-9 20e-9 10e-9 90e-9 80e-9 70e-9 60e-9
let rise_error = vector(19)
let fall_error = vector(19)
let rise_step = 0
let fall_step = 0
let missing = 0
let step = 0
while step lt 18
  let edge = 350n + step*300n
  let before_at = edge - 100n
  let second_at = edge + 100n
  let final_at = edge + 200n
  let before = -1
  let first = -1
  let second = -1
  let final = -1
  meas tran before find v(xchannel.vdet) at=$&before_at
  meas tran first find v(xchannel.vdet) at=$&edge
  meas tran second find v(xchannel.vdet) at=$&second_at
  meas tran final find v(xchannel.vdet) at=$&final_at
  if before le 0 or first le 0 or second le 0 or final le 0
    let missing = missing + 1
  end

  * File the errors by delay: the step at slot 0, 10 to 90 ns at 1 to 9, 110 to 190 ns at 10 to 18
  let slot = floor(1e8*delays[floor(step/2)] + 0.5)
  if step % 2 eq 0
    let rise_error[0] = abs(before - final)
    let rise_error[slot] = abs(first - final)
    let rise_error[slot + 9] = abs(second - final)
    let rise_step = rise_step + final - before
  else
    let fall_error[0] = abs(before - final)
    let fall_error[slot] = abs(first - final)
    let fall_error[slot + 9] = abs(second - final)
    let fall_step = fall_step + before - final
  end
  let step = step + 1
end
if missing gt 0
  echo "settle: $&missing vdet levels not read"
  quit 1
end

* Demand a real step from a detector that follows the IF
if rise_step/9 lt 0.01 or fall_step/9 lt 0.01
  echo "settle: vdet does not follow the IF steps"
  quit 1
end

* Take the last fall of each error through 2 mV, interpolated between delays
* Straight lines between delays 10 ns apart read an exponential tail long by up to 1 ns.
* An error still outside 2 mV at 190 ns gives no figure.
let slot_delay = vector(19)*10n
let slot_delay[10] = 110n
let slot_delay[11] = 120n
let slot_delay[12] = 130n
let slot_delay[13] = 140n
let slot_delay[14] = 150n
let slot_delay[15] = 160n
let slot_delay[16] = 170n
let slot_delay[17] = 180n
let slot_delay[18] = 190n
let kind = 0
while kind lt 2
  if kind eq 0
    let errors = rise_error
  else
    let errors = fall_error
  end
  let last = 0
  let slot = 1
  while slot lt 19
    if errors[slot] gt 2m
      let last = slot
    end
    let slot = slot + 1
  end
  if last eq 18
    echo "settle: vdet still outside 2 mV 190 ns after a step"
  else
    let share = (errors[last] - 2m)/(errors[last] - errors[last + 1])
    let settle_ns = 1e9*(slot_delay[last] + share*(slot_delay[last + 1] - slot_delay[last]))
    if kind eq 0
      echo "rise_ns = $&settle_ns"
    else
      echo "fall_ns = $&settle_ns"
    end
  end
  let kind = kind + 1
end

* Take the ripple at 200 mV peak over the 20 ns before the edge at 550 ns, kick residue included
let ripple_low = -1
let ripple_high = -1
meas tran ripple_low min v(xchannel.vdet) from=530n to=550n
meas tran ripple_high max v(xchannel.vdet) from=530n to=550n
if ripple_low gt 0 and ripple_high gt 0
  let ripple_mv = 1000*(ripple_high - ripple_low)
  echo "ripple_mv = $&ripple_mv"
end

* Keep the waveform for the datasheet
wrdata settle_vdet.txt v(xchannel.vdet)

.endc
.end
