v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE} -100 -200 0 0 0.3 0.3 {}
T {Bypass caps put the sense pole far above
the loop's unity gain.} -100 -175 0 0 0.25 0.25 {}
T {50 fF} 130 10 0 0 0.25 0.25 {}
T {about 280 kohm, keeps the
termination loading under 1 %} 130 170 0 0 0.25 0.25 {}
T {matched to csp} 630 10 0 0 0.25 0.25 {}
T {matched to rsp} 630 170 0 0 0.25 0.25 {}
T {ERROR PAIR} 800 -200 0 0 0.3 0.3 {}
T {ma takes more current when the node falls below vcm,
so its load drives the PMOS pair.
Low-Vt loads keep ma and mb in saturation at 1.62 V.} 800 -175 0 0 0.25 0.25 {}
T {Vdsat near 0.21 V} 990 -28 0 1 0.25 0.25 {}
T {8 uA at tt in weak inversion
wide for a low Vgs, so the tail
keeps its Vds at code 0 and -40 C} 990 172 0 1 0.25 0.25 {}
T {matched to da} 1610 -28 0 0 0.25 0.25 {}
T {matched to ma} 1610 172 0 0 0.25 0.25 {}
T {same as the vbc diode, 16 uA at tt} 1170 292 0 1 0.25 0.25 {}
T {OUTPUT HALVES} 2000 -200 0 0 0.3 0.3 {}
T {The sink range of four tail currents per side (63 uA at tt) outdrives the PMOS tail of a unit cell,
so a node pinned near vdd is pulled back.} 2000 -175 0 0 0.25 0.25 {}
T {4 x da, 34 uA at balance (tt)
for a small offset at ss -40 C} 2090 -28 0 1 0.25 0.25 {}
T {4 x dn} 2090 172 0 1 0.25 0.25 {}
T {matched to cpp} 2590 -28 0 1 0.25 0.25 {}
T {matched to cnp} 2590 172 0 1 0.25 0.25 {}
T {1:1 into the NMOS diode} 3090 -28 0 1 0.25 0.25 {}
T {Vdsat near 0.23 V
low gm for low noise} 3090 172 0 1 0.25 0.25 {}
T {MOS PARAMETERS} -100 480 0 0 0.3 0.3 {}
T {nrd and nrs are set to the model's own default of 0.14/W.
The kit symbol writes them on every MOS line, and its template
value of 0.29/W would add source and drain resistance.} -100 505 0 0 0.25 0.25 {}
T {WIRE LOAD} 800 460 0 0 0.3 0.3 {}
T {Estimated wire capacitance to vss until the cell is drawn.
The path is relative to the project root.} 800 485 0 0 0.25 0.25 {}
N 0 -20 0 10 {lab=p}
N 0 70 0 120 {lab=s}
N 0 120 0 170 {lab=s}
N 0 230 0 260 {lab=p}
N -60 200 -20 200 {lab=vss}
N 500 -20 500 10 {lab=n}
N 500 70 500 120 {lab=s}
N 500 120 500 170 {lab=s}
N 500 230 500 260 {lab=n}
N 440 200 480 200 {lab=vss}
N 0 120 500 120 {lab=s}
N 1120 0 1230 0 {lab=vdd}
N 1120 200 1230 200 {lab=tc}
N 1370 0 1480 0 {lab=vdd}
N 1370 200 1480 200 {lab=tc}
N 1120 -60 1120 -30 {lab=vdd}
N 1120 30 1120 80 {lab=da}
N 1120 80 1120 170 {lab=da}
N 1060 0 1080 0 {lab=da}
N 1060 0 1060 80 {lab=da}
N 1060 80 1120 80 {lab=da}
N 1480 -60 1480 -30 {lab=vdd}
N 1480 30 1480 80 {lab=db}
N 1480 80 1480 170 {lab=db}
N 1520 0 1540 0 {lab=db}
N 1540 0 1540 80 {lab=db}
N 1480 80 1540 80 {lab=db}
N 1120 230 1120 260 {lab=tc}
N 1120 260 1300 260 {lab=tc}
N 1300 260 1480 260 {lab=tc}
N 1480 230 1480 260 {lab=tc}
N 1300 320 1410 320 {lab=vss}
N 1300 260 1300 290 {lab=tc}
N 1300 350 1300 380 {lab=vss}
N 2220 0 2330 0 {lab=vdd}
N 2220 200 2330 200 {lab=vss}
N 2720 0 2830 0 {lab=vdd}
N 2720 200 2830 200 {lab=vss}
N 2220 -60 2220 -30 {lab=vdd}
N 2220 30 2220 100 {lab=p}
N 2220 100 2220 170 {lab=p}
N 2160 100 2220 100 {lab=p}
N 2220 230 2220 260 {lab=vss}
N 2720 -60 2720 -30 {lab=vdd}
N 2720 30 2720 100 {lab=n}
N 2720 100 2720 170 {lab=n}
N 2660 100 2720 100 {lab=n}
N 2720 230 2720 260 {lab=vss}
N 3220 0 3330 0 {lab=vdd}
N 3220 200 3330 200 {lab=vss}
N 3220 -60 3220 -30 {lab=vdd}
N 3220 30 3220 120 {lab=dn}
N 3220 120 3220 170 {lab=dn}
N 3160 200 3180 200 {lab=dn}
N 3160 120 3160 200 {lab=dn}
N 3160 120 3220 120 {lab=dn}
N 3220 230 3220 260 {lab=vss}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=p}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=n}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=vcm}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=vbc}
C {iopin.sym} -560 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -560 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 40 0 0 {name=csp
W=5 L=5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=rsp
W=0.35 L=280
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 0 -20 0 0 {name=l7 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 260 0 0 {name=l8 sig_type=std_logic lab=p}
C {lab_pin.sym} -60 200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 40 0 0 {name=csn
W=5 L=5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=rsn
W=0.35 L=280
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 500 -20 0 0 {name=l10 sig_type=std_logic lab=n}
C {lab_pin.sym} 500 260 0 0 {name=l11 sig_type=std_logic lab=n}
C {lab_pin.sym} 440 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 120 0 1 {name=l13 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=da
W=6 L=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1230 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=ma
W=24 L=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1080 200 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1230 200 0 1 {name=l16 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 1 {name=db
W=6 L=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1370 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 1 {name=mb
W=24 L=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 200 0 1 {name=l18 sig_type=std_logic lab=s}
C {lab_pin.sym} 1370 200 0 0 {name=l19 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1120 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 80 0 0 {name=l21 sig_type=std_logic lab=da}
C {lab_pin.sym} 1480 -60 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 80 0 1 {name=l23 sig_type=std_logic lab=db}
C {lab_pin.sym} 1300 260 0 1 {name=l24 sig_type=std_logic lab=tc}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=mt
W=8 L=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 320 0 0 {name=l25 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1410 320 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 380 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=cpp
W=24 L=1 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2180 0 0 0 {name=l28 sig_type=std_logic lab=da}
C {lab_pin.sym} 2330 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=cnp
W=4 L=1 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 200 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2330 200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=cpn
W=24 L=1 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2680 0 0 0 {name=l32 sig_type=std_logic lab=da}
C {lab_pin.sym} 2830 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=cnn
W=4 L=1 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2680 200 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2830 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -60 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 100 0 0 {name=l37 sig_type=std_logic lab=p}
C {lab_pin.sym} 2220 260 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -60 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 100 0 0 {name=l40 sig_type=std_logic lab=n}
C {lab_pin.sym} 2720 260 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=dbm
W=6 L=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3180 0 0 0 {name=l42 sig_type=std_logic lab=db}
C {lab_pin.sym} 3330 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=dn
W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3330 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -60 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3160 120 0 0 {name=l46 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3220 260 0 0 {name=l47 sig_type=std_logic lab=vss}
C {code_shown.sym} 800 580 0 0 {name=wire_load
only_toplevel=false
value=".include circuit/wire/cmfb.spice"}
