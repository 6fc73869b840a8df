v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_DET dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_UPPER dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IB_LOWER dir=out}
B 5 97.5 37.5 102.5 42.5 {name=READY dir=out}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {VDD} -75 -24 0 0 0.2 0.2 {}
T {VSS} -75 16 0 0 0.2 0.2 {}
T {IB_DET} 75 -44 0 1 0.2 0.2 {}
T {IB_UPPER} 75 -24 0 1 0.2 0.2 {}
T {IB_LOWER} 75 -4 0 1 0.2 0.2 {}
T {READY} 75 36 0 1 0.2 0.2 {}
