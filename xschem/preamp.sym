v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INA_P dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INA_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INB_P dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INB_N dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=IBIAS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
T {VDD} -75 -84 0 0 0.2 0.2 {}
T {VSS} -75 -64 0 0 0.2 0.2 {}
T {INA_P} -75 -24 0 0 0.2 0.2 {}
T {INA_N} -75 -4 0 0 0.2 0.2 {}
T {INB_P} -75 16 0 0 0.2 0.2 {}
T {INB_N} -75 36 0 0 0.2 0.2 {}
T {IBIAS} -75 76 0 0 0.2 0.2 {}
T {OUTP} 75 -24 0 1 0.2 0.2 {}
T {OUTN} 75 16 0 1 0.2 0.2 {}
