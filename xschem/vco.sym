v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 260 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vctrl dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=band[3] dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=band[2] dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=band[1] dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=band[0] dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=tail[4] dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=tail[3] dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=tail[2] dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=tail[1] dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=tail[0] dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=en dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=settle dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=ibias dir=in}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 120 0 100 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {vctrl} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {band[3]} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {band[2]} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {band[1]} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {band[0]} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {tail[4]} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {tail[3]} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {tail[2]} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
T {tail[1]} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
T {tail[0]} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
T {en} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
T {settle} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
T {ibias} -95 234 0 0 0.2 0.2 {}
L 4 120 40 100 40 {}
T {vdd} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
T {@symname} 0 265 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
