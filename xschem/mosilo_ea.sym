v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in sim_pinnumber=3}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in sim_pinnumber=4}
B 5 117.5 -22.5 122.5 -17.5 {name=G dir=out sim_pinnumber=5}
B 5 117.5 17.5 122.5 22.5 {name=VOUT dir=inout sim_pinnumber=7}
B 5 -122.5 37.5 -117.5 42.5 {name=VBP dir=in sim_pinnumber=8}
B 5 -122.5 57.5 -117.5 62.5 {name=PASS_GATE dir=in sim_pinnumber=6}
T {VIN} 5 -96 0 0 0.2 0.2 {}
T {VSS} 5 76 0 0 0.2 0.2 {}
T {INP} -95 -66 0 0 0.2 0.2 {}
T {INN} -95 -46 0 0 0.2 0.2 {}
T {G} 95 -26 0 1 0.2 0.2 {}
T {VOUT} 95 14 0 1 0.2 0.2 {}
T {VBP} -95 34 0 0 0.2 0.2 {}
T {PASS_GATE} -95 54 0 0 0.2 0.2 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.25 0.25 {}
