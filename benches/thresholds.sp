* Threshold search, narrow range
.include build/netlist/bias.spice
.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Reference and staircase settings
.param vref_set=0.9
.param cycle=100n step=0.25m steps=16
.param upper_start={vref_set} lower_start={vref_set} stair=0

* Supply and reference source
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref_set}
Rref vref_src vref 100

* Narrow range and clock from kit inverters
Vwide wide_in 0 {vdd}
xwide wide_in 0 0 vdd vdd wide sky130_fd_sc_hd__inv_2
Vclk clk_in 0 pulse({vdd} 0 50n 1n 1n 49n {cycle})
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* Detector output: a swept level, then an upward and a downward staircase
* Each level starts 2 ns after a falling clock edge and is judged one cycle later.
* The first cycle repeats the first level, because the first decision after the operating point is not judged.
* The staircase is off for the sweep, where a B-source's time is the swept value.
Vsweep det_level 0 {vref_set}
Bstair det_src det_level v = {stair}*({time < (steps + 1)*cycle ?
+ upper_start - vref_set + step*max(0, floor((time - 2n)/cycle) - 1) :
+ lower_start - vref_set - step*(floor((time - 2n)/cycle) - steps - 1)})
XRfilter det_src det_mid 0 sky130_fd_pr__res_high_po_1p41 L=5.5 mult=1 m=1
XCfilter det_mid 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRoutput det_mid vdet 0 sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
Cwire vdet 0 45f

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
save v(hi_p) v(hi_n) v(lo_p) v(lo_n) v(vref) v(vref_src) v(vdet) v(up) v(down) v(vdd)

* Read the reference at the source and at the pin
op
let source = v(vref_src)
let pin = v(vref)
let sweep_low = source - 0.03
let sweep_high = source + 0.03
set source = "$&source"
set pin = "$&pin"

* Find the static crossing of each preamp
dc Vsweep $&sweep_low $&sweep_high 0.2m
let upper_x = -1
let lower_x = -1
meas dc upper_x find v(vdet) when v(hi_p)=v(hi_n)
meas dc lower_x find v(vdet) when v(lo_p)=v(lo_n)
if upper_x lt -0.5 or lower_x lt -0.5
  echo "thresholds: a preamp output never crosses zero"
  quit 1
end
echo "static crossings: upper $&upper_x V, lower $&lower_x V, pin at $pin V"

* Centre a staircase on each crossing
let upper_start = upper_x - 7.5*0.25m
let lower_start = lower_x + 7.5*0.25m
set upper_start = "$&upper_start"
set lower_start = "$&lower_start"
alterparam upper_start = $upper_start
alterparam lower_start = $lower_start
alterparam stair = 1
reset
tran 0.2n 3300n 0 1n

* Read each latch one cycle after each level
let half = mean(v(vdd))/2
let upper_last_low = -1
let lower_last_low = -1
let upper_ends = 0
let lower_ends = 0
let missing = 0
let k = 0
while k lt 32
  let ts = 198n + k*100n
  let up_now = -1
  let down_now = -1
  meas tran up_now find v(up) at=$&ts
  meas tran down_now find v(down) at=$&ts
  if up_now lt -0.5 or down_now lt -0.5
    let missing = missing + 1
  end
  if k lt 16
    if up_now lt half
      let upper_last_low = k
    end
    if k eq 0 and up_now lt half
      let upper_ends = upper_ends + 1
    end
    if k eq 15 and up_now gt half
      let upper_ends = upper_ends + 1
    end
  else
    if down_now lt half
      let lower_last_low = k - 16
    end
    if k eq 16 and down_now lt half
      let lower_ends = lower_ends + 1
    end
    if k eq 31 and down_now gt half
      let lower_ends = lower_ends + 1
    end
  end
  let k = k + 1
end

* Print errors only when both ends of each staircase decided oppositely
if missing gt 0 or upper_ends lt 2 or lower_ends lt 2
  echo "thresholds: staircase did not bracket a threshold ($&missing unread, ends $&upper_ends $&lower_ends)"
  quit 1
end
let upper_trip = $upper_start + 0.25m*(upper_last_low + 0.5)
let lower_trip = $lower_start - 0.25m*(lower_last_low + 0.5)
let upper_error = 1000*(upper_trip - $source*91/90)
let lower_error = 1000*(lower_trip - $source*89/90)
let upper_pin_error = 1000*(upper_trip - $pin*91/90)
let lower_pin_error = 1000*(lower_trip - $pin*89/90)
echo "upper_error_mv = $&upper_error"
echo "lower_error_mv = $&lower_error"
echo "upper_pin_error_mv = $&upper_pin_error"
echo "lower_pin_error_mv = $&lower_pin_error"

.endc
.end
