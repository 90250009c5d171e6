v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as xpbp, which xnbp sets to
0.95 to 0.99 of the NMOS tail} 470 -28 0 1 0.25 0.25 {}
T {L = 0.55 holds Vsg at ff 125 C
W keeps Vsg near 0.75 V at ss -40 C} 190 92 0 1 0.25 0.25 {}
T {wide for a small Vdsat at 125 C
short for a low Vth under its
well bias at ss -40 C} 190 212 0 1 0.25 0.25 {}
T {same current density as m1} 190 332 0 1 0.25 0.25 {}
T {wide for a low Vgs
at ss -40 C} 190 452 0 1 0.25 0.25 {}
T {matched to m2} 1010 92 0 0 0.25 0.25 {}
T {matched to m7} 1010 212 0 0 0.25 0.25 {}
T {matched to m5} 1010 332 0 0 0.25 0.25 {}
T {matched to m1} 1010 452 0 0 0.25 0.25 {}
T {2.5 x itrim
wide for a small Vdsat at ss -40 C} 470 572 0 1 0.25 0.25 {}
T {INPUT PAIRS} -760 -20 0 0 0.3 0.3 {}
T {The NMOS pair and its cascodes sit in an isolated p-well tied to sn,
so their Vth has no body term at ss -40 C.
The PMOS pair, its cascodes and its tail share one n-well at vdd.
The reverse bias left across the PMOS tail at the hot, fast corner
raises their Vth just where their Vsg is short.} -760 5 0 0 0.25 0.25 {}
T {TAILS} -760 132 0 0 0.3 0.3 {}
T {Fingers of 4 um (NMOS) and 8 um (PMOS) at L = 2 um are mirrored
from bias_dist by finger count. The length lowers the change of each
tail current with the Vds that the node common modes give it at ss -40 C.} -760 157 0 0 0.25 0.25 {}
T {MOS PARAMETERS} -760 248 0 0 0.3 0.3 {}
T {nrd and nrs are set to the model's own default of 0.14/W.
The kit symbol writes them on every MOS line, and its template
value of 0.29/W would add source and drain resistance.} -760 273 0 0 0.25 0.25 {}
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
W=192 L=2 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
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
W=36 L=0.55 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 120 0 0 {name=l15 sig_type=std_logic lab=y1}
C {lab_pin.sym} 430 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 240 0 0 {name=m7
W=96 L=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 240 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 430 240 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=m5
W=16 L=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 360 0 0 {name=l19 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 430 360 0 1 {name=l20 sig_type=std_logic lab=sn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 480 0 0 {name=m1
W=32 L=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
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
W=36 L=0.55 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 1 {name=l26 sig_type=std_logic lab=y2}
C {lab_pin.sym} 770 120 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 1 {name=m8
W=96 L=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 240 0 1 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 770 240 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 360 0 1 {name=m6
W=16 L=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 360 0 1 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 770 360 0 0 {name=l31 sig_type=std_logic lab=sn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 480 0 1 {name=m3
W=32 L=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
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
W=80 L=2 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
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
value=".include circuit/wire/ifcs.spice"}
