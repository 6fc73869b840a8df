* Detector drift after a step, past its gate bias corner
.include build/netlist/bias.spice
.include build/netlist/detector.spice

* Largest time step: 100 ps, the step of the loop bench
* The shift depends on the step and the solver by some 0.4 mV (see the design notes): at tt, as
* extracted, 100 ps read -1.14 mV here, -0.97 mV with the default solver and -1.16 mV in the
* whole channel, and 200 ps read +1.18 mV in the whole channel.
.param maxstep=100p
.csparam maxstep={maxstep}

* Solve with KLU, as the settle bench does
.options klu

Vdd vdd 0 {vdd}

* Bias cell as in the channel
xbias vdd 0 ib_det ib_upper ib_lower ready bias

* IF of 100 mV peak from 50 ohm, up to 200 mV at 360 ns on a carrier zero crossing
Vamp amp 0 pwl(0 0.1 360n 0.1 360.01n 0.2)
Bif if_src 0 v = v(amp)*sin(2*pi*500e6*time)
Rif if_src if_in 50

* Detector loaded by both preamps' input gates and the wire to them
* The clock kick that the preamps add in the channel is the same before and after the step.
xdet vdd 0 if_in ib_det vdet detector
Cgates vdet 0 1.8p
Cwire vdet 0 25f

.control
set num_threads=1
save v(vdet)
echo "drift: 15.45 us transient, one step up at 360 ns"
stop when time = 651n
tran 0.1n 15451n 0 $&maxstep

* Read vdet over the IF period before 350 ns, 650 ns and 15.45 us, the decision instants of the channel
let before = -1
let early = -1
meas tran before avg v(vdet) from=348n to=350n
meas tran early avg v(vdet) from=648n to=650n
if before le 0 or early le 0
  echo "drift: vdet levels around the step not read"
  quit 1
end
if early - before lt 0.01
  echo "drift: vdet does not follow the IF step"
  quit 1
end
resume
let late = -1
meas tran late avg v(vdet) from=15448n to=15450n
if late le 0
  echo "drift: vdet 15.09 us after the step not read"
  quit 1
end
let long_shift_mv = 1000*(late - early)
echo "long_shift_mv = $&long_shift_mv"
.endc
.end
