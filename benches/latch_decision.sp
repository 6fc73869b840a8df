* Latch decision time at 7 mV
.include build/netlist/latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param cm=1.0
.param vdiff=7m
* 7 mV at the latch is well under 1 mV at vdet behind both preamp stages
.csparam vdd={vdd}

* supplies
Vlatch vdd_latch 0 {vdd}
Vdd vdd 0 {vdd}

* clock from a kit inverter, rising at 20 ns and every 100 ns after
Vclock clock_in 0 PULSE({vdd} 0 20n 200p 200p 49.8n 100n)
xdrive clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* inputs through the preamp's output: its divider loads as a 69 kohm Thevenin source and its 100 fF caps
* The sign flips 10 ns after each falling edge, clear of the kickback of both edges.
Vinp inp_source 0 PULSE({cm+vdiff/2} {cm-vdiff/2} 80n 1n 1n 99n 200n)
Vinn inn_source 0 PULSE({cm-vdiff/2} {cm+vdiff/2} 80n 1n 1n 99n 200n)
XRinp1 inp_source inp_1 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinp2 inp_1 inp_2 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinp3 inp_2 inp 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinn1 inn_source inn_1 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinn2 inn_1 inn_2 0 sky130_fd_pr__res_high_po_0p69 l=48
XRinn3 inn_2 inn 0 sky130_fd_pr__res_high_po_0p69 l=48
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* latch and its load
xdut vdd_latch 0 clk inp inn q latch
xload q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save clk q v(inp) v(inn) v(xdut.drain_p) v(xdut.drain_n) v(xdut.latch_p) v(xdut.latch_n) v(xdut.tail) v(xdut.eval) v(xdut.clkb)
echo "latch_decision: transient over three decisions, +7 mV, -7 mV, +7 mV"
tran 10p 275n 0 20p
echo "latch_decision: measuring"

let half = vdd/2
let cycles = 3
let valid = 1
let decision_worst = 0

let k = 1
while k le cycles

  * find this cycle's clock edges
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(clk)=$&half rise=$&k
  meas tran t_fall when v(clk)=$&half fall=$&k
  if t_rise lt 0 or t_fall lt t_rise
    let valid = 0
    break
  end

  * check Q before the precharge against the input sign
  * The input is positive in odd cycles and negative in even ones.
  let q_level = -100
  let t_check = t_fall - 1n
  meas tran q_level find v(q) at=$&t_check
  let want_high = (k % 2) eq 1
  if q_level lt -50 or (q_level gt half) ne want_high
    echo "latch_decision: cycle $&k decided wrongly"
    let valid = 0
  end

  * time the first Q crossing after the edge
  * The first cycle starts from an unknown state, so it is not timed.
  if k gt 1
    let t_q = -1
    meas tran t_q when v(q)=$&half cross=1 td=$&t_rise
    if t_q lt t_rise or t_q gt t_fall
      echo "latch_decision: Q never crossed in cycle $&k"
      let valid = 0
    else
      if t_q - t_rise gt decision_worst
        let decision_worst = t_q - t_rise
      end
    end
  end

  let k = k + 1
end

* find how far any latch node goes beyond either rail after the first cycle
let rail_from = -1
meas tran rail_from when v(clk)=$&half rise=2
let beyond = -1
if rail_from gt 0
  let beyond = 0
  foreach node inp inn xdut.drain_p xdut.drain_n xdut.latch_p xdut.latch_n xdut.tail xdut.eval xdut.clkb
    let high = -100
    let low = 100
    meas tran high max v($node) from=$&rail_from to=275n
    meas tran low min v($node) from=$&rail_from to=275n
    if high lt -50 or low gt 50
      let beyond = -1
      break
    end
    if high - vdd gt beyond
      let beyond = high - vdd
    end
    if 0 - low gt beyond
      let beyond = 0 - low
    end
  end
end

* report
if valid
  let decision_ns = decision_worst * 1e9
  print decision_ns
end
if beyond ge 0
  let beyond_rails_v = beyond
  print beyond_rails_v
end
.endc
.end
