v {xschem version=3.4.7 file_version=1.2
* hopcoil LC VCO
}
G {}
K {}
V {}
S {}
E {}
T {Gate resistors R40 to R43 slow each
switch's edge over a few periods} 760 -210 0 0 0.3 0.3 {}
T {Clamp M7 M8: diode-connected low-threshold
nfets from each tank node to vdd} 260 -20 0 0 0.4 0.4 {}
T {Fixed MIM pair C40 C41
across the tank} 520 -20 0 0 0.4 0.4 {}
T {Tank: spirals XL1 XL2 from vdd,
cross-coupled pair M1 M2, tail M3
mirrored from M4, reference set by R1} -400 -620 0 0 0.4 0.4 {}
T {Varactor M5 M6:
fine tuning by vtune} 260 -620 0 0 0.4 0.4 {}
T {Drain bias vb of
the bank switches} 520 -620 0 0 0.4 0.4 {}
T {Band bank: bit k has 2^k MIM units per side, switched by band[k],
each switch drain held at vb through its own resistor} 800 -620 0 0 0.4 0.4 {}
T {Clock buffer on vdd_buf: C30 couples outp into inverter M30 M31,
self-biased by R30, and inverter M32 M33 drives clk} 2000 -620 0 0 0.4 0.4 {}
N -140 -450 -140 -480 {lab=vdd}
N 140 -450 140 -480 {lab=vdd}
N -140 -390 -140 -330 {lab=outp}
N -140 -330 -140 -270 {lab=outp}
N 140 -390 140 -330 {lab=outn}
N 140 -330 140 -270 {lab=outn}
N -140 -240 0 -240 {lab=vss}
N 0 -240 140 -240 {lab=vss}
N -140 -210 -140 -180 {lab=tail}
N -140 -180 0 -180 {lab=tail}
N 0 -180 140 -180 {lab=tail}
N 140 -180 140 -210 {lab=tail}
N 0 -180 0 -150 {lab=tail}
N 0 -120 0 -90 {lab=vss}
N -360 -120 -360 -90 {lab=vss}
N -320 -120 -300 -120 {lab=nbias}
N -300 -120 -40 -120 {lab=nbias}
N -360 -150 -360 -170 {lab=nbias}
N -360 -170 -300 -170 {lab=nbias}
N -300 -170 -300 -120 {lab=nbias}
N -360 -200 -360 -170 {lab=nbias}
N 360 -300 440 -300 {lab=vss}
N 360 -160 440 -160 {lab=vss}
N 600 -270 600 -240 {lab=vb}
N 600 -240 600 -210 {lab=vb}
N 800 -370 800 -340 {lab=bp0}
N 800 -340 800 -310 {lab=bp0}
N 800 -340 920 -340 {lab=bp0}
N 920 -280 920 -260 {lab=vb}
N 800 30 800 60 {lab=bn0}
N 800 60 800 90 {lab=bn0}
N 800 60 920 60 {lab=bn0}
N 920 120 920 140 {lab=vb}
N 1100 -370 1100 -340 {lab=bp1}
N 1100 -340 1100 -310 {lab=bp1}
N 1100 -340 1220 -340 {lab=bp1}
N 1220 -280 1220 -260 {lab=vb}
N 1100 30 1100 60 {lab=bn1}
N 1100 60 1100 90 {lab=bn1}
N 1100 60 1220 60 {lab=bn1}
N 1220 120 1220 140 {lab=vb}
N 1400 -370 1400 -340 {lab=bp2}
N 1400 -340 1400 -310 {lab=bp2}
N 1400 -340 1520 -340 {lab=bp2}
N 1520 -280 1520 -260 {lab=vb}
N 1400 30 1400 60 {lab=bn2}
N 1400 60 1400 90 {lab=bn2}
N 1400 60 1520 60 {lab=bn2}
N 1520 120 1520 140 {lab=vb}
N 1700 -370 1700 -340 {lab=bp3}
N 1700 -340 1700 -310 {lab=bp3}
N 1700 -340 1820 -340 {lab=bp3}
N 1820 -280 1820 -260 {lab=vb}
N 1700 30 1700 60 {lab=bn3}
N 1700 60 1700 90 {lab=bn3}
N 1700 60 1820 60 {lab=bn3}
N 1820 120 1820 140 {lab=vb}
N 2060 -350 2060 -300 {lab=bin}
N 2060 -300 2180 -300 {lab=bin}
N 2060 -300 2060 -260 {lab=bin}
N 2180 -360 2180 -300 {lab=bin}
N 2180 -300 2180 -240 {lab=bin}
N 2220 -330 2220 -300 {lab=bmid}
N 2220 -300 2220 -270 {lab=bmid}
N 2220 -360 2220 -390 {lab=vdd_buf}
N 2220 -240 2220 -210 {lab=vss}
N 2220 -300 2300 -300 {lab=bmid}
N 2300 -300 2380 -300 {lab=bmid}
N 2380 -360 2380 -300 {lab=bmid}
N 2380 -300 2380 -240 {lab=bmid}
N 2420 -330 2420 -300 {lab=clk}
N 2420 -300 2420 -270 {lab=clk}
N 2420 -360 2420 -390 {lab=vdd_buf}
N 2420 -240 2420 -210 {lab=vss}
N 2420 -300 2500 -300 {lab=clk}
C {iopin.sym} -700 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -400 0 0 {name=p2 lab=vdd_buf}
C {iopin.sym} -700 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -700 -320 0 0 {name=p4 lab=vtune}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=band[3:0]}
C {iopin.sym} -700 -240 0 0 {name=p6 lab=outp}
C {iopin.sym} -700 -200 0 0 {name=p7 lab=outn}
C {opin.sym} -700 -160 0 0 {name=p8 lab=clk}
C {hopcoil_spiral.sym} -140 -420 0 0 {name=XL1}
C {hopcoil_spiral.sym} 140 -420 0 0 {name=XL2}
C {lab_pin.sym} -140 -480 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 140 -480 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -140 -330 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 140 -330 0 1 {name=l4 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} -160 -240 0 0 {name=M1
W="tcleval($vco(pair_w))"
L="tcleval($vco(pair_l))"
nf="tcleval($vco(pair_nf))"
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -240 0 1 {name=M2
W="tcleval($vco(pair_w))"
L="tcleval($vco(pair_l))"
nf="tcleval($vco(pair_nf))"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -240 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 180 -240 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 0 -240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 0 -180 0 1 {name=l9 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 -120 0 0 {name=M3
W="tcleval($vco(tail_w))"
L="tcleval($vco(tail_l))"
nf="tcleval($vco(tail_nf))"
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -340 -120 0 1 {name=M4
W="tcleval($vco(mirror_w))"
L="tcleval($vco(mirror_l))"
nf="tcleval($vco(mirror_nf))"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -360 -90 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -300 -170 0 1 {name=l12 lab=nbias}
C {sky130_fd_pr/res_high_po.sym} -360 -230 0 0 {name=R1
W="tcleval($vco(bias_w))"
L="tcleval($vco(bias_l))"
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -360 -260 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -380 -230 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -300 0 0 {name=M5
W="tcleval($vco(var_w))"
L="tcleval($vco(var_l))"
nf="tcleval($vco(var_nf))"
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 0 {name=M6
W="tcleval($vco(var_w))"
L="tcleval($vco(var_l))"
nf="tcleval($vco(var_nf))"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 360 -330 0 1 {name=l16 lab=vtune}
C {lab_pin.sym} 360 -270 0 1 {name=l17 lab=vtune}
C {lab_pin.sym} 440 -300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 -160 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 360 -190 0 1 {name=l20 lab=vtune}
C {lab_pin.sym} 360 -130 0 1 {name=l21 lab=vtune}
C {lab_pin.sym} 440 -160 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 -300 0 0 {name=R2
W="tcleval($vco(vb_w))"
L="tcleval($vco(vb_top_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 600 -180 0 0 {name=R3
W="tcleval($vco(vb_w))"
L="tcleval($vco(vb_bottom_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 600 -240 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 580 -180 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 600 -150 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C10
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -280 0 0 {name=M10
W="tcleval($vco(bank_sw_w))"
L="tcleval($vco(bank_sw_l))"
nf="tcleval($vco(bank_sw_nf))"
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 920 -310 0 0 {name=R10
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -430 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 800 -340 0 0 {name=l29 lab=bp0}
C {lab_pin.sym} 760 -280 0 0 {name=l30 lab=g0}
C {lab_pin.sym} 800 -250 0 1 {name=l31 lab=bn0}
C {lab_pin.sym} 800 -280 0 1 {name=lb0 lab=vss}
C {lab_pin.sym} 900 -310 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 920 -260 0 1 {name=l33 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C20
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 920 90 0 0 {name=R20
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 800 60 0 0 {name=l35 lab=bn0}
C {lab_pin.sym} 900 90 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l39 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=C11
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=2
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -280 0 0 {name=M11
W="tcleval($vco(bank_sw_w))"
L="tcleval($vco(bank_sw_l))"
nf="tcleval($vco(bank_sw_nf))"
mult=2
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1220 -310 0 0 {name=R11
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -430 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 1100 -340 0 0 {name=l41 lab=bp1}
C {lab_pin.sym} 1060 -280 0 0 {name=l42 lab=g1}
C {lab_pin.sym} 1100 -250 0 1 {name=l43 lab=bn1}
C {lab_pin.sym} 1100 -280 0 1 {name=lb1 lab=vss}
C {lab_pin.sym} 1200 -310 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1220 -260 0 1 {name=l45 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C21
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=2
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1220 90 0 0 {name=R21
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1100 60 0 0 {name=l47 lab=bn1}
C {lab_pin.sym} 1200 90 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 140 0 1 {name=l51 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=C12
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=4
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -280 0 0 {name=M12
W="tcleval($vco(bank_sw_w))"
L="tcleval($vco(bank_sw_l))"
nf="tcleval($vco(bank_sw_nf))"
mult=4
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1520 -310 0 0 {name=R12
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 1400 -340 0 0 {name=l53 lab=bp2}
C {lab_pin.sym} 1360 -280 0 0 {name=l54 lab=g2}
C {lab_pin.sym} 1400 -250 0 1 {name=l55 lab=bn2}
C {lab_pin.sym} 1400 -280 0 1 {name=lb2 lab=vss}
C {lab_pin.sym} 1500 -310 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1520 -260 0 1 {name=l57 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C22
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=4
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1520 90 0 0 {name=R22
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1400 60 0 0 {name=l59 lab=bn2}
C {lab_pin.sym} 1500 90 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1520 140 0 1 {name=l63 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -400 0 0 {name=C13
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=8
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -280 0 0 {name=M13
W="tcleval($vco(bank_sw_w))"
L="tcleval($vco(bank_sw_l))"
nf="tcleval($vco(bank_sw_nf))"
mult=8
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 -310 0 0 {name=R13
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -430 0 0 {name=l64 lab=outp}
C {lab_pin.sym} 1700 -340 0 0 {name=l65 lab=bp3}
C {lab_pin.sym} 1660 -280 0 0 {name=l66 lab=g3}
C {lab_pin.sym} 1700 -250 0 1 {name=l67 lab=bn3}
C {lab_pin.sym} 1700 -280 0 1 {name=lb3 lab=vss}
C {lab_pin.sym} 1800 -310 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1820 -260 0 1 {name=l69 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C23
W="tcleval($vco(bank_cap_w))"
L="tcleval($vco(bank_cap_l))"
MF=8
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 90 0 0 {name=R23
W="tcleval($vco(bank_bias_w))"
L="tcleval($vco(bank_bias_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 1700 60 0 0 {name=l71 lab=bn3}
C {lab_pin.sym} 1800 90 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1820 140 0 1 {name=l75 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -380 0 0 {name=C30
W="tcleval($vco(buf_cap_w))"
L="tcleval($vco(buf_cap_l))"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2060 -230 0 0 {name=R30
W="tcleval($vco(buf_fb_w))"
L="tcleval($vco(buf_fb_l))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 -410 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 2060 -300 0 0 {name=l77 lab=bin}
C {lab_pin.sym} 2060 -200 0 0 {name=l78 lab=bmid}
C {lab_pin.sym} 2040 -230 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -360 0 0 {name=M30
W="tcleval($vco(buf1_wp))"
L="tcleval($vco(buf_l))"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -240 0 0 {name=M31
W="tcleval($vco(buf1_wn))"
L="tcleval($vco(buf_l))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2220 -390 0 1 {name=l80 lab=vdd_buf}
C {lab_pin.sym} 2220 -210 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2300 -300 0 1 {name=l82 lab=bmid}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -360 0 0 {name=M32
W="tcleval($vco(buf2_wp))"
L="tcleval($vco(buf_l))"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -240 0 0 {name=M33
W="tcleval($vco(buf2_wn))"
L="tcleval($vco(buf_l))"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 1 {name=l83 lab=vdd_buf}
C {lab_pin.sym} 2420 -210 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2500 -300 0 1 {name=l85 lab=clk}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 80 0 0 {name=M7
W="tcleval($vco(clamp_w))"
L="tcleval($vco(clamp_l))"
nf="tcleval($vco(clamp_nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 80 0 0 {name=l901 lab=outp}
C {lab_pin.sym} 360 50 0 1 {name=l902 lab=outp}
C {lab_pin.sym} 360 110 0 1 {name=l903 lab=vdd}
C {lab_pin.sym} 360 80 0 1 {name=l904 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 220 0 0 {name=M8
W="tcleval($vco(clamp_w))"
L="tcleval($vco(clamp_l))"
nf="tcleval($vco(clamp_nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l905 lab=outn}
C {lab_pin.sym} 360 190 0 1 {name=l906 lab=outn}
C {lab_pin.sym} 360 250 0 1 {name=l907 lab=vdd}
C {lab_pin.sym} 360 220 0 1 {name=l908 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 80 0 0 {name=C40
W="tcleval($vco(fix_cap_w))"
L="tcleval($vco(fix_cap_l))"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 600 50 0 1 {name=l909 lab=outp}
C {lab_pin.sym} 600 110 0 1 {name=l910 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 220 0 0 {name=C41
W="tcleval($vco(fix_cap_w))"
L="tcleval($vco(fix_cap_l))"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l911 lab=outn}
C {lab_pin.sym} 600 250 0 1 {name=l912 lab=outp}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -160 0 0 {name=R40
W="tcleval($vco(bank_gate_w))"
L="tcleval($vco(bank_gate_l0))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -190 0 1 {name=lg0a lab=g0}
C {lab_pin.sym} 800 -130 0 1 {name=lg0b lab=band[0]}
C {lab_pin.sym} 780 -160 0 0 {name=lg0c lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 -160 0 0 {name=R41
W="tcleval($vco(bank_gate_w))"
L="tcleval($vco(bank_gate_l1))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -190 0 1 {name=lg1a lab=g1}
C {lab_pin.sym} 1100 -130 0 1 {name=lg1b lab=band[1]}
C {lab_pin.sym} 1080 -160 0 0 {name=lg1c lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -160 0 0 {name=R42
W="tcleval($vco(bank_gate_w))"
L="tcleval($vco(bank_gate_l2))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -190 0 1 {name=lg2a lab=g2}
C {lab_pin.sym} 1400 -130 0 1 {name=lg2b lab=band[2]}
C {lab_pin.sym} 1380 -160 0 0 {name=lg2c lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 -160 0 0 {name=R43
W="tcleval($vco(bank_gate_w))"
L="tcleval($vco(bank_gate_l3))"
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -190 0 1 {name=lg3a lab=g3}
C {lab_pin.sym} 1700 -130 0 1 {name=lg3b lab=band[3]}
C {lab_pin.sym} 1680 -160 0 0 {name=lg3c lab=vss}
