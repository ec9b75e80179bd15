v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 50 60 50 {}
L 4 -60 -10 -60 50 {}
L 4 60 -10 60 50 {}
B 5 77.5 7.5 82.5 12.5 {name=vctrl dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 60 10 80 10 {}
T {vctrl} 55 6 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {vss} 55 26 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
