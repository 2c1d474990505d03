v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 240 {}
T {@symname} -90 245 0 0 0.3 0.3 {}
T {@name} -90 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 120 0 100 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 120 20 100 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=outp dir=out}
L 4 120 40 100 40 {}
T {outp} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=outn dir=out}
L 4 120 60 100 60 {}
T {outn} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ctrl dir=in}
L 4 -120 40 -100 40 {}
T {ctrl} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=bp dir=in}
L 4 -120 60 -100 60 {}
T {bp} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vctrl dir=in}
L 4 -120 80 -100 80 {}
T {vctrl} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=pd dir=in}
L 4 -120 100 -100 100 {}
T {pd} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pd_b dir=in}
L 4 -120 120 -100 120 {}
T {pd_b} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ph1 dir=in}
L 4 -120 140 -100 140 {}
T {ph1} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ph1_b dir=in}
L 4 -120 160 -100 160 {}
T {ph1_b} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=reset dir=in}
L 4 -120 180 -100 180 {}
T {reset} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=reset_b dir=in}
L 4 -120 200 -100 200 {}
T {reset_b} -95 194 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=cm1 dir=out}
L 4 120 80 100 80 {}
T {cm1} 95 74 0 1 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=loadgate dir=in}
L 4 -120 220 -100 220 {}
T {loadgate} -95 214 0 0 0.2 0.2 {}
