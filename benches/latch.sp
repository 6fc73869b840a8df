* Latch characterisation
.include build/netlist/latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param cm=1.0
.param vdiff=10m
.csparam vdd={vdd}

* supplies
Vlatch vdd_latch 0 {vdd}
Vdd vdd 0 {vdd}

* clock rising at 100 ns and every 100 ns after
Vclock clock_in 0 PULSE({vdd} 0 100n 1n 1n 49n 100n)
xdrive clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* inputs through the preamp's second stage: its divider loads as a 69 kohm Thevenin source
* The sign flips 10 ns after each falling edge, which keeps the step out of the kick window
* and leaves 40 ns for it to settle before the next decision.
Vinp inp_source 0 PULSE({cm+vdiff/2} {cm-vdiff/2} 160n 1n 1n 99n 200n)
Vinn inn_source 0 PULSE({cm-vdiff/2} {cm+vdiff/2} 160n 1n 1n 99n 200n)
XRinp inp_source inp 0 sky130_fd_pr__res_high_po_0p69 l=144
XRinn inn_source inn 0 sky130_fd_pr__res_high_po_0p69 l=144

* the second stage's output cap and drain on each input, the drain's device off
Vpair_off pair_off 0 0.45
XCload_p inp 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCload_n inn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XMload_p inp pair_off pair_off 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMload_n inn pair_off pair_off 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* latch and the tracker's input
xdut vdd_latch 0 clk inp inn q latch
xload q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save clk q inp inn inp_source inn_source vlatch#branch
echo "latch: transient over 8 clock cycles"
tran 20p 860n 0 25p
echo "latch: measuring"

let half = vdd/2
let cycles = 8
let vd = v(inp) - v(inn)
let vd_source = v(inp_source) - v(inn_source)

let errors = 0
let errors_valid = 1
let delay_worst = 0
let delay_valid = 1
let kick_worst = 0
let kick_valid = 1
let t_first = -1
let t_last = -1

let k = 1
while k le cycles

  * find the clock edges of this cycle
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(clk)=$&half rise=$&k
  meas tran t_fall when v(clk)=$&half fall=$&k
  if t_rise lt 0 or t_fall lt t_rise
    let errors_valid = 0
    let delay_valid = 0
    let kick_valid = 0
    break
  end
  if k eq 2
    let t_first = t_rise - 10n
  end
  if k eq cycles
    let t_last = t_rise - 10n
  end

  * compare Q at the falling edge with the input sign at the rising edge
  let t_input = t_rise - 1n
  let sign_in = 1
  let q_level = -100
  meas tran sign_in find vd_source at=$&t_input
  meas tran q_level find v(q) at=$&t_fall
  if q_level lt -50 or sign_in eq 1
    let errors_valid = 0
  else
    if (q_level gt half) ne (sign_in gt 0)
      let errors = errors + 1
    end
  end

  * take the last Q crossing before the falling edge
  * Skip the first cycle, whose previous state is unknown.
  if k gt 1
    let t_q = -1
    let t_search = t_rise
    let found = 1
    while found
      let t_next = -1
      meas tran t_next when v(q)=$&half td=$&t_search
      if t_next gt t_search and t_next lt t_fall
        let t_q = t_next
        let t_search = t_next + 1p
      else
        let found = 0
      end
    end
    if t_q lt 0
      let delay_valid = 0
    else
      if t_q - t_rise gt delay_worst
        let delay_worst = t_q - t_rise
      end
    end
  end

  * measure the input kick against its value just before the edge
  let t_stop = t_fall + 9n
  let v_before = 1
  let v_high = 1
  let v_low = 1
  meas tran v_before find vd at=$&t_input
  meas tran v_high max vd from=$&t_input to=$&t_stop
  meas tran v_low min vd from=$&t_input to=$&t_stop
  if v_before eq 1 or v_high eq 1 or v_low eq 1
    let kick_valid = 0
  else
    if v_high - v_before gt kick_worst
      let kick_worst = v_high - v_before
    end
    if v_before - v_low gt kick_worst
      let kick_worst = v_before - v_low
    end
  end

  let k = k + 1
end

* average the supply over whole cycles
let supply_valid = 0
if t_first gt 0 and t_last gt t_first
  let i_average = 1
  meas tran i_average avg vlatch#branch from=$&t_first to=$&t_last
  if i_average lt 1
    let supply_valid = 1
  end
end

* report the figures
if errors_valid
  print errors
end
if delay_valid
  let delay_ns = delay_worst * 1e9
  print delay_ns
end
if kick_valid
  let kick_mv = kick_worst * 1e3
  print kick_mv
end
if supply_valid
  let supply_ua = -i_average * 1e6
  print supply_ua
end
.endc
.end
