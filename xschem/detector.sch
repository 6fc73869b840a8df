v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector} 40 -1100 0 0 0.5 0.5 {}
T {AC-coupled lvt source follower on a hold capacitor with a mirrored sink, then a two-section RC into the preamp gates. The follower gate rests at BIAS, one replica Vgs above a PTAT plus CTAT stack, so VDET stays near 0.9 V at 200 mV peak over supply, process and temperature} 40 -1050 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -960 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -930 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -900 0 0 {name=p3 lab=IF_IN}
C {devices/iopin.sym} 60 -870 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} 60 -840 0 0 {name=p5 lab=VDET}
T {IBIAS diode: 4 fingers of 2 um by 16 um, long for low 1/f noise and about 0.4 V overdrive} 260 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -860 0 0 {name=MN1
L=16
W=8
nf=4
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
C {devices/lab_pin.sym} 320 -890 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 -860 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 -860 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one 2 um finger of the diode: 2.5 uA into the PMOS diode} 260 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -660 0 0 {name=MN2
L=16
W=2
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
C {devices/lab_pin.sym} 320 -690 0 1 {name=l5 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {hold sink: 16 fingers, 40 uA, at least 27 uA at slow, so 12 mV/ns on the hold} 260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MN3
L=16
W=32
nf=16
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
C {devices/lab_pin.sym} 320 -490 0 1 {name=l9 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {PMOS diode: lvt, W/L = 20 for weak inversion at 2.5 uA} 760 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -860 0 0 {name=MP1
L=4
W=80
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
C {devices/lab_pin.sym} 820 -890 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -860 0 0 {name=l14 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 820 -860 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l16 sig_type=std_logic lab=PGATE}
T {stack source: twice MP1, 5 uA, still saturated with 0.15 V across it at slow} 760 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -660 0 0 {name=MP2
L=4
W=160
nf=40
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
C {devices/lab_pin.sym} 820 -690 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -660 0 0 {name=l18 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l20 sig_type=std_logic lab=BIAS}
T {follower replica: one 12 um finger of MN6, 5 uA against 40 uA, same current density} 760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -460 0 0 {name=MN4
L=0.35
W=12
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
C {devices/lab_pin.sym} 820 -490 0 1 {name=l21 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 780 -460 0 0 {name=l22 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l24 sig_type=std_logic lab=REPLICA}
T {PTAT term: 2 x 59 um, 27 kohm, 0.14 V at 5 uA, sets VDET to 0.9 V at 200 mV peak} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -260 0 0 {name=R1[0:1]
L=59
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l25 sig_type=std_logic lab=REPLICA,rb}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l26 sig_type=std_logic lab=rb,DIODE}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {CTAT term: standard-Vt diode at 5 uA, 20 um2 for low 1/f noise, its Vgs falls with temperature and process as the PTAT term rises} 760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MN5
L=2
W=10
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
C {devices/lab_pin.sym} 820 -90 0 1 {name=l28 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l29 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {gate bias: 6 x 100 um of 0.35 um poly, 0.6 Mohm, with C1 a 3 us corner that filters the stack noise} 1260 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -860 0 0 {name=R2[0:5]
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -890 0 0 {name=l32 sig_type=std_logic lab=BIAS,rg[1:5]}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l33 sig_type=std_logic lab=rg[1:5],GATE}
C {devices/lab_pin.sym} 1280 -860 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {coupling: 50 x 50 um, 5 pF, twenty times the follower gate} 1260 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -660 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -690 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l36 sig_type=std_logic lab=IF_IN}
T {follower: lvt, 8 fingers of 12 um, short for little gate charge, body on VSS for a faster release} 1260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -460 0 0 {name=MN6
L=0.35
W=96
nf=8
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
C {devices/lab_pin.sym} 1320 -490 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l38 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l40 sig_type=std_logic lab=HOLD}
T {hold: 32 x 32 um, 2 pF, small for a fast release, the filter takes out its 40 mV droop per cycle} 1760 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -860 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -890 0 0 {name=l41 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1800 -830 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {filter, first section: 5.5 um, about 1.5 kohm} 1760 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -660 0 0 {name=R3
L=5.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -690 0 0 {name=l43 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l44 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 -660 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {filter node: 25 x 25 um, 1.25 pF} 1760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -460 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -490 0 0 {name=l46 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {filter, second section: 11 um, about 2.8 kohm into the preamp gates, which are the last capacitor} 1760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -260 0 0 {name=R4
L=11
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -290 0 0 {name=l48 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l49 sig_type=std_logic lab=VDET}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l50 sig_type=std_logic lab=VSS}
