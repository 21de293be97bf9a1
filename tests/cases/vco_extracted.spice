* Stand-in of the extracted VCO netlist, in the form of signoff's flat RC extraction
* It holds the two spirals of vco_sizes_standin.tcl with their body nets, a pair of two
* fingers a side with drain and source swapped on X3 and X5, the tail with its mirror
* and a kit poly resistor, the varactors, one bank bit and a clk inverter. The
* substrate is tied to vss.
.subckt hopcoil_vco vdd vdd_buf vss vtune band[3] band[2] band[1] band[0] outp outn clk
R0 vdd__m5_10_20n0 outp__m4_150_40n0 sky130_fd_pr__res_generic_m5 w=14.31 l=2.70603k
R1 outn__m4_300_40n0 vdd__m5_290_20n0 sky130_fd_pr__res_generic_m5 w=14.31 l=2.70603k
X2 outp__a_250_5n0 outn__a_260_5n0 tail vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X3 tail__a_254_5n0 outn__a_260_5n0 outp__a_250_5n0 vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X4 outn__a_270_5n0 outp__a_280_5n0 tail vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X5 tail__a_274_5n0 outp__a_280_5n0 outn__a_270_5n0 vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X6 tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X8 nbias vdd vss sky130_fd_pr__res_xhigh_po_1p41 l=37.64
X9 vtune outp vtune vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X10 vtune outn vtune vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X11 outp bp0 sky130_fd_pr__cap_mim_m3_1 l=3.03 w=3.03
X12 outn bn0 sky130_fd_pr__cap_mim_m3_1 l=3.03 w=3.03
X13 bp0 band[0] bn0 vss sky130_fd_pr__nfet_01v8 ad=2.63 pd=18.72 as=2.63 ps=18.72 w=9.07 l=0.15
X14 clk outp vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X15 clk outp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X16 bp0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.36
X17 bn0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.36
Rw0 vdd vdd__m5_10_20n0 0.0121
Rw1 vdd vdd__m5_290_20n0 0.0121
Rw2 outp outp__m4_150_40n0 0.812
Rw3 outp outp__a_250_5n0 0.357
Rw4 outp outp__a_280_5n0 0.409
Rw5 outn outn__m4_300_40n0 0.812
Rw6 outn outn__a_260_5n0 0.409
Rw7 outn outn__a_270_5n0 0.357
Rw8 tail tail__a_254_5n0 0.214
Rw9 tail tail__a_274_5n0 0.214
Cw0 net_0_0_m5 outp__m4_150_40n0 3.03791e-14
Cw1 net_0_0_m5 vss 2.1656e-13
Cw2 net_0_0_m5 vdd 4.9379e-16
Cw3 net_227_84_0_m5 outn__m4_300_40n0 3.03791e-14
Cw4 net_227_84_0_m5 vss 2.1656e-13
Cw5 net_227_84_0_m5 vdd 4.9379e-16
Cw6 outp vss 1.81861e-14
Cw7 outn vss 1.81861e-14
Cw8 outn outp 2.2e-15
Cw9 tail vss 6.1e-15
Cw10 clk vss 1.3e-15
Rfloat0 net_0_0_m5 0 1e15
Rfloat1 net_227_84_0_m5 0 1e15
.ends hopcoil_vco
