* Decisions after a change of range or reference
.include build/netlist/bias.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/fixtures/front_end.sp

* Reference before and after each step
* Time steps: largest step, and the spacing of the breakpoints after each rising clock edge
.param maxstep=0.5n brkstep=100p
.csparam maxstep={maxstep}
.param va=0.9 vb=0.935

* Supply and reference source
* Each change comes 2 ns after a falling clock edge, where the tracker would make it,
* and the next two decisions are judged against the new band.
Vdd vdd 0 {vdd}
Vref vref_src 0 pwl(0 {va} 1101n {va} 1102n {vb} 1301n {vb} 1302n {va} 1501n {va} 1502n {vb})

* Range select, with the clock, from kit inverters
Vwide wide_in 0 pwl(0 {vdd} 301n {vdd} 302n 0 501n 0 502n {vdd} 701n {vdd} 702n 0 901n 0
+ 902n {vdd} 1501n {vdd} 1502n 0)
xfront vdd vref_src vref wide_in wide clk front_end

* Detector output through a copy of its low-pass, in band edges from the reference
* The levels are ordered so that no change of range reverses a preamp out of saturation,
* which would test the preamp's recovery rather than the band.
Vdet det_src 0 pwl(0 {va + 0.5*va/90} 301n {va + 0.5*va/90}
+ 302n {va + 0.5*4*va/90} 401n {va + 0.5*4*va/90} 402n {va + 1.5*4*va/90} 501n {va + 1.5*4*va/90}
+ 502n {va + 1.5*va/90} 601n {va + 1.5*va/90} 602n {va + 0.5*va/90} 701n {va + 0.5*va/90}
+ 702n {va - 0.5*4*va/90} 801n {va - 0.5*4*va/90} 802n {va - 1.5*4*va/90} 901n {va - 1.5*4*va/90}
+ 902n {va - 1.5*va/90} 1001n {va - 1.5*va/90} 1002n {va - 0.5*va/90} 1101n {va - 0.5*va/90}
+ 1102n {vb - 0.5*vb/90} 1201n {vb - 0.5*vb/90} 1202n {vb + 1.5*vb/90} 1301n {vb + 1.5*vb/90}
+ 1302n {va + 1.5*va/90} 1401n {va + 1.5*va/90} 1402n {va + 0.5*va/90} 1501n {va + 0.5*va/90}
+ 1502n {vb + 0.5*4*vb/90} 1601n {vb + 0.5*4*vb/90} 1602n {vb + 1.5*4*vb/90})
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
save v(up) v(down) v(ready) v(vdd) v(vband) v(vref)
tran 0.1n 1700n 0 $&maxstep

* Judge every decision after the first, before the tracker's falling-edge sample
compose levels values 0.5 0.5 0.5 0.5 1.5 1.5 0.5 (-0.5) (-1.5) (-1.5) (-0.5) (-0.5) 1.5 1.5 0.5 0.5 1.5
let half = mean(v(vdd))/2
let errors = 0
let missing = 0
let cycle = 1
while cycle lt 17
  let ts = 98n + cycle*100n
  let level = levels[cycle]
  let up_now = -1
  let down_now = -1
  let ready_now = -1
  meas tran up_now find v(up) at=$&ts
  meas tran down_now find v(down) at=$&ts
  meas tran ready_now find v(ready) at=$&ts
  if up_now lt -0.5 or down_now lt -0.5 or ready_now lt -0.5
    let missing = missing + 1
  end
  let up_want = level gt 1
  let down_want = level lt -1
  let up_got = up_now gt half
  let down_got = down_now gt half
  let ready_got = ready_now gt half
  if up_got ne up_want or down_got ne down_want or ready_got eq 0
    let errors = errors + 1
    echo "miss at $&ts s: level $&level, up $&up_got, down $&down_got, ready $&ready_got"
  end
  let cycle = cycle + 1
end

* Take the band's distance from its settled value at the first decision after each change
* Changes come before cycles 3, 5, 7, 9, 11, 13 and 15, and the band has settled two cycles later.
compose changes values 3 5 7 9 11 13 15
let residual = 0
let change = 0
while change lt 7
  let first = 50n + changes[change]*100n
  let settled = 199n + changes[change]*100n
  let band_first = -1
  let band_settled = -1
  let ref_first = -1
  meas tran band_first find v(vband) at=$&first
  meas tran band_settled find v(vband) at=$&settled
  meas tran ref_first find v(vref) at=$&first
  if band_first lt -0.5 or band_settled lt -0.5 or ref_first lt -0.5
    let missing = missing + 1
  else
    let distance = abs(band_first - band_settled)/(ref_first/90)
    if distance gt residual
      let residual = distance
    end
  end
  let change = change + 1
end

* Print the figures only when every sample was read
if missing eq 0
  echo "errors = $&errors"
  echo "band_residual_edges = $&residual"
else
  echo "switching: $&missing samples could not be read"
end

.endc
.end
