* Bias distribution: tail gates from the trimmed current, vcm and cascode gates from replicas
.subckt bias_dist itrim vnref pd pdb vbn vbp vcn vcp vbc vbs vcm vdd vss

* NMOS TAIL GATE
xnref itrim itrim vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; 4 um fingers, the unit of every NMOS tail
* RC filter keeps the DAC switches' glitches and the diode's noise off the tails
xrbn itrim vbn vss sky130_fd_pr__res_high_po w=1 l=60  ; about 20 kohm
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF

* PMOS TAIL GATE
* xcsbp holds the drain of xnbp near the tails' own Vds, so the ratio of the tails holds at every corner
* and supply. Its gate takes an untrimmed copy of vcm. With vcm itself there, a bias that starts with vcm
* low keeps vbp high and the copies of the PMOS tail off, and stays there.
xnbp vbpt vbn vss vss sky130_fd_pr__nfet_01v8 w=78.4 l=2 nf=20 ad=11.368 as=11.368 pd=90 ps=90  ; 0.98 of a unit NMOS tail, 0.95 at ss -40 C where the PMOS tails run at a short Vsd
xcsbp vbp vcmx vbpt vbpt sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92  ; three NMOS inputs wide, for a low Vgs at code 31, in its own p-well
xpbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92  ; same as the unit PMOS tail
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF to vdd, so vbp follows supply steps
xux vcmx pu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; 8.5 uA at tt
xnx vcmx vcmx vtx vtx sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  ; near the NMOS input's density
xrx vtx vss vss sky130_fd_pr__res_high_po w=1 l=70  ; 0.2 V at tt

* COMMON MODE
* vcm is the gate of a replica of the NMOS input at its own density, standing on the
* voltage that the NMOS tail needs, so the cells' tails sit at vt and vcm does not move with vdd.
* xsnv takes most of the replica's trimmed current back, so xrt carries the untrimmed
* current and a tenth of the trimmed one. vcm then hardly rises with the code, which
* keeps the PMOS wells' reverse bias at ff 125 C.
xpv vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96  ; half a PMOS tail
xnv vcm vcm vt vt sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; as the IFCS NMOS input, in its own p-well
xsnv vt vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22  ; 0.9 of the replica's current
xuv vt pu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  ; 17 uA at tt, untrimmed
xrt vt vss vss sky130_fd_pr__res_high_po w=1 l=29.5  ; 0.2 V at code 12 (tt)
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF, vcm feeds every CMFB and the input bias

* NMOS CASCODE GATE
* The NMOS half has Vgs to spare at every corner, so a fixed shift is enough.
* xsvcm takes the shifting currents of vcn and vy1 back out of vcm, so the replica under vcm keeps its density.
xuvcn vcn pu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; 8.5 uA at tt, half of xpu
xrcn vcn vcm vss sky130_fd_pr__res_high_po w=1 l=80  ; vcn 0.22 V over vcm at tt
xcvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsvcm vcm vbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; 17 uA at tt, as the vbc diode

* PMOS CASCODE GATE
* xcr copies the cell cascode at its density, so vcp sits one cascode Vsg under vy1 and the
* cell cascodes' sources land at vy1, whatever their Vth does over process, temperature and
* well bias. vy1 stands an untrimmed drop over vcm, because the cascode's Vdsat at 125 C
* hardly grows with the code while the input's does.
xuy vy1 pu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; as xuvcn
xpy vy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; feeds xcr, an eighth of a PMOS tail
xry vy1 vcm vss sky130_fd_pr__res_high_po w=1 l=42  ; vy1 0.13 V over vcm at tt
xcr vcp vcp vy1 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=3 ad=2.61 as=2.61 pd=19.74 ps=19.74  ; the cell cascode's density, its well at vdd too
xscp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; 0.1 of a unit NMOS tail
xcvcp vcp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* UNTRIMMED BIASES
* the CMFB tails and the buffer sinks do not follow the trim code
xnu pu vnref vss vss sky130_fd_pr__nfet_01v8 w=192 l=4 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28  ; 2 x the cgm_bias core diode
xpu pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  ; wide, so the copies into vcn, vy1 and vcmx keep their Vdsat low
xpc vbc pu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; reference of the CMFB tails, 17 uA at tt, wide for their low Vds at ss -40 C
xps vbs pu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xns vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  ; reference of the buffer sinks, 17 uA at tt
xcvbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF
xcvbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* POWER-DOWN
* The tail, CMFB and sink gates go to the rail that turns them off: vbn, vbc and vbs to vss,
* vbp and the untrimmed mirror to vdd. The NMOS cascode gate and vcm go to vss. vcp goes to
* vss too, because at vdd the lvt replica xcr would sit at zero Vsg across the whole supply
* and leak 8 uA at ff 125 C through vy1 into vcm. With every tail off the cell cascodes
* carry nothing either way. The switches carry no current, so minimum devices do.
xpdvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvcn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbc vbc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbs vbs pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvcm vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvcp vcp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpu pu pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.include circuit/wire/bias_dist.spice
.ends bias_dist
