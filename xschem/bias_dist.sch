v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS TAIL GATE} 0 -140 0 0 0.3 0.3 {}
T {The RC filter keeps the glitches of the DAC switches
and the noise of the diode off the tails.} 0 -115 0 0 0.25 0.25 {}
T {4 um fingers, the unit
of every NMOS tail} 390 72 0 1 0.25 0.25 {}
T {about 20 kohm} 910 75 0 0 0.25 0.25 {}
T {6 pF: the input pairs' sources
follow each node's common mode
and kick the tail gates, and vt
and vcm follow vbn} 910 182 0 0 0.25 0.25 {}
T {PMOS TAIL GATE} 1200 -140 0 0 0.3 0.3 {}
T {csbp holds the drain of nbp near the Vds of the tails themselves,
so the ratio of the tails holds at every corner and supply.
Its gate takes an untrimmed copy of vcm. With vcm itself there,
a bias that starts with vcm low keeps vbp high and the copies
of the PMOS tail off, and stays there.} 1200 -115 0 0 0.25 0.25 {}
T {same as the unit PMOS tail} 1590 72 0 1 0.25 0.25 {}
T {three NMOS inputs wide, for a low
Vgs at code 31, in its own p-well} 1590 222 0 1 0.25 0.25 {}
T {0.98 of a unit NMOS tail,
0.95 at ss -40 C, where the
PMOS tails run at a short Vsd} 1590 372 0 1 0.25 0.25 {}
T {1 pF to vdd, so vbp
follows supply steps} 1830 542 0 0 0.25 0.25 {}
T {8.5 uA at tt} 2290 72 0 1 0.25 0.25 {}
T {near the density of
the NMOS input} 2290 222 0 1 0.25 0.25 {}
T {0.2 V at tt} 2530 415 0 0 0.25 0.25 {}
T {COMMON MODE} 2800 -140 0 0 0.3 0.3 {}
T {vcm is the gate of a replica of the NMOS input at its own density,
standing on the voltage that the NMOS tail needs, so the tails of the
cells sit at vt and vcm does not move with vdd.
snv takes most of the trimmed current of the replica back, so rt
carries the untrimmed current and a tenth of the trimmed one.
vcm then hardly rises with the code, which keeps the reverse bias
of the PMOS wells at ff 125 C.} 2800 -115 0 0 0.25 0.25 {}
T {half a PMOS tail} 3190 72 0 1 0.25 0.25 {}
T {as the IFCS NMOS input,
in its own p-well} 3190 222 0 1 0.25 0.25 {}
T {0.2 V at code 12 (tt)} 3430 415 0 0 0.25 0.25 {}
T {1 pF, vcm feeds every
CMFB and the input bias} 3430 542 0 0 0.25 0.25 {}
T {17 uA at tt, untrimmed} 3690 172 0 1 0.25 0.25 {}
T {0.9 of the current
of the replica} 3690 372 0 1 0.25 0.25 {}
T {NMOS CASCODE GATE} 4300 -140 0 0 0.3 0.3 {}
T {The NMOS half has Vgs to spare at every corner,
so a fixed shift is enough.
svcm takes the shifting currents of vcn and vy1
back out of vcm, so the replica under vcm keeps
its density.} 4300 -115 0 0 0.25 0.25 {}
T {8.5 uA at tt, half of pu} 4590 72 0 1 0.25 0.25 {}
T {vcn 0.22 V over vcm at tt} 4830 265 0 0 0.25 0.25 {}
T {17 uA at tt,
as the vbc diode} 5190 222 0 1 0.25 0.25 {}
T {PMOS CASCODE GATE} 5500 -140 0 0 0.3 0.3 {}
T {cr copies the cell cascode at its density, so vcp sits one cascode Vsg
under vy1 and the sources of the cell cascodes land at vy1, whatever
their Vth does over process, temperature and well bias.
vy1 stands an untrimmed drop over vcm, because the Vdsat of the
cascode at 125 C hardly grows with the code while that of the input does.} 5500 -115 0 0 0.25 0.25 {}
T {as uvcn} 5890 72 0 1 0.25 0.25 {}
T {density of the cell cascode,
its well at vdd too} 5890 222 0 1 0.25 0.25 {}
T {0.1 of a unit NMOS tail} 5890 372 0 1 0.25 0.25 {}
T {feeds cr,
an eighth of a PMOS tail} 6440 72 0 0 0.25 0.25 {}
T {vy1 0.13 V over vcm at tt} 6430 265 0 0 0.25 0.25 {}
T {UNTRIMMED BIASES} 7000 -140 0 0 0.3 0.3 {}
T {The CMFB tails and the buffer sinks do not follow the trim code.} 7000 -115 0 0 0.25 0.25 {}
T {wide, so the copies into vcn,
vy1 and vcmx keep their Vdsat low} 7390 72 0 1 0.25 0.25 {}
T {2 x the core diode
of cgm_bias} 7390 222 0 1 0.25 0.25 {}
T {reference of the CMFB tails,
17 uA at tt, wide for their
low Vds at ss -40 C} 7990 222 0 1 0.25 0.25 {}
T {0.2 pF} 8230 432 0 0 0.25 0.25 {}
T {reference of the buffer
sinks, 17 uA at tt} 8590 222 0 1 0.25 0.25 {}
T {MOS PARAMETERS} 0 700 0 0 0.3 0.3 {}
T {nrd and nrs are set to the model's own default of 0.14/W.
The kit symbol writes them on every MOS line, and its template
value of 0.29/W would add source and drain resistance.} 0 725 0 0 0.25 0.25 {}
T {WIRE LOAD} 1200 700 0 0 0.3 0.3 {}
T {Estimated wire capacitance to vss until the cell is drawn.
The path is relative to the project root.} 1200 725 0 0 0.25 0.25 {}
T {POWER-DOWN} 9400 -140 0 0 0.3 0.3 {}
T {The tail, CMFB and sink gates go to the rail that turns them off:
vbn, vbc and vbs to vss, vbp and the untrimmed mirror to vdd.
The NMOS cascode gate and vcm go to vss. vcp goes to vss too,
because at vdd the lvt replica cr would sit at zero Vsg across
the whole supply and leak 8 uA at ff 125 C through vy1 into vcm.
With every tail off the cell cascodes carry nothing either way.
The switches carry no current, so minimum devices do.} 9400 -115 0 0 0.25 0.25 {}
N 520 70 520 40 {lab=itrim}
N 520 40 520 0 {lab=itrim}
N 480 100 460 100 {lab=itrim}
N 460 100 460 40 {lab=itrim}
N 460 40 520 40 {lab=itrim}
N 520 0 800 0 {lab=itrim}
N 800 0 800 30 {lab=itrim}
N 520 130 520 160 {lab=vss}
N 520 100 580 100 {lab=vss}
N 820 60 860 60 {lab=vss}
N 800 90 800 140 {lab=vbn}
N 800 140 800 170 {lab=vbn}
N 800 230 800 260 {lab=vss}
N 1720 70 1720 40 {lab=vdd}
N 1720 100 1780 100 {lab=vdd}
N 1720 130 1720 175 {lab=vbp}
N 1720 175 1720 220 {lab=vbp}
N 1680 100 1660 100 {lab=vbp}
N 1660 100 1660 175 {lab=vbp}
N 1660 175 1720 175 {lab=vbp}
N 1720 250 1780 250 {lab=vbpt}
N 1720 280 1720 325 {lab=vbpt}
N 1720 325 1720 370 {lab=vbpt}
N 1720 430 1720 460 {lab=vss}
N 1720 400 1780 400 {lab=vss}
N 1720 500 1720 530 {lab=vbp}
N 1720 590 1720 620 {lab=vdd}
N 2420 70 2420 40 {lab=vdd}
N 2420 100 2480 100 {lab=vdd}
N 2420 130 2420 175 {lab=vcmx}
N 2420 175 2420 220 {lab=vcmx}
N 2380 250 2360 250 {lab=vcmx}
N 2360 250 2360 175 {lab=vcmx}
N 2360 175 2420 175 {lab=vcmx}
N 2420 250 2480 250 {lab=vtx}
N 2420 280 2420 325 {lab=vtx}
N 2420 325 2420 370 {lab=vtx}
N 2420 430 2420 460 {lab=vss}
N 2440 400 2480 400 {lab=vss}
N 3320 70 3320 40 {lab=vdd}
N 3320 100 3380 100 {lab=vdd}
N 3320 130 3320 175 {lab=vcm}
N 3320 175 3320 220 {lab=vcm}
N 3280 250 3260 250 {lab=vcm}
N 3260 250 3260 175 {lab=vcm}
N 3260 175 3320 175 {lab=vcm}
N 3320 250 3380 250 {lab=vt}
N 3320 280 3320 325 {lab=vt}
N 3320 325 3320 370 {lab=vt}
N 3320 430 3320 460 {lab=vss}
N 3340 400 3380 400 {lab=vss}
N 3320 500 3320 530 {lab=vcm}
N 3320 590 3320 620 {lab=vss}
N 3820 170 3820 140 {lab=vdd}
N 3820 200 3880 200 {lab=vdd}
N 3820 230 3820 300 {lab=vt}
N 3820 300 3820 370 {lab=vt}
N 3820 430 3820 460 {lab=vss}
N 3820 400 3880 400 {lab=vss}
N 4720 70 4720 40 {lab=vdd}
N 4720 100 4780 100 {lab=vdd}
N 4720 130 4720 175 {lab=vcn}
N 4720 175 4720 220 {lab=vcn}
N 4720 280 4720 310 {lab=vcm}
N 4740 250 4780 250 {lab=vss}
N 4720 360 4720 390 {lab=vcn}
N 4720 450 4720 480 {lab=vss}
N 5320 220 5320 190 {lab=vcm}
N 5320 280 5320 310 {lab=vss}
N 5320 250 5380 250 {lab=vss}
N 6020 70 6020 40 {lab=vdd}
N 6020 100 6080 100 {lab=vdd}
N 6020 130 6020 175 {lab=vy1}
N 6020 175 6020 220 {lab=vy1}
N 6020 175 6320 175 {lab=vy1}
N 6320 70 6320 40 {lab=vdd}
N 6320 100 6380 100 {lab=vdd}
N 6320 130 6320 175 {lab=vy1}
N 6320 175 6320 220 {lab=vy1}
N 6340 250 6380 250 {lab=vss}
N 6320 280 6320 310 {lab=vcm}
N 6020 250 6080 250 {lab=vdd}
N 6020 280 6020 325 {lab=vcp}
N 6020 325 6020 370 {lab=vcp}
N 5980 250 5960 250 {lab=vcp}
N 5960 250 5960 325 {lab=vcp}
N 5960 325 6020 325 {lab=vcp}
N 6020 430 6020 460 {lab=vss}
N 6020 400 6080 400 {lab=vss}
N 6320 390 6320 420 {lab=vcp}
N 6320 480 6320 510 {lab=vss}
N 7520 70 7520 40 {lab=vdd}
N 7520 100 7580 100 {lab=vdd}
N 7520 130 7520 175 {lab=pu}
N 7520 175 7520 220 {lab=pu}
N 7480 100 7460 100 {lab=pu}
N 7460 100 7460 175 {lab=pu}
N 7460 175 7520 175 {lab=pu}
N 7520 250 7580 250 {lab=vss}
N 7520 280 7520 310 {lab=vss}
N 8120 70 8120 40 {lab=vdd}
N 8120 100 8180 100 {lab=vdd}
N 8120 130 8120 175 {lab=vbc}
N 8120 175 8120 220 {lab=vbc}
N 8080 250 8060 250 {lab=vbc}
N 8060 250 8060 175 {lab=vbc}
N 8060 175 8120 175 {lab=vbc}
N 8120 250 8180 250 {lab=vss}
N 8120 280 8120 310 {lab=vss}
N 8120 390 8120 420 {lab=vbc}
N 8120 480 8120 510 {lab=vss}
N 8720 70 8720 40 {lab=vdd}
N 8720 100 8780 100 {lab=vdd}
N 8720 130 8720 175 {lab=vbs}
N 8720 175 8720 220 {lab=vbs}
N 8680 250 8660 250 {lab=vbs}
N 8660 250 8660 175 {lab=vbs}
N 8660 175 8720 175 {lab=vbs}
N 8720 250 8780 250 {lab=vss}
N 8720 280 8720 310 {lab=vss}
N 8720 390 8720 420 {lab=vbs}
N 8720 480 8720 510 {lab=vss}
N 9380 250 9360 250 {lab=pd}
N 9420 220 9420 200 {lab=vbn}
N 9420 280 9420 300 {lab=vss}
N 9420 250 9520 250 {lab=vss}
N 9680 250 9660 250 {lab=pd}
N 9720 220 9720 200 {lab=vcn}
N 9720 280 9720 300 {lab=vss}
N 9720 250 9820 250 {lab=vss}
N 9980 250 9960 250 {lab=pd}
N 10020 220 10020 200 {lab=vbc}
N 10020 280 10020 300 {lab=vss}
N 10020 250 10120 250 {lab=vss}
N 10280 250 10260 250 {lab=pd}
N 10320 220 10320 200 {lab=vbs}
N 10320 280 10320 300 {lab=vss}
N 10320 250 10420 250 {lab=vss}
N 10580 250 10560 250 {lab=pd}
N 10620 220 10620 200 {lab=vcm}
N 10620 280 10620 300 {lab=vss}
N 10620 250 10720 250 {lab=vss}
N 10880 250 10860 250 {lab=pd}
N 10920 220 10920 200 {lab=vcp}
N 10920 280 10920 300 {lab=vss}
N 10920 250 11020 250 {lab=vss}
N 9380 500 9360 500 {lab=pdb}
N 9420 470 9420 450 {lab=vdd}
N 9420 530 9420 550 {lab=vbp}
N 9420 500 9520 500 {lab=vdd}
N 9680 500 9660 500 {lab=pdb}
N 9720 470 9720 450 {lab=vdd}
N 9720 530 9720 550 {lab=pu}
N 9720 500 9820 500 {lab=vdd}
C {ipin.sym} -560 -400 0 0 {name=p1 lab=itrim}
C {ipin.sym} -560 -370 0 0 {name=p2 lab=vnref}
C {ipin.sym} -560 -340 0 0 {name=p12 lab=pd}
C {ipin.sym} -560 -310 0 0 {name=p13 lab=pdb}
C {opin.sym} -560 -280 0 0 {name=p3 lab=vbn}
C {opin.sym} -560 -250 0 0 {name=p4 lab=vbp}
C {opin.sym} -560 -220 0 0 {name=p5 lab=vcn}
C {opin.sym} -560 -190 0 0 {name=p6 lab=vcp}
C {opin.sym} -560 -160 0 0 {name=p7 lab=vbc}
C {opin.sym} -560 -130 0 0 {name=p8 lab=vbs}
C {opin.sym} -560 -100 0 0 {name=p9 lab=vcm}
C {iopin.sym} -560 -70 0 0 {name=p10 lab=vdd}
C {iopin.sym} -560 -40 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=nref
W=32 L=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 800 60 2 0 {name=rbn
W=1 L=60
mult=1
model=res_high_po
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=cbn
W=54 L=54
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=nbp
W=78.4 L=2 nf=20 ad=11.368 as=11.368 pd=90 ps=90
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 250 0 0 {name=csbp
W=96 L=0.3 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=pbp
W=192 L=2 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 560 0 0 {name=cbp
W=22 L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=ux
W=8 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 250 0 0 {name=nx
W=16 L=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 2420 400 2 0 {name=rx
W=1 L=70
mult=1
model=res_high_po
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=pv
W=96 L=2 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 250 0 0 {name=nv
W=32 L=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=snv
W=36 L=2 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3800 200 0 0 {name=uv
W=16 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 3320 400 2 0 {name=rt
W=1 L=29.5
mult=1
model=res_high_po
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 560 0 0 {name=cvcm
W=22 L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4700 100 0 0 {name=uvcn
W=8 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 4720 250 2 0 {name=rcn
W=1 L=80
mult=1
model=res_high_po
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 420 0 0 {name=cvcn
W=22 L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5300 250 0 0 {name=svcm
W=8 L=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6000 100 0 0 {name=uy
W=8 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6300 100 0 0 {name=py
W=24 L=2 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 6320 250 2 0 {name=ry
W=1 L=42
mult=1
model=res_high_po
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 250 0 0 {name=cr
W=18 L=0.35 nf=3 ad=2.61 as=2.61 pd=19.74 ps=19.74
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6000 400 0 0 {name=scp
W=8 L=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6320 450 0 0 {name=cvcp
W=22 L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 7500 250 0 0 {name=nu
W=192 L=4 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 7500 100 0 0 {name=pu
W=16 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 8100 100 0 0 {name=pc
W=16 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 8100 250 0 0 {name=nc
W=8 L=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 8700 100 0 0 {name=ps
W=16 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 8700 250 0 0 {name=ns
W=4 L=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8120 450 0 0 {name=cvbc
W=10 L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8720 450 0 0 {name=cvbs
W=10 L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 520 0 0 0 {name=l1 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 520 160 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 140 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 260 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 40 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 175 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1680 250 0 0 {name=l10 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 1780 250 0 1 {name=l11 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 1720 325 0 1 {name=l12 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 1680 400 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 460 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 500 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 620 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l18 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2420 40 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 175 0 1 {name=l21 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 2480 250 0 1 {name=l22 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 2420 325 0 1 {name=l23 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 2420 460 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 400 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 100 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3320 40 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 175 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3380 250 0 1 {name=l30 sig_type=std_logic lab=vt}
C {lab_pin.sym} 3320 325 0 1 {name=l31 sig_type=std_logic lab=vt}
C {lab_pin.sym} 3320 460 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 400 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 500 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3320 620 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 200 0 0 {name=l36 sig_type=std_logic lab=pu}
C {lab_pin.sym} 3820 140 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 200 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 300 0 1 {name=l39 sig_type=std_logic lab=vt}
C {lab_pin.sym} 3780 400 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3820 460 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 400 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4680 100 0 0 {name=l43 sig_type=std_logic lab=pu}
C {lab_pin.sym} 4720 40 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 100 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 175 0 1 {name=l46 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4780 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 310 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4720 360 0 0 {name=l49 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4720 480 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 250 0 0 {name=l51 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 5320 190 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5320 310 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 250 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5980 100 0 0 {name=l55 sig_type=std_logic lab=pu}
C {lab_pin.sym} 6020 40 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6080 100 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 100 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 6320 40 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6320 175 0 1 {name=l61 sig_type=std_logic lab=vy1}
C {lab_pin.sym} 6380 250 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 310 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 6080 250 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6020 325 0 1 {name=l65 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 5980 400 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 6020 460 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6080 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 390 0 0 {name=l69 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 6320 510 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7520 40 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7580 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7520 175 0 1 {name=l73 sig_type=std_logic lab=pu}
C {lab_pin.sym} 7480 250 0 0 {name=l74 sig_type=std_logic lab=vnref}
C {lab_pin.sym} 7520 310 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7580 250 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8080 100 0 0 {name=l77 sig_type=std_logic lab=pu}
C {lab_pin.sym} 8120 40 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8180 100 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8120 175 0 1 {name=l80 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 8120 310 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8180 250 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 390 0 0 {name=l83 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 8120 510 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8680 100 0 0 {name=l85 sig_type=std_logic lab=pu}
C {lab_pin.sym} 8720 40 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8780 100 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8720 175 0 1 {name=l88 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 8720 310 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8780 250 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8720 390 0 0 {name=l91 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 8720 510 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9400 250 0 0 {name=pdvbn
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9360 250 0 0 {name=l93 sig_type=std_logic lab=pd}
C {lab_pin.sym} 9420 200 0 1 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 9420 300 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9520 250 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9700 250 0 0 {name=pdvcn
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9660 250 0 0 {name=l97 sig_type=std_logic lab=pd}
C {lab_pin.sym} 9720 200 0 1 {name=l98 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 9720 300 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9820 250 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10000 250 0 0 {name=pdvbc
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9960 250 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 10020 200 0 1 {name=l102 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 10020 300 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10120 250 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10300 250 0 0 {name=pdvbs
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10260 250 0 0 {name=l105 sig_type=std_logic lab=pd}
C {lab_pin.sym} 10320 200 0 1 {name=l106 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 10320 300 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10420 250 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10600 250 0 0 {name=pdvcm
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10560 250 0 0 {name=l109 sig_type=std_logic lab=pd}
C {lab_pin.sym} 10620 200 0 1 {name=l110 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 10620 300 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10720 250 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10900 250 0 0 {name=pdvcp
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10860 250 0 0 {name=l113 sig_type=std_logic lab=pd}
C {lab_pin.sym} 10920 200 0 1 {name=l114 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 10920 300 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11020 250 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9400 500 0 0 {name=pdvbp
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9360 500 0 0 {name=l117 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 9420 450 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9420 550 0 1 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 9520 500 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 9700 500 0 0 {name=pdpu
W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9660 500 0 0 {name=l121 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 9720 450 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9720 550 0 1 {name=l123 sig_type=std_logic lab=pu}
C {lab_pin.sym} 9820 500 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {code_shown.sym} 1200 820 0 0 {name=wire_load
only_toplevel=false
value=".include circuit/wire/bias_dist.spice"}
