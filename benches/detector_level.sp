* Detector level at 200 mV peak
.include build/netlist/bias.spice
.include build/netlist/detector.spice

Vdd vdd 0 {vdd}

* Bias cell as in the channel
* Its preamp outputs are left open. They are separate mirror drains and do not load its core.
xbias vdd 0 ib_det ib_upper ib_lower ready bias

* IF carrier of 500 MHz, 200 mV peak, through 50 ohm
Vif if_src 0 sin(0 0.2 500meg)
Rif if_src if_in 50

* Detector loaded by both preamps' input gates and the wire to them
xdet vdd 0 if_in ib_det vdet detector
Cgates vdet 0 1.8p
Cwire vdet 0 25f

.control
set num_threads=1
save v(vdet)
echo "detector_level: 400 ns transient at 200 mV peak"
tran 50p 400n 0 50p

* Average over the last 25 carrier cycles
* The 3 us corner of the gate bias moves the level by only 0.4 mV more up to 2 us.
let level = -1
meas tran level avg v(vdet) from=350n to=400n
if level le 0
  echo "detector_level: vdet level not measured"
  quit 1
end
echo "level_v = $&level"
.endc
.end
