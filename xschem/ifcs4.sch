v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 x unit tail} 470 -28 0 1 0.25 0.25 {}
T {4 x unit} 190 92 0 1 0.25 0.25 {}
T {4 x unit} 190 212 0 1 0.25 0.25 {}
T {4 x unit} 190 332 0 1 0.25 0.25 {}
T {4 x unit} 190 452 0 1 0.25 0.25 {}
T {matched to m2} 1010 92 0 0 0.25 0.25 {}
T {matched to m7} 1010 212 0 0 0.25 0.25 {}
T {matched to m5} 1010 332 0 0 0.25 0.25 {}
T {matched to m1} 1010 452 0 0 0.25 0.25 {}
T {4 x unit tail} 470 572 0 1 0.25 0.25 {}
T {INPUT PAIRS} -760 -20 0 0 0.3 0.3 {}
T {Each device is four unit devices as fingers of one,
so current density and Vgs equal those of the unit cell.} -760 5 0 0 0.25 0.25 {}
T {MOS PARAMETERS} -760 78 0 0 0.3 0.3 {}
T {nrd and nrs are set to the model's own default of 0.14/W.
The kit symbol writes them on every MOS line, and its template
value of 0.29/W would add source and drain resistance.} -760 103 0 0 0.25 0.25 {}
T {WIRE LOAD} -760 480 0 0 0.3 0.3 {}
T {Estimated wire capacitance to vss until the cell is drawn.
The path is relative to the project root.} -760 505 0 0 0.25 0.25 {}
N 600 0 710 0 {lab=vdd}
N 600 -60 600 -30 {lab=vdd}
N 600 30 600 60 {lab=sp}
N 320 60 600 60 {lab=sp}
N 600 60 880 60 {lab=sp}
N 320 120 430 120 {lab=vdd}
N 320 240 430 240 {lab=vdd}
N 320 360 430 360 {lab=sn}
N 320 480 430 480 {lab=sn}
N 320 60 320 90 {lab=sp}
N 320 150 320 210 {lab=dp2}
N 320 270 320 300 {lab=n}
N 320 300 320 330 {lab=n}
N 260 300 320 300 {lab=n}
N 320 390 320 450 {lab=dn1}
N 320 510 320 540 {lab=sn}
N 770 120 880 120 {lab=vdd}
N 770 240 880 240 {lab=vdd}
N 770 360 880 360 {lab=sn}
N 770 480 880 480 {lab=sn}
N 880 60 880 90 {lab=sp}
N 880 150 880 210 {lab=dp4}
N 880 270 880 300 {lab=p}
N 880 300 880 330 {lab=p}
N 880 300 940 300 {lab=p}
N 880 390 880 450 {lab=dn3}
N 880 510 880 540 {lab=sn}
N 600 600 710 600 {lab=vss}
N 320 540 600 540 {lab=sn}
N 600 540 880 540 {lab=sn}
N 600 540 600 570 {lab=sn}
N 600 630 600 660 {lab=vss}
C {ipin.sym} -560 -360 0 0 {name=p1 lab=y1}
C {ipin.sym} -560 -330 0 0 {name=p2 lab=y2}
C {opin.sym} -560 -300 0 0 {name=p3 lab=p}
C {opin.sym} -560 -270 0 0 {name=p4 lab=n}
C {ipin.sym} -560 -240 0 0 {name=p5 lab=vbn}
C {ipin.sym} -560 -210 0 0 {name=p6 lab=vbp}
C {ipin.sym} -560 -180 0 0 {name=p7 lab=vcn}
C {ipin.sym} -560 -150 0 0 {name=p8 lab=vcp}
C {iopin.sym} -560 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -560 -90 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=tp
W=768 L=2 nf=96 ad=111.36 as=111.36 pd=823.68 ps=823.68
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 0 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 710 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -60 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 60 0 1 {name=l14 sig_type=std_logic lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=m2
W=144 L=0.55 nf=24 ad=20.88 as=20.88 pd=157.92 ps=157.92
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 120 0 0 {name=l15 sig_type=std_logic lab=y1}
C {lab_pin.sym} 430 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 240 0 0 {name=m7
W=384 L=0.35 nf=64 ad=55.68 as=55.68 pd=421.12 ps=421.12
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 240 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 430 240 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=m5
W=64 L=0.3 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 360 0 0 {name=l19 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 430 360 0 1 {name=l20 sig_type=std_logic lab=sn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 480 0 0 {name=m1
W=128 L=0.3 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 480 0 0 {name=l21 sig_type=std_logic lab=y1}
C {lab_pin.sym} 430 480 0 1 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 180 0 0 {name=l23 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 260 300 0 0 {name=l24 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 420 0 0 {name=l25 sig_type=std_logic lab=dn1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 1 {name=m4
W=144 L=0.55 nf=24 ad=20.88 as=20.88 pd=157.92 ps=157.92
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 1 {name=l26 sig_type=std_logic lab=y2}
C {lab_pin.sym} 770 120 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 1 {name=m8
W=384 L=0.35 nf=64 ad=55.68 as=55.68 pd=421.12 ps=421.12
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 240 0 1 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 770 240 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 360 0 1 {name=m6
W=64 L=0.3 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 360 0 1 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 770 360 0 0 {name=l31 sig_type=std_logic lab=sn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 480 0 1 {name=m3
W=128 L=0.3 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 480 0 1 {name=l32 sig_type=std_logic lab=y2}
C {lab_pin.sym} 770 480 0 0 {name=l33 sig_type=std_logic lab=sn}
C {lab_pin.sym} 880 180 0 1 {name=l34 sig_type=std_logic lab=dp4}
C {lab_pin.sym} 940 300 0 1 {name=l35 sig_type=std_logic lab=p}
C {lab_pin.sym} 880 420 0 1 {name=l36 sig_type=std_logic lab=dn3}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=tn
W=320 L=2 nf=80 ad=46.4 as=46.4 pd=366.4 ps=366.4
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 600 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 710 600 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 540 0 1 {name=l39 sig_type=std_logic lab=sn}
C {lab_pin.sym} 600 660 0 0 {name=l40 sig_type=std_logic lab=vss}
C {code_shown.sym} -760 600 0 0 {name=wire_load
only_toplevel=false
value=".include circuit/wire/ifcs4.spice"}
