v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VIN dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBN dir=out}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {VIN} 5 -35 0 0 0.2 0.2 {}
T {VSS} 5 22 0 0 0.2 0.2 {}
T {VBP} 55 -27 0 1 0.2 0.2 {}
T {VBN} 55 13 0 1 0.2 0.2 {}
