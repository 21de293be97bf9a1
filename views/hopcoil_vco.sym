v {xschem version=3.4.7 file_version=1.2
* hopcoil LC VCO
}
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
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {bus=true}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout pinnumber=1}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd_buf dir=inout pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=vss dir=inout pinnumber=3}
B 5 -122.5 37.5 -117.5 42.5 {name=vtune dir=in pinnumber=4}
B 5 -122.5 77.5 -117.5 82.5 {name=band[3:0] dir=in pinnumber=5}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=inout pinnumber=6}
B 5 117.5 -2.5 122.5 2.5 {name=outn dir=inout pinnumber=7}
B 5 117.5 37.5 122.5 42.5 {name=clk dir=out pinnumber=8}
T {vdd} -95 -86.5 0 0 0.2 0.2 {}
T {vdd_buf} -95 -46.5 0 0 0.2 0.2 {}
T {vss} -95 -6.5 0 0 0.2 0.2 {}
T {vtune} -95 33.5 0 0 0.2 0.2 {}
T {band[3:0]} -95 73.5 0 0 0.2 0.2 {}
T {outp} 95 -46.5 0 1 0.2 0.2 {}
T {outn} 95 -6.5 0 1 0.2 0.2 {}
T {clk} 95 33.5 0 1 0.2 0.2 {}
T {@name} -100 -125 0 0 0.25 0.25 {}
T {@symname} -100 105 0 0 0.25 0.25 {}
