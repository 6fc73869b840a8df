* Bias output current after a supply ramp
.include build/netlist/bias.spice

.csparam supply_level={vdd}

* Supply ramp from zero over 1 us through a small series resistance
Vramp supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1

xbias vdd 0 ib_det ib_upper ib_lower ready bias

* Mirror inputs of the detector and both preamps as diodes
Vsense ib_upper ib_upper_load 0
XMupper ib_upper_load ib_upper_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlower ib_lower ib_lower 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 L=16 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.control
set num_threads=1
save i(Vsense) v(ready)

* Run well past READY, which rises near 80 us at slow
echo "bias_current: transient over 150 us from a 1 us supply ramp"
tran 10n 150u 0 20n
echo "bias_current: measuring"

* Seed each measure with a value that it cannot return
let current = -1
let ready_end = -1
meas tran current avg i(Vsense) from=140u to=150u
meas tran ready_end find v(ready) at=149u

* Give a figure only with the current up and READY high
let current_ua = 1e6*current
let half = supply_level/2
echo "bias_current: IB_UPPER $&current_ua uA, READY $&ready_end V at the end"
if current gt 0 and ready_end gt half
  echo "ib_upper_ua = $&current_ua"
end
.endc
.end
