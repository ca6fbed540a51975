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
L 4 -120 -80 -100 -80 {}
L 4 100 -80 120 -80 {}
L 4 -120 80 -100 80 {}
L 4 -120 60 -100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VOUT dir=inout sim_pinnumber=1}
B 5 117.5 -82.5 122.5 -77.5 {name=FB dir=out sim_pinnumber=2}
B 5 -122.5 77.5 -117.5 82.5 {name=VSS dir=inout sim_pinnumber=3}
B 5 -122.5 57.5 -117.5 62.5 {name=VIN dir=inout sim_pinnumber=4}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM0 dir=in sim_pinnumber=5}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM1 dir=in sim_pinnumber=6}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM2 dir=in sim_pinnumber=7}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM3 dir=in sim_pinnumber=8}
T {VOUT} -95 -86 0 0 0.2 0.2 {}
T {FB} 95 -86 0 1 0.2 0.2 {}
T {VSS} -95 74 0 0 0.2 0.2 {}
T {VIN} -95 54 0 0 0.2 0.2 {}
T {TRIM0} -95 -26 0 0 0.2 0.2 {}
T {TRIM1} -95 -6 0 0 0.2 0.2 {}
T {TRIM2} -95 14 0 0 0.2 0.2 {}
T {TRIM3} -95 34 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.25 0.25 {}
