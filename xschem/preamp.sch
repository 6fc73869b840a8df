v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-pair preamp with an isolating second stage} 40 -900 0 0 0.5 0.5 {}
T {FIRST_P - FIRST_N is proportional to (INA_P - INA_N) - (INB_P - INB_N), so it crosses zero where the two pairs see equal inputs. The second stage only amplifies it, so the crossing stays where the first stage puts it} 40 -850 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -750 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -720 0 0 {name=p3 lab=INA_P}
C {devices/ipin.sym} 60 -690 0 0 {name=p4 lab=INA_N}
C {devices/ipin.sym} 60 -660 0 0 {name=p5 lab=INB_P}
C {devices/ipin.sym} 60 -630 0 0 {name=p6 lab=INB_N}
C {devices/iopin.sym} 60 -600 0 0 {name=p7 lab=IBIAS}
C {devices/opin.sym} 60 -570 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} 60 -540 0 0 {name=p9 lab=OUTN}
T {loads: 4 x 11 kohm in series, 44 kohm for a 0.8 V drop at the 18 uA tail, PTAT like the bias resistor. Body 245 um2 for matching} 300 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -720 0 0 {name=RLP[0:3]
L=43.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -750 0 0 {name=l1 sig_type=std_logic lab=VDD,rp[1:3]}
C {devices/lab_pin.sym} 400 -690 0 0 {name=l2 sig_type=std_logic lab=rp[1:3],FIRST_P}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -720 0 0 {name=RLN[0:3]
L=43.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -750 0 0 {name=l4 sig_type=std_logic lab=VDD,rn[1:3]}
C {devices/lab_pin.sym} 600 -690 0 0 {name=l5 sig_type=std_logic lab=rn[1:3],FIRST_N}
C {devices/lab_pin.sym} 580 -720 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {pair A and pair B: lvt, W*L = 160 um2 for 0.43 mV sigma each, W/L = 62 for weak inversion at 9 uA a device (gain near 8)} 300 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -540 0 0 {name=MA1
L=1.6
W=100
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -540 0 0 {name=l7 sig_type=std_logic lab=INA_P}
C {devices/lab_pin.sym} 360 -570 0 1 {name=l8 sig_type=std_logic lab=FIRST_N}
C {devices/lab_pin.sym} 360 -540 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -510 0 1 {name=l10 sig_type=std_logic lab=TAIL_A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -540 0 0 {name=MA2
L=1.6
W=100
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l11 sig_type=std_logic lab=INA_N}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l12 sig_type=std_logic lab=FIRST_P}
C {devices/lab_pin.sym} 520 -540 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l14 sig_type=std_logic lab=TAIL_A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -540 0 0 {name=MB1
L=1.6
W=100
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l15 sig_type=std_logic lab=INB_P}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l16 sig_type=std_logic lab=FIRST_P}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l18 sig_type=std_logic lab=TAIL_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -540 0 0 {name=MB2
L=1.6
W=100
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -540 0 0 {name=l19 sig_type=std_logic lab=INB_N}
C {devices/lab_pin.sym} 880 -570 0 1 {name=l20 sig_type=std_logic lab=FIRST_N}
C {devices/lab_pin.sym} 880 -540 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -510 0 1 {name=l22 sig_type=std_logic lab=TAIL_B}
T {bias diode: W=4 L=4 takes the 4.6 uA from the bias, long for matching to the tails} 300 -460 0 0 0.2 0.2 {}
T {tails: four times the diode, 18 uA each. L = 4 so the two tails match within about 2 %, which scales the band by the same share} 300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -340 0 0 {name=MBIAS
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l24 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -310 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=MTA
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l28 sig_type=std_logic lab=TAIL_A}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -340 0 0 {name=MTB
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -340 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l32 sig_type=std_logic lab=TAIL_B}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -310 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {second stage} 1100 -900 0 0 0.3 0.3 {}
T {Isolates the soft gates (VDET, VBAND) from the latch: its small devices pass little of the latch kick back to FIRST_P and FIRST_N, and the divider loads hold the latch inputs near 1.0 V with no node left floating high} 1100 -860 0 0 0.2 0.2 {}
T {pair: lvt 8/2 in 2 fingers, W*L = 16 um2 for 1.4 mV sigma each (0.25 mV at VDET behind the first stage), small for a few fF of gate-drain charge} 1100 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -540 0 0 {name=M2P
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -540 0 0 {name=l40 sig_type=std_logic lab=FIRST_P}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1160 -540 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -510 0 1 {name=l43 sig_type=std_logic lab=TAIL_2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -540 0 0 {name=M2N
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -540 0 0 {name=l44 sig_type=std_logic lab=FIRST_N}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l45 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 -540 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -510 0 1 {name=l47 sig_type=std_logic lab=TAIL_2}
T {tail: four times the diode, 18 uA, as the first-stage tails} 1100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -340 0 0 {name=MT2
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l49 sig_type=std_logic lab=TAIL_2}
C {devices/lab_pin.sym} 1160 -340 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {loads: 2 x 23 kohm to VDD over 6 x 23 kohm to VSS, a 1.35 V Thevenin source of 35 kohm. The latch inputs sit near 1.0 V at balance and within 0.35 V of it either way, the kick always has a resistor to return through, and the stage recovers from a full swing within a quarter period at slow} 1500 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 -720 0 0 {name=RTP[0:1]
L=48
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -750 0 0 {name=l52 sig_type=std_logic lab=VDD,tp[1]}
C {devices/lab_pin.sym} 1560 -690 0 0 {name=l53 sig_type=std_logic lab=tp[1],OUTP}
C {devices/lab_pin.sym} 1540 -720 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 -720 0 0 {name=RTN[0:1]
L=48
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 -750 0 0 {name=l55 sig_type=std_logic lab=VDD,tn[1]}
C {devices/lab_pin.sym} 1760 -690 0 0 {name=l56 sig_type=std_logic lab=tn[1],OUTN}
C {devices/lab_pin.sym} 1740 -720 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 -560 0 0 {name=RBP[0:5]
L=48
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -590 0 0 {name=l58 sig_type=std_logic lab=OUTP,bp[1:5]}
C {devices/lab_pin.sym} 1560 -530 0 0 {name=l59 sig_type=std_logic lab=bp[1:5],VSS}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 -560 0 0 {name=RBN[0:5]
L=48
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 -590 0 0 {name=l61 sig_type=std_logic lab=OUTN,bn[1:5]}
C {devices/lab_pin.sym} 1760 -530 0 0 {name=l62 sig_type=std_logic lab=bn[1:5],VSS}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {output caps: MIM 7 x 7 um, about 100 fF, take most of the latch kick charge} 1500 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -360 0 0 {name=COP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -390 0 0 {name=l64 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1560 -330 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -360 0 0 {name=CON model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -390 0 0 {name=l66 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1760 -330 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {tail cap: MIM 10 x 10 um, about 200 fF, holds TAIL_2 still so the kick does not reach the gates through the pair capacitance} 1100 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -180 0 0 {name=CT2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -210 0 0 {name=l68 sig_type=std_logic lab=TAIL_2}
C {devices/lab_pin.sym} 1140 -150 0 0 {name=l69 sig_type=std_logic lab=VSS}
