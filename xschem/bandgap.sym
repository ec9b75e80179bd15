v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
B 5 117.5 -2.5 122.5 2.5 {name=vbg dir=out}
L 4 100 0 120 0 {}
T {vbg} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
L 4 -120 0 -100 0 {}
T {en} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
L 4 100 20 120 20 {}
T {vdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
