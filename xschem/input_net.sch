v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOP PLATES} -100 -240 0 0 0.3 0.3 {}
T {Every capacitor has its top plate (c0) on y1 or y2,
so the bottom-plate parasitic lands on the driven pin or on vss.} -100 -215 0 0 0.25 0.25 {}
T {DIVIDER, POSITIVE SIDE} -100 -120 0 0 0.3 0.3 {}
T {2 pF each, 31.47 um square plus the kit's 0.15 um edge growth} -100 -95 0 0 0.25 0.25 {}
T {series, 2 pF} 220 22 0 0 0.25 0.25 {}
T {shunt, 2 pF} 520 22 0 0 0.25 0.25 {}
T {DIVIDER, NEGATIVE SIDE} -100 200 0 0 0.3 0.3 {}
T {the same 2 pF pair, matched to the positive side} -100 225 0 0 0.25 0.25 {}
T {series, 2 pF} 220 342 0 0 0.25 0.25 {}
T {shunt, 2 pF} 520 342 0 0 0.25 0.25 {}
T {COMMON-MODE BIAS} 800 -120 0 0 0.3 0.3 {}
T {200 kohm at the narrowest width to save area, which puts
the high-pass corner near 0.2 MHz with 4 pF on the node} 800 -95 0 0 0.25 0.25 {}
T {about 200 kohm} 910 35 0 0 0.25 0.25 {}
T {matched to bias1} 910 355 0 0 0.25 0.25 {}
T {WIRE LOAD} -100 560 0 0 0.3 0.3 {}
T {Estimated wire capacitance to vss until the cell is drawn.
The path is relative to the project root.} -100 585 0 0 0.25 0.25 {}
N 0 -20 100 -20 {lab=y1}
N 100 -20 400 -20 {lab=y1}
N 400 -20 800 -20 {lab=y1}
N 100 -20 100 10 {lab=y1}
N 100 70 100 100 {lab=inp}
N 400 -20 400 10 {lab=y1}
N 400 70 400 100 {lab=vss}
N 800 -20 800 10 {lab=y1}
N 800 70 800 100 {lab=vcm}
N 820 40 860 40 {lab=vss}
N 0 300 100 300 {lab=y2}
N 100 300 400 300 {lab=y2}
N 400 300 800 300 {lab=y2}
N 100 300 100 330 {lab=y2}
N 100 390 100 420 {lab=inn}
N 400 300 400 330 {lab=y2}
N 400 390 400 420 {lab=vss}
N 800 300 800 330 {lab=y2}
N 800 390 800 420 {lab=vcm}
N 820 360 860 360 {lab=vss}
C {ipin.sym} -560 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -560 -210 0 0 {name=p2 lab=inn}
C {opin.sym} -560 -180 0 0 {name=p3 lab=y1}
C {opin.sym} -560 -150 0 0 {name=p4 lab=y2}
C {ipin.sym} -560 -120 0 0 {name=p5 lab=vcm}
C {iopin.sym} -560 -90 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 40 0 0 {name=series1
W=31.47 L=31.47
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 40 0 0 {name=shunt1
W=31.47 L=31.47
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 360 0 0 {name=series2
W=31.47 L=31.47
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 360 0 0 {name=shunt2
W=31.47 L=31.47
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 800 40 2 0 {name=bias1
W=0.35 L=200
mult=1
model=res_high_po
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 800 360 2 0 {name=bias2
W=0.35 L=200
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 0 -20 0 0 {name=l1 sig_type=std_logic lab=y1}
C {lab_pin.sym} 100 100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 100 0 0 {name=l4 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 300 0 0 {name=l6 sig_type=std_logic lab=y2}
C {lab_pin.sym} 100 420 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 420 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 420 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 360 0 1 {name=l10 sig_type=std_logic lab=vss}
C {code_shown.sym} -100 680 0 0 {name=wire_load
only_toplevel=false
value=".include circuit/wire/input_net.spice"}
