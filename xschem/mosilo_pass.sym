v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 0 -60 0 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in sim_pinnumber=2}
B 5 -2.5 77.5 2.5 82.5 {name=VOUT dir=inout sim_pinnumber=3}
T {VIN} 5 -56 0 0 0.2 0.2 {}
T {G} -55 -6 0 0 0.2 0.2 {}
T {VOUT} 5 36 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.25 0.25 {}
