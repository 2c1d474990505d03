v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 160 {}
T {@symname} -90 165 0 0 0.3 0.3 {}
T {@name} -90 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 120 0 100 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 120 20 100 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=topp dir=inout}
L 4 120 40 100 40 {}
T {topp} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=topn dir=inout}
L 4 120 60 100 60 {}
T {topn} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=botp dir=inout}
L 4 120 80 100 80 {}
T {botp} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=botn dir=inout}
L 4 120 100 100 100 {}
T {botn} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=outp dir=inout}
L 4 120 120 100 120 {}
T {outp} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=outn dir=inout}
L 4 120 140 100 140 {}
T {outn} 95 134 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcmin dir=in}
L 4 -120 0 -100 0 {}
T {vcmin} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vcm dir=in}
L 4 -120 20 -100 20 {}
T {vcm} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ph1 dir=in}
L 4 -120 40 -100 40 {}
T {ph1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ph1_b dir=in}
L 4 -120 60 -100 60 {}
T {ph1_b} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ph1e dir=in}
L 4 -120 80 -100 80 {}
T {ph1e} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=reset dir=in}
L 4 -120 100 -100 100 {}
T {reset} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=reset_b dir=in}
L 4 -120 120 -100 120 {}
T {reset_b} -95 114 0 0 0.2 0.2 {}
