v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 40 -1500 0 0 0.5 0.5 {}
T {fires on the rising edge of CLK, Q high when INP was above INN, held by the SR latch through precharge} 40 -1450 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -1380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -1350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -1320 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 60 -1290 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 60 -1260 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 60 -1230 0 0 {name=p6 lab=Q}
T {clock buffer} 340 -1400 0 0 0.3 0.3 {}
T {0.84/0.15, small first
stage, light load on the
clock line} 360 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1260 0 0 {name=MCP1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 380 -1260 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 -1290 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -1260 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l4 sig_type=std_logic lab=CLKB}
T {0.42/0.15, half the PMOS
width for a mid-rail
threshold} 360 -1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1100 0 0 {name=MCN1
L=0.15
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
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 -1130 0 1 {name=l6 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1.68/0.15, drives the tail
and four precharge gates,
about 9 fF, with edges
well under 1 ns} 660 -1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1260 0 0 {name=MCP2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 680 -1260 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 720 -1290 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1260 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1230 0 1 {name=l12 sig_type=std_logic lab=EVAL}
T {0.84/0.15, twice the first
stage NMOS} 660 -1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1100 0 0 {name=MCN2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 680 -1100 0 0 {name=l13 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 720 -1130 0 1 {name=l14 sig_type=std_logic lab=EVAL}
C {devices/lab_pin.sym} 720 -1100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -1070 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {comparator core} 340 -960 0 0 0.3 0.3 {}
T {0.42/0.15, precharge,
minimum, 50 ns is ample} 360 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -820 0 0 {name=MRP1
L=0.15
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
C {devices/lab_pin.sym} 380 -820 0 0 {name=l17 sig_type=std_logic lab=EVAL}
C {devices/lab_pin.sym} 420 -850 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -820 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l20 sig_type=std_logic lab=LATCH_P}
T {0.42/0.15, as MRP1} 1260 -885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -820 0 0 {name=MRP2
L=0.15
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
C {devices/lab_pin.sym} 1280 -820 0 0 {name=l21 sig_type=std_logic lab=EVAL}
C {devices/lab_pin.sym} 1320 -850 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -820 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -790 0 1 {name=l24 sig_type=std_logic lab=LATCH_N}
T {1/0.5, cross-coupled PMOS,
L 0.5 for matching, its
offset share stays below
0.3 mV} 660 -945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -820 0 0 {name=MLP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l25 sig_type=std_logic lab=LATCH_N}
C {devices/lab_pin.sym} 720 -850 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -820 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l28 sig_type=std_logic lab=LATCH_P}
T {1/0.5, as MLP1} 960 -885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -820 0 0 {name=MLP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -820 0 0 {name=l29 sig_type=std_logic lab=LATCH_P}
C {devices/lab_pin.sym} 1020 -850 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -820 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l32 sig_type=std_logic lab=LATCH_N}
T {2/0.5, cross-coupled NMOS,
this size keeps its offset
share near 1 mV} 660 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -660 0 0 {name=MLN1
L=0.5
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
C {devices/lab_pin.sym} 680 -660 0 0 {name=l33 sig_type=std_logic lab=LATCH_N}
C {devices/lab_pin.sym} 720 -690 0 1 {name=l34 sig_type=std_logic lab=LATCH_P}
C {devices/lab_pin.sym} 720 -660 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l36 sig_type=std_logic lab=DRAIN_P}
T {2/0.5, as MLN1} 960 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=MLN2
L=0.5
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
C {devices/lab_pin.sym} 980 -660 0 0 {name=l37 sig_type=std_logic lab=LATCH_P}
C {devices/lab_pin.sym} 1020 -690 0 1 {name=l38 sig_type=std_logic lab=LATCH_N}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l40 sig_type=std_logic lab=DRAIN_N}
T {0.42/0.15, drain
precharge, clears the last
decision} 360 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MRP3
L=0.15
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
C {devices/lab_pin.sym} 380 -560 0 0 {name=l41 sig_type=std_logic lab=EVAL}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l44 sig_type=std_logic lab=DRAIN_P}
T {0.42/0.15, as MRP3} 1260 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=MRP4
L=0.15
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
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l45 sig_type=std_logic lab=EVAL}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l48 sig_type=std_logic lab=DRAIN_N}
T {20/0.75 in 4 fingers,
input pair, 15 um2 for 2
mV offset sigma, W/L 27
for speed at 0.65 V common
mode, fingers halve the
drain area} 660 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -460 0 0 {name=MINP
L=0.75
W=20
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
C {devices/lab_pin.sym} 680 -460 0 0 {name=l49 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l50 sig_type=std_logic lab=DRAIN_P}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l52 sig_type=std_logic lab=TAIL}
T {20/0.75 in 4 fingers, as
MINP} 960 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -460 0 0 {name=MINN
L=0.75
W=20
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
C {devices/lab_pin.sym} 980 -460 0 0 {name=l53 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l54 sig_type=std_logic lab=DRAIN_N}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l56 sig_type=std_logic lab=TAIL}
T {2/0.15, tail switch, keeps
its drop small at 0.65 V
common mode} 810 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=MTAIL
L=0.15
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
C {devices/lab_pin.sym} 830 -300 0 0 {name=l57 sig_type=std_logic lab=EVAL}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l58 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 870 -300 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {output buffers} 1540 -1440 0 0 0.3 0.3 {}
T {The latch nodes drive inverters rather than the SR latch, because the
NAND input load depends on the held state and would add 2 to 5 mV of
hysteresis} 1540 -1400 0 0 0.2 0.2 {}
T {0.42/0.15, minimum, light
load on the latch node} 1560 -1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1260 0 0 {name=MBP1
L=0.15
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
C {devices/lab_pin.sym} 1580 -1260 0 0 {name=l61 sig_type=std_logic lab=LATCH_P}
C {devices/lab_pin.sym} 1620 -1290 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -1260 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -1230 0 1 {name=l64 sig_type=std_logic lab=BUF_P}
T {0.42/0.15, minimum, light
load on the latch node} 1560 -1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1100 0 0 {name=MBN1
L=0.15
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
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l65 sig_type=std_logic lab=LATCH_P}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l66 sig_type=std_logic lab=BUF_P}
C {devices/lab_pin.sym} 1620 -1100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -1070 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {0.42/0.15, minimum, drives
one NAND input} 1860 -1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1260 0 0 {name=MBP2
L=0.15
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
C {devices/lab_pin.sym} 1880 -1260 0 0 {name=l69 sig_type=std_logic lab=BUF_P}
C {devices/lab_pin.sym} 1920 -1290 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -1260 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -1230 0 1 {name=l72 sig_type=std_logic lab=SET_B}
T {0.42/0.15, minimum, drives
one NAND input} 1860 -1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1100 0 0 {name=MBN2
L=0.15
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
C {devices/lab_pin.sym} 1880 -1100 0 0 {name=l73 sig_type=std_logic lab=BUF_P}
C {devices/lab_pin.sym} 1920 -1130 0 1 {name=l74 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 1920 -1100 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -1070 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {0.42/0.15, as MBP1} 1560 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -920 0 0 {name=MBP3
L=0.15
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
C {devices/lab_pin.sym} 1580 -920 0 0 {name=l77 sig_type=std_logic lab=LATCH_N}
C {devices/lab_pin.sym} 1620 -950 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -920 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -890 0 1 {name=l80 sig_type=std_logic lab=BUF_N}
T {0.42/0.15, as MBN1} 1560 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -760 0 0 {name=MBN3
L=0.15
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
C {devices/lab_pin.sym} 1580 -760 0 0 {name=l81 sig_type=std_logic lab=LATCH_N}
C {devices/lab_pin.sym} 1620 -790 0 1 {name=l82 sig_type=std_logic lab=BUF_N}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {0.42/0.15, as MBP2} 1860 -985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -920 0 0 {name=MBP4
L=0.15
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
C {devices/lab_pin.sym} 1880 -920 0 0 {name=l85 sig_type=std_logic lab=BUF_N}
C {devices/lab_pin.sym} 1920 -950 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -920 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -890 0 1 {name=l88 sig_type=std_logic lab=RESET_B}
T {0.42/0.15, as MBN2} 1860 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -760 0 0 {name=MBN4
L=0.15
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
C {devices/lab_pin.sym} 1880 -760 0 0 {name=l89 sig_type=std_logic lab=BUF_N}
C {devices/lab_pin.sym} 1920 -790 0 1 {name=l90 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1920 -760 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {NAND SR latch} 2140 -1440 0 0 0.3 0.3 {}
T {0.42/0.15, minimum, Q
drives one kit inverter} 2160 -1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1260 0 0 {name=MSP1
L=0.15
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
C {devices/lab_pin.sym} 2180 -1260 0 0 {name=l93 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 2220 -1290 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1260 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1230 0 1 {name=l96 sig_type=std_logic lab=Q}
T {0.42/0.15, minimum, light
output load} 2460 -1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1260 0 0 {name=MSP2
L=0.15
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
C {devices/lab_pin.sym} 2480 -1260 0 0 {name=l97 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2520 -1290 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -1260 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -1230 0 1 {name=l100 sig_type=std_logic lab=Q}
T {0.42/0.15, minimum, light
output load} 2160 -1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1100 0 0 {name=MSN1
L=0.15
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
C {devices/lab_pin.sym} 2180 -1100 0 0 {name=l101 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 2220 -1130 0 1 {name=l102 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2220 -1100 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -1070 0 1 {name=l104 sig_type=std_logic lab=STACK_Q}
T {0.42/0.15, minimum, light
output load} 2160 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -940 0 0 {name=MSN2
L=0.15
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
C {devices/lab_pin.sym} 2180 -940 0 0 {name=l105 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2220 -970 0 1 {name=l106 sig_type=std_logic lab=STACK_Q}
C {devices/lab_pin.sym} 2220 -940 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -910 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {0.42/0.15, as MSP1} 2160 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -760 0 0 {name=MSP3
L=0.15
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
C {devices/lab_pin.sym} 2180 -760 0 0 {name=l109 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 2220 -790 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -760 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l112 sig_type=std_logic lab=QB}
T {0.42/0.15, as MSP2} 2460 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -760 0 0 {name=MSP4
L=0.15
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
C {devices/lab_pin.sym} 2480 -760 0 0 {name=l113 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2520 -790 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -760 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l116 sig_type=std_logic lab=QB}
T {0.42/0.15, as MSN1} 2160 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -600 0 0 {name=MSN3
L=0.15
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
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l117 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l118 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l120 sig_type=std_logic lab=STACK_QB}
T {0.42/0.15, as MSN2} 2160 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -440 0 0 {name=MSN4
L=0.15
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
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l121 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l122 sig_type=std_logic lab=STACK_QB}
C {devices/lab_pin.sym} 2220 -440 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -410 0 1 {name=l124 sig_type=std_logic lab=VSS}
