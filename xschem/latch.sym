v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLK dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=INP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
T {VDD} -75 -54 0 0 0.2 0.2 {}
T {VSS} -75 -34 0 0 0.2 0.2 {}
T {CLK} -75 -14 0 0 0.2 0.2 {}
T {INP} -75 6 0 0 0.2 0.2 {}
T {INN} -75 26 0 0 0.2 0.2 {}
T {Q} 75 -4 0 1 0.2 0.2 {}
