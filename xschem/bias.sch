v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias current source} 40 -1300 0 0 0.5 0.5 {}
T {Weak-inversion beta multiplier, I = n UT ln(4) / R, PTAT and set by the same res_high_po as the preamp loads} 40 -1250 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -1160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -1130 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 60 -1100 0 0 {name=p3 lab=IB_DET}
C {devices/opin.sym} 60 -1070 0 0 {name=p4 lab=IB_UPPER}
C {devices/opin.sym} 60 -1040 0 0 {name=p5 lab=IB_LOWER}
C {devices/opin.sym} 60 -1010 0 0 {name=p6 lab=READY}
T {core} 300 -1200 0 0 0.3 0.3 {}
T {lvt W=20 L=4 nf=4, two 10 um units, long for matching, Vsg 0.75 V at ss cold} 300 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -1060 0 0 {name=MP1
L=4
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1060 0 0 {name=l1 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 360 -1090 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -1030 0 1 {name=l3 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 360 -1060 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror into MN1, the same two units as MP1} 580 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -1060 0 0 {name=MP2
L=4
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l5 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l7 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W=40 L=2 diode, in weak inversion at 2.3 uA} 580 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -880 0 0 {name=MN1
L=2
W=40
nf=2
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
C {devices/lab_pin.sym} 600 -880 0 0 {name=l9 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 640 -910 0 1 {name=l10 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 640 -850 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -880 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W=160 L=2 nf=8, four times MN1 for K = 4} 300 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -880 0 0 {name=MN2
L=2
W=160
nf=8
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
C {devices/lab_pin.sym} 320 -880 0 0 {name=l13 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 360 -910 0 1 {name=l14 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 360 -850 0 1 {name=l15 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 360 -880 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.41 x 98 um, 22.9 kohm, sets 4.6 uA out of IB_UPPER at tt so the slow corner keeps its design value} 320 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 -740 0 0 {name=R1
L=98
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -770 0 0 {name=l17 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 360 -710 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -740 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {start-up} 900 -1200 0 0 0.3 0.3 {}
T {Draws about 80 nA once the core runs, 0.25 uA at the fast corner} 900 -1170 0 0 0.2 0.2 {}
T {three 0.42/8 in series, a weak pull-up that weakens further once NGATE rises} 900 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -1060 0 0 {name=MS2[0:2]
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1060 0 0 {name=l20 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 960 -1090 0 1 {name=l21 sig_type=std_logic lab=VDD,PULL_A,PULL_B}
C {devices/lab_pin.sym} 960 -1030 0 1 {name=l22 sig_type=std_logic lab=PULL_A,PULL_B,KICK}
C {devices/lab_pin.sym} 960 -1060 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {W=4 L=1 sinks 0.45 uA, far above the pull-up, so KICK falls once the core runs} 900 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -880 0 0 {name=MS1
L=1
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
C {devices/lab_pin.sym} 920 -880 0 0 {name=l24 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 960 -910 0 1 {name=l25 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 960 -850 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -880 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {W=1 L=0.5 pulls PGATE into NGATE while KICK is high} 1180 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -880 0 0 {name=MS3
L=0.5
W=1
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
C {devices/lab_pin.sym} 1200 -880 0 0 {name=l28 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1240 -910 0 1 {name=l29 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1240 -850 0 1 {name=l30 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1240 -880 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {outputs} 1500 -1200 0 0 0.3 0.3 {}
T {W=100 nf=20, ten units for 11.5 uA into the detector diode} 1500 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -1060 0 0 {name=MO1
L=4
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1060 0 0 {name=l32 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1560 -1090 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -1030 0 1 {name=l34 sig_type=std_logic lab=IB_DET}
C {devices/lab_pin.sym} 1560 -1060 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {W=40 nf=8, four units for 4.6 uA into the upper preamp} 1780 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -1060 0 0 {name=MO2
L=4
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -1060 0 0 {name=l36 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1840 -1090 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 -1030 0 1 {name=l38 sig_type=std_logic lab=IB_UPPER}
C {devices/lab_pin.sym} 1840 -1060 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {W=40 nf=8, four units for 4.6 uA into the lower preamp} 2060 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -1060 0 0 {name=MO3
L=4
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -1060 0 0 {name=l40 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 2120 -1090 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=l42 sig_type=std_logic lab=IB_LOWER}
C {devices/lab_pin.sym} 2120 -1060 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {current-good detector} 300 -600 0 0 0.3 0.3 {}
T {SENSE is a copy of the MN2 branch with 1.75 R, so it rises once the current passes about half of its own operating value at any corner} 300 -570 0 0 0.2 0.2 {}
T {copy of MP1} 300 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -460 0 0 {name=MD1
L=4
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l44 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 360 -490 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -430 0 1 {name=l46 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 360 -460 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {copy of MN2} 300 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -280 0 0 {name=MD2
L=2
W=160
nf=8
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
C {devices/lab_pin.sym} 320 -280 0 0 {name=l48 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 360 -310 0 1 {name=l49 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 360 -250 0 1 {name=l50 sig_type=std_logic lab=SENSE_RTOP}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {1.41 x 171.5 um, 1.75 times R1, trips near half the current} 320 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 -140 0 0 {name=R2
L=171.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l52 sig_type=std_logic lab=SENSE_RTOP}
C {devices/lab_pin.sym} 360 -110 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {0.42/1, the long gate limits the through current of the slow edge} 620 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -460 0 0 {name=MI1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -460 0 0 {name=l55 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 680 -490 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l57 sig_type=std_logic lab=NOT_GOOD}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {0.42/1 pull-down} 620 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -280 0 0 {name=MI2
L=1
W=0.42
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
C {devices/lab_pin.sym} 640 -280 0 0 {name=l59 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 680 -310 0 1 {name=l60 sig_type=std_logic lab=NOT_GOOD}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {headroom check} 940 -600 0 0 0.3 0.3 {}
T {LOW_HEADROOM stays high until PGATE is above the voltage of a preamp IBIAS diode, which leaves each output PMOS at least the source-drain voltage of MP1} 940 -570 0 0 0.2 0.2 {}
T {W=5 L=4, half a unit, 0.6 uA} 940 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -460 0 0 {name=MH1
L=4
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l63 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1000 -490 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l65 sig_type=std_logic lab=LOW_HEADROOM}
C {devices/lab_pin.sym} 1000 -460 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {0.5/4, the current density of a W=4 L=4 preamp diode at 4.6 uA} 940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -280 0 0 {name=MH2
L=4
W=0.5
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
C {devices/lab_pin.sym} 960 -280 0 0 {name=l67 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l68 sig_type=std_logic lab=LOW_HEADROOM}
C {devices/lab_pin.sym} 1000 -250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -280 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {delay} 1300 -600 0 0 0.3 0.3 {}
T {MC2, MC3 and MR2 hold DELAY low until the current is good, the outputs have headroom and the supply has stopped rising} 1300 -570 0 0 0.2 0.2 {}
T {W=0.42 L=4, about a fiftieth of MP1 for a 45 nA PTAT charge current} 1300 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -460 0 0 {name=MC1
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -460 0 0 {name=l71 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1360 -490 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=l73 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 1360 -460 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {22 x 22 um MIM, about 1 pF, so the delay outlasts the detector gate settling by a third or more at every corner} 1320 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -280 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -310 0 0 {name=l75 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 1360 -250 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {0.42/0.5 reset while the current is low} 1580 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -280 0 0 {name=MC2
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1600 -280 0 0 {name=l77 sig_type=std_logic lab=NOT_GOOD}
C {devices/lab_pin.sym} 1640 -310 0 1 {name=l78 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 1640 -250 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -280 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {0.42/0.5 reset while the headroom is short} 1820 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -280 0 0 {name=MC3
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1840 -280 0 0 {name=l81 sig_type=std_logic lab=LOW_HEADROOM}
C {devices/lab_pin.sym} 1880 -310 0 1 {name=l82 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 1880 -250 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 -280 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {supply ramp detector} 300 240 0 0 0.3 0.3 {}
T {C2 carries C dV/dt of the supply into the MR1 diode and MR2 mirrors it 20 times onto DELAY, so DELAY stays low while the supply still rises} 300 270 0 0 0.2 0.2 {}
T {22 x 22 um MIM, about 1 pF, 18 nA on a 100 us ramp} 320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 420 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 390 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 450 0 0 {name=l86 sig_type=std_logic lab=RAMP}
T {0.5/2 diode for the ramp current} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MR1
L=2
W=0.5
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
C {devices/lab_pin.sym} 620 420 0 0 {name=l87 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 660 390 0 1 {name=l88 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 660 450 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 420 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {W=10 L=2 nf=2, twenty times MR1, holds DELAY on ramps faster than about 7 mV/us at tt} 880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 420 0 0 {name=MR2
L=2
W=10
nf=2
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
C {devices/lab_pin.sym} 900 420 0 0 {name=l91 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 940 390 0 1 {name=l92 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 940 450 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 420 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {ready output} 2140 -600 0 0 0.3 0.3 {}
T {lvt 0.42/1, so DELAY_B follows the supply early in a ramp} 2140 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -460 0 0 {name=MI3
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 -460 0 0 {name=l95 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 2200 -490 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 -430 0 1 {name=l97 sig_type=std_logic lab=DELAY_B}
C {devices/lab_pin.sym} 2200 -460 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {0.42/1 pull-down} 2140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -280 0 0 {name=MI4
L=1
W=0.42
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
C {devices/lab_pin.sym} 2160 -280 0 0 {name=l99 sig_type=std_logic lab=DELAY}
C {devices/lab_pin.sym} 2200 -310 0 1 {name=l100 sig_type=std_logic lab=DELAY_B}
C {devices/lab_pin.sym} 2200 -250 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {hvt 1/0.15 pull-up against an lvt pull-down keeps READY low at low supply} 2420 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2460 -460 0 0 {name=MI5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 -460 0 0 {name=l103 sig_type=std_logic lab=DELAY_B}
C {devices/lab_pin.sym} 2480 -490 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -430 0 1 {name=l105 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 2480 -460 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {lvt 1/0.15 pull-down} 2420 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -280 0 0 {name=MI6
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 2440 -280 0 0 {name=l107 sig_type=std_logic lab=DELAY_B}
C {devices/lab_pin.sym} 2480 -310 0 1 {name=l108 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 2480 -250 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -280 0 1 {name=l110 sig_type=std_logic lab=VSS}
