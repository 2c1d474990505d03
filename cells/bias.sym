v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
T {@symname} -90 125 0 0 0.3 0.3 {}
T {@name} -90 -40 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 120 0 100 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 120 20 100 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
L 4 -120 0 -100 0 {}
T {iref} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=pd dir=in}
L 4 -120 20 -100 20 {}
T {pd} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pd_b dir=in}
L 4 -120 40 -100 40 {}
T {pd_b} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=half dir=in}
L 4 -120 60 -100 60 {}
T {half} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=quarter dir=in}
L 4 -120 80 -100 80 {}
T {quarter} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=double dir=in}
L 4 -120 100 -100 100 {}
T {double} -95 94 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=bp dir=out}
L 4 120 40 100 40 {}
T {bp} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vctrl dir=out}
L 4 120 60 100 60 {}
T {vctrl} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vcmin dir=out}
L 4 120 80 100 80 {}
T {vcmin} 95 74 0 1 0.2 0.2 {}
