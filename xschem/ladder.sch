v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 40 -700 0 0 0.5 0.5 {}
T {90 equal res_high_po units from VREF to VSS, so the band is VREF/90 or 4*VREF/90} 40 -650 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -530 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 60 -500 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 60 -470 0 0 {name=p4 lab=WIDE}
C {devices/opin.sym} 60 -440 0 0 {name=p5 lab=VBAND}
T {units: w 1.41 um for head matching, 22 um long for 5.4 kohm, 485 kohm in all to keep the reference current near 2 uA} 200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -500 0 0 {name=R[0:89]
L=22
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l1 sig_type=std_logic lab=VREF,TAP1,t[2:3],TAP4,t[5:89]}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l2 sig_type=std_logic lab=TAP1,t[2:3],TAP4,t[5:89],VSS}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {select inverter: minimum size, it only switches the range} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l4 sig_type=std_logic lab=WIDE}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l7 sig_type=std_logic lab=WIDE_B}
C {sky130_fd_pr/nfet_01v8.sym} 600 -470 0 0 {name=MN1
L=0.15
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
C {devices/lab_pin.sym} 580 -470 0 0 {name=l8 sig_type=std_logic lab=WIDE}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l9 sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {narrow range gate, on while WIDE is low: lvt and 4/8 um wide, because standard-Vt 1 um gates barely conduct at 0.9 V at ss, 1.62 V, -40 C and the band took four cycles to settle} 800 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -560 0 0 {name=MN2
L=0.15
W=4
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
C {devices/lab_pin.sym} 820 -560 0 0 {name=l12 sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l13 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 860 -560 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -530 0 1 {name=l15 sig_type=std_logic lab=VBAND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -460 0 0 {name=MP2
L=0.35
W=8
nf=2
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
C {devices/lab_pin.sym} 820 -460 0 0 {name=l16 sig_type=std_logic lab=WIDE}
C {devices/lab_pin.sym} 860 -490 0 1 {name=l17 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 860 -460 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l19 sig_type=std_logic lab=VBAND}
T {wide range gate, on while WIDE is high} 1040 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -560 0 0 {name=MN3
L=0.15
W=4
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
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l20 sig_type=std_logic lab=WIDE}
C {devices/lab_pin.sym} 1100 -590 0 1 {name=l21 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 1100 -560 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l23 sig_type=std_logic lab=VBAND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -460 0 0 {name=MP3
L=0.35
W=8
nf=2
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
C {devices/lab_pin.sym} 1060 -460 0 0 {name=l24 sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 1100 -490 0 1 {name=l25 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 1100 -460 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l27 sig_type=std_logic lab=VBAND}
T {decoupling: 10 x 10 um MIM, about 200 fF, so VBAND follows a reference step at once. A larger cap holds it better against the latch kick, but slows the band after a range change past half a cycle at slow} 1240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l28 sig_type=std_logic lab=VBAND}
C {devices/lab_pin.sym} 1300 -470 0 0 {name=l29 sig_type=std_logic lab=VREF}
