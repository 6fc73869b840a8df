* Preamp gain from vdet at balance
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply
Vdd vdd 0 {vdd}

* bias cell with its detector and lower preamp loads
xbias vdd 0 ib_det ibias ib_lower ready bias
Rif if_in 0 50
xdet vdd 0 if_in ib_det vdet_idle detector
xlower vdd 0 vref vref vref vref ib_lower lower_p lower_n preamp

* reference inputs through 100 ohm, vdet through the detector's output resistor
Vref vref 0 0.9
Rina_n vref ina_n 100
Rinb_p vref inb_p 100
Rinb_n vref inb_n 100
Vdet vdet 0 0.9
XRdet vdet ina_p 0 sky130_fd_pr__res_high_po_1p41 l=11

* preamp into a latch held in precharge
Vsense ibias ibias_dut 0
xdut vdd 0 ina_p ina_n inb_p inb_n ibias_dut outp outn preamp
xclock vdd 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xlatch vdd 0 clk outp outn q latch

.control
set num_threads=1
save ina_p outp outn i(vsense)
echo "preamp_gain: dc sweep of vdet over 0.9 V +- 2 mV"
dc vdet 0.898 0.902 0.25m
echo "preamp_gain: measuring"

let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let slope = deriv(vd) / deriv(v(ina_p))

* find the balance point, then the slope and common mode there
let balance = -1
let gain_at = -1
let cm_at = -1
let tail_at = -1
meas dc balance when vd=0
if balance gt 0
  meas dc gain_at find slope at=$&balance
  meas dc cm_at find cm at=$&balance
  meas dc tail_at find i(vsense) at=$&balance
end

if gain_at gt 0
  let gain = gain_at
  print gain
end
if cm_at gt 0
  let out_cm_v = cm_at
  print out_cm_v
end
if tail_at gt 0
  let ibias_ua = tail_at * 1e6
  print ibias_ua
end
.endc
.end
