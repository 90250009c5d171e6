v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLLOWER} -100 -240 0 0 0.3 0.3 {}
T {The native device runs at a Vgs near zero, which leaves the sink
about 0.5 V of headroom at ss_cold.
W = 30 um gives 3.2 to 3.7 mS of gm at ff_hot and ss_cold, so the pole
into 2 pF stays near 300 MHz (281 MHz at ss_cold with xenable).
The drain takes the outer diffusions to keep the output node small.
L must stay below 0.6 um. The next model bin starts there
and raises Vth by about 0.2 V.} -100 -215 0 0 0.25 0.25 {}
T {W = 30 um for the pole,
L below the next model bin} 190 -28 0 1 0.25 0.25 {}
T {SINK} 600 -240 0 0 0.3 0.3 {}
T {20 copies of the 2 um x 1 um finger of the bias diode,
so 17 uA becomes 340 uA at tt.} 600 -215 0 0 0.25 0.25 {}
T {20 bias diode fingers,
340 uA at tt} 190 172 0 1 0.25 0.25 {}
T {MOS PARAMETERS} -100 380 0 0 0.3 0.3 {}
T {nrd and nrs are set to the model's own default of 0.14/W.
The kit symbol writes them on every MOS line, and its template
value of 0.29/W would add source and drain resistance.} -100 405 0 0 0.25 0.25 {}
T {WIRE LOAD} 600 380 0 0 0.3 0.3 {}
T {Estimated wire capacitance to vss until the cell is drawn.
The path is relative to the project root.} 600 405 0 0 0.25 0.25 {}
T {POWER-DOWN} 1100 -240 0 0 0.3 0.3 {}
T {A native follower conducts with its gate at vss, so its drain
is opened by enable. W = 40 um drops 75 mV at 235 uA at ss_cold,
and L = 0.5 keeps its leakage at ff 125 C low.
clamp holds the output at vss while the sink is off.} 1100 -215 0 0 0.25 0.25 {}
N 320 -30 320 -60 {lab=rail}
N 320 0 380 0 {lab=vss}
N 320 30 320 100 {lab=out}
N 320 100 320 170 {lab=out}
N 320 100 440 100 {lab=out}
N 320 200 380 200 {lab=vss}
N 320 230 320 260 {lab=vss}
N 1080 0 1060 0 {lab=pd}
N 1120 -30 1120 -50 {lab=vdd}
N 1120 30 1120 50 {lab=rail}
N 1120 0 1220 0 {lab=vdd}
N 1080 250 1060 250 {lab=pd}
N 1120 220 1120 200 {lab=out}
N 1120 280 1120 300 {lab=vss}
N 1120 250 1220 250 {lab=vss}
C {ipin.sym} -560 -240 0 0 {name=p1 lab=in}
C {opin.sym} -560 -210 0 0 {name=p2 lab=out}
C {ipin.sym} -560 -180 0 0 {name=p3 lab=vbs}
C {ipin.sym} -560 -150 0 0 {name=p6 lab=pd}
C {iopin.sym} -560 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -560 -90 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 0 0 0 {name=follower
W=30 L=0.5 nf=6 ad=5.8 as=4.35 pd=42.32 ps=31.74
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -60 0 0 {name=l2 sig_type=std_logic lab=rail}
C {lab_pin.sym} 380 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 100 0 1 {name=l4 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=sink
W=80 L=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 200 0 0 {name=l5 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 380 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=enable
W=40 L=0.5 nf=8 ad=5.8 as=6.38 pd=45.8 ps=50.38
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 50 0 1 {name=l10 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=clamp
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 250 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 200 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {code_shown.sym} 600 500 0 0 {name=wire_load
only_toplevel=false
value=".include circuit/wire/sf_buffer.spice"}
