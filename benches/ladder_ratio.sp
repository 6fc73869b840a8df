* Ladder band ratio in both ranges
.include build/netlist/ladder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}

* Reference through 100 ohm
Vref vref_src 0 0.9
Rref vref_src vref 100

* Range select from a kit inverter, narrow range first
Vwide wide_in 0 {vdd}
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__inv_2

xladder vdd 0 vref wide vband ladder

* Pair B inputs of both preamps, drains and sources near the tail voltage
Vpair pair 0 0.45
XMupper pair vband pair 0 sky130_fd_pr__nfet_01v8_lvt L=1.6 W=100 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
XMlower pair vband pair 0 sky130_fd_pr__nfet_01v8_lvt L=1.6 W=100 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74

.control
set num_threads=1
save v(vref) v(vband) v(wide)

* Narrow range, WIDE low
op
let narrow = 100*((v(vref) - v(vband))/(v(vref)/90) - 1)
echo "ladder_ratio: narrow range, wide $&v(wide) V, vref $&v(vref) V, vband $&v(vband) V"
echo "narrow_error_pct = $&narrow"

* Wide range, WIDE high
alter Vwide dc = 0
op
let wide_error = 100*((v(vref) - v(vband))/(4*v(vref)/90) - 1)
echo "ladder_ratio: wide range, wide $&v(wide) V, vref $&v(vref) V, vband $&v(vband) V"
echo "wide_error_pct = $&wide_error"
.endc
.end
