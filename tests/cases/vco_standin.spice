* Stand-in of the VCO netlist, in the form that xschem writes it
.subckt hopcoil_vco vdd vdd_buf vss vtune band[3] band[2] band[1] band[0] outp outn clk
*.PININFO vdd:B vdd_buf:B vss:B vtune:I band[3]:I band[2]:I band[1]:I band[0]:I outp:O outn:O clk:O
XL1 vdd outp hopcoil_spiral
XL2 vdd outn hopcoil_spiral
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=24
+ nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=24
+ nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40
+ nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XM4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XR1 vdd nbias vss sky130_fd_pr__res_high_po W=1 L=6 mult=1 m=1
XC1 outp bp0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XM11 bp0 band[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XR2 bp0 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC2 outn bn0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XM12 bn0 band[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XR3 bn0 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC3 outp bp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
XM13 bp1 band[1] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=2 m=2
XR4 bp1 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC4 outn bn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
XM14 bn1 band[1] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=2 m=2
XR5 bn1 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC5 outp bp2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
XM15 bp2 band[2] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=4 m=4
XR6 bp2 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC6 outn bn2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
XM16 bn2 band[2] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=4 m=4
XR7 bn2 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC7 outp bp3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=8 m=8
XM17 bp3 band[3] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=8 m=8
XR8 bp3 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XC8 outn bn3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=8 m=8
XM18 bn3 band[3] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=8 m=8
XR9 bn3 vb vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XR10 vdd vb vss sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XR11 vb vss vss sky130_fd_pr__res_high_po W=0.35 L=15 mult=1 m=1
XM5 vtune outp vtune vss sky130_fd_pr__nfet_01v8 L=0.5 W=20
+ nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XM6 vtune outn vtune vss sky130_fd_pr__nfet_01v8 L=0.5 W=20
+ nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XC9 outp bin sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XR12 bmid bin vss sky130_fd_pr__res_high_po W=0.35 L=60 mult=1 m=1
XM7 bmid bin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XM8 bmid bin vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 L=0.15 W=4
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XM9 clk bmid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
XM10 clk bmid vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 L=0.15 W=8
+ nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
+ mult=1 m=1
.ends

* expanding   symbol:  hopcoil_spiral.sym # of pins=2
** sym_path: design/hopcoil_spiral.sym
** sch_path: design/hopcoil_spiral.sch
.subckt hopcoil_spiral a b
*.PININFO a:B b:B
R1 a b sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1
.ends
