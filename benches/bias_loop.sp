* Bias loop gain, opened at the MN2 gate
.include build/netlist/bias.spice
.include build/netlist/detector.spice
.include build/netlist/preamp.spice

* Copy of the bias cell with MN2's gate on its own pin and a terminating copy of MN2 and R1
* on NGATE. Keep it in step with xschem/bias.sch and layout/bias.tcl, since the loop cannot be
* broken inside the extracted cell. The check below refuses a copy whose operating current has
* drifted from the cell's.
.subckt bias_open VDD VSS IB_DET IB_UPPER IB_LOWER READY NGATE NGATE_CUT
XMP1 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 PGATE NGATE_CUT RTOP VSS sky130_fd_pr__nfet_01v8 L=2 W=160 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 VSS RTOP VSS sky130_fd_pr__res_high_po_1p41 L=98 mult=1 m=1
XMS2[0] PULL_A NGATE VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2[1] PULL_B NGATE PULL_A VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2[2] KICK NGATE PULL_B VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1 KICK NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS3 PGATE KICK NGATE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMO1 IB_DET PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMO2 IB_UPPER PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMO3 IB_LOWER PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD1 SENSE PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD2 SENSE NGATE SENSE_RTOP VSS sky130_fd_pr__nfet_01v8 L=2 W=160 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR2 VSS SENSE_RTOP VSS sky130_fd_pr__res_high_po_1p41 L=171.5 mult=1 m=1
XMI1 NOT_GOOD SENSE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI2 NOT_GOOD SENSE VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMH1 LOW_HEADROOM PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMH2 LOW_HEADROOM PGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC1 DELAY PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 DELAY VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMC2 DELAY NOT_GOOD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC3 DELAY LOW_HEADROOM VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC2 VDD RAMP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMR1 RAMP RAMP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR2 DELAY RAMP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI3 DELAY_B DELAY VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI4 DELAY_B DELAY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI5 READY DELAY_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI6 READY DELAY_B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Wire loads: the extracted capacitance of each net in the drawn cell, summed to ground
C2 NGATE VSS 134f m=1
C3 PGATE VSS 217f m=1
C4 RTOP VSS 42f m=1
C5 KICK VSS 2f m=1
C6 SENSE VSS 71f m=1
C7 SENSE_RTOP VSS 43f m=1
C8 LOW_HEADROOM VSS 7f m=1
C9 DELAY VSS 57f m=1
C10 NOT_GOOD VSS 5f m=1
C11 RAMP VSS 64f m=1
XMN2_LOAD VDD NGATE RTOP_LOAD VSS sky130_fd_pr__nfet_01v8 L=2 W=160 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1_LOAD VSS RTOP_LOAD VSS sky130_fd_pr__res_high_po_1p41 L=98 mult=1 m=1
.ends

* Supply, and the corner temperature as a voltage
Vdd vdd 0 {vdd}
Bcorner temperature 0 v=temper

* Loads: the detector with its IF input idle, and two preamps on a 0.9 V reference
.subckt bias_loads VDD VSS IB_DET IB_UPPER IB_LOWER
Rif if_in VSS 50
xdetector VDD VSS if_in IB_DET vdet detector
Vref reference VSS 0.9
xupper VDD VSS reference reference reference reference IB_UPPER upper_p upper_n preamp
xlower VDD VSS reference reference reference reference IB_LOWER lower_p lower_n preamp
.ends

* Cell as built
xbias vdd 0 ib_det ib_upper ib_lower ready bias
Vsense ib_upper ib_upper_load 0
xloads vdd 0 ib_det ib_upper_load ib_lower bias_loads

* Open copy, DC closed through Lcut and the test signal on MN2's gate through Ccut
xopen vdd 0 open_det open_upper open_lower open_ready ngate ngate_cut bias_open
Vsense_open open_upper open_upper_load 0
xopen_loads vdd 0 open_det open_upper_load open_lower bias_loads
Lcut ngate ngate_cut 1T
Ccut inject ngate_cut 1T
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save v(ngate) v(ngate_cut) i(Vsense) i(Vsense_open) v(temperature)

* Check the operating current first, since a dead bias would read as a low loop gain
let cell_ratio = 0
let open_ratio = 0
op
let design = 4e-6*(273.15 + v(temperature))/300.15
let cell_ratio = i(Vsense)/design
let open_ratio = i(Vsense_open)/design
let cell_ua = 1e6*i(Vsense)
let open_ua = 1e6*i(Vsense_open)
echo "bias_loop: IB_UPPER $&cell_ua uA in the cell, $&open_ua uA in the open copy"
let valid = 1
if cell_ratio < 0.6 or cell_ratio > 1.5
  echo "bias_loop: cell current outside 0.6 to 1.5 times its design value, no figure"
  let valid = 0
end
if open_ratio < 0.98*cell_ratio or open_ratio > 1.02*cell_ratio
  echo "bias_loop: open copy differs from the cell by over 2 %, no figure"
  let valid = 0
end

* Sweep the open loop
if valid
  ac dec 20 1 10G
  let loop_db = db(v(ngate)/v(ngate_cut))
  let peak = vecmax(loop_db)
  let low_db = loop_db[0]
  echo "bias_loop: $&low_db dB at 1 Hz"
  echo "gain_db = $&peak"
end

.endc
.end
