v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbg dir=in}
L 4 -120 0 -100 0 {}
T {vbg} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=icp[2] dir=in}
L 4 -120 20 -100 20 {}
T {icp[2]} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=icp[1] dir=in}
L 4 -120 40 -100 40 {}
T {icp[1]} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=icp[0] dir=in}
L 4 -120 60 -100 60 {}
T {icp[0]} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=amp[3] dir=in}
L 4 -120 80 -100 80 {}
T {amp[3]} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=amp[2] dir=in}
L 4 -120 100 -100 100 {}
T {amp[2]} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=amp[1] dir=in}
L 4 -120 120 -100 120 {}
T {amp[1]} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=amp[0] dir=in}
L 4 -120 140 -100 140 {}
T {amp[0]} -95 134 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ibias_cp dir=out}
L 4 100 0 120 0 {}
T {ibias_cp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ibias_vco dir=out}
L 4 100 20 120 20 {}
T {ibias_vco} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ibias_cml dir=out}
L 4 100 40 120 40 {}
T {ibias_cml} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vmid dir=out}
L 4 100 60 120 60 {}
T {vmid} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vlo dir=out}
L 4 100 80 120 80 {}
T {vlo} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vhi dir=out}
L 4 100 100 120 100 {}
T {vhi} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vamp dir=out}
L 4 100 120 120 120 {}
T {vamp} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=vdd dir=inout}
L 4 100 140 120 140 {}
T {vdd} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=vss dir=inout}
L 4 100 160 120 160 {}
T {vss} 95 154 0 1 0.2 0.2 {}
T {@symname} 0 205 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
