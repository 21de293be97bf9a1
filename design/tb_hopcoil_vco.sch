v {xschem version=3.4.7 file_version=1.2
* hopcoil VCO testbench
}
G {}
K {}
V {}
S {}
E {}
T {Loads of the pin table (50 fF on outp and outn, 20 fF on clk)} 160 -300 0 0 0.3 0.3 {}
T {Band code 8} -560 120 0 0 0.3 0.3 {}
C {hopcoil_vco.sym} 0 0 0 0 {name=x1 schematic=hopcoil_vco.sch}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=vdd_buf}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -120 40 0 0 {name=l4 lab=vtune}
C {lab_pin.sym} -120 80 0 0 {name=l5 lab=band[3:0]}
C {lab_pin.sym} 120 -40 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=clk}
C {capa.sym} 240 -200 0 0 {name=C1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 -230 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 240 -170 0 1 {name=l10 lab=vss}
C {capa.sym} 340 -200 0 0 {name=C2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 -230 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 340 -170 0 1 {name=l12 lab=vss}
C {capa.sym} 440 -200 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 -230 0 1 {name=l13 lab=clk}
C {lab_pin.sym} 440 -170 0 1 {name=l14 lab=vss}
C {vsource.sym} -560 -200 0 0 {name=V1 value=1.8 savecurrent=false}
C {lab_pin.sym} -560 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -560 -170 0 0 {name=l16 lab=vss}
C {vsource.sym} -460 -200 0 0 {name=V2 value=1.8 savecurrent=false}
C {lab_pin.sym} -460 -230 0 0 {name=l17 lab=vdd_buf}
C {lab_pin.sym} -460 -170 0 0 {name=l18 lab=vss}
C {vsource.sym} -360 -200 0 0 {name=V3 value=0.9 savecurrent=false}
C {lab_pin.sym} -360 -230 0 0 {name=l19 lab=vtune}
C {lab_pin.sym} -360 -170 0 0 {name=l20 lab=vss}
C {vsource.sym} -260 -200 0 0 {name=V0 value=0 savecurrent=false}
C {lab_pin.sym} -260 -230 0 0 {name=l21 lab=vss}
C {gnd.sym} -260 -170 0 0 {name=l22 lab=GND}
C {vsource.sym} -560 60 0 0 {name=V4 value=1.8 savecurrent=false}
C {lab_pin.sym} -560 30 0 0 {name=l23 lab=band[3]}
C {lab_pin.sym} -560 90 0 0 {name=l24 lab=vss}
C {vsource.sym} -460 60 0 0 {name=V5 value=0 savecurrent=false}
C {lab_pin.sym} -460 30 0 0 {name=l25 lab=band[2]}
C {lab_pin.sym} -460 90 0 0 {name=l26 lab=vss}
C {vsource.sym} -360 60 0 0 {name=V6 value=0 savecurrent=false}
C {lab_pin.sym} -360 30 0 0 {name=l27 lab=band[1]}
C {lab_pin.sym} -360 90 0 0 {name=l28 lab=vss}
C {vsource.sym} -260 60 0 0 {name=V7 value=0 savecurrent=false}
C {lab_pin.sym} -260 30 0 0 {name=l29 lab=band[0]}
C {lab_pin.sym} -260 90 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/corner.sym} -560 220 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} -400 220 0 0 {name=s1 only_toplevel=false value=".op"}
