* Bias distribution: tail gates from the trimmed current, vcm and cascode gates from replicas
.subckt bias_dist itrim vnref vbn vbp vcn vcp vbc vbs vcm vdd vss

* NMOS TAIL GATE
xnref itrim itrim vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; 2 um fingers, the unit of every tail
* RC filter keeps the DAC switches' glitches and the diode's noise off the tails
xrbn itrim vbn vss sky130_fd_pr__res_high_po w=1 l=60  ; about 20 kohm
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF

* PMOS TAIL GATE
xnbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=19.6 l=1 nf=10 ad=2.842 as=2.842 pd=25.4 ps=25.4  ; 0.98 of a unit NMOS tail, 0.95 once the tails lose some to their short Vds
xpbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64  ; same as the unit PMOS tail
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF to vdd, so vbp follows supply steps

* COMMON MODE
* A replica of the PMOS input at its own density sets vcm, and xrm leaves the PMOS tail its Vdsat plus margin.
* xum adds an untrimmed current to xrm, so the drop grows with the code more slowly than the trimmed current.
* A drop in proportion to the trimmed current pulled vcm to 0.66 V at ss, 1.62 V, -40 C, code 31.
xrm vdd a1 vss sky130_fd_pr__res_high_po w=1 l=12  ; 0.23 V at code 0 and 0.30 V at code 31 (tt)
xum a1 vbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; 40 uA, 2 x the vbc diode
xrep1 vcm vcm a1 a1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  ; as the IFCS PMOS input
xsk1 vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9  ; 20 uA at code 12
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF, vcm feeds every CMFB and the input bias

* PMOS CASCODE GATE
* The cascode shift comes from an untrimmed current, because the input and cascode need about
* the same share of Vsg at every code. xuvcm returns to vcm what xrcp takes out of it.
xuvcm vcm pu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; 10 uA, half of xpu
xrcp vcm vcp vss sky130_fd_pr__res_high_po w=1 l=80  ; vcp 0.25 V under vcm at tt
xuvcp vcp vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 10 uA, half of the vbc diode
xcvcp vcp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* NMOS CASCODE GATE
* a second replica makes a copy of vcm at x3, and the untrimmed current lifts vcn above it
xuvcn vcn pu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; 10 uA
xrcn vcn x3 vss sky130_fd_pr__res_high_po w=1 l=80  ; vcn 0.24 V over vcm at tt
xrm3 vdd a3 vss sky130_fd_pr__res_high_po w=1 l=12
xum3 a3 vbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; as xum
xrep3 x3 x3 a3 a3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xsk3 x3 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9  ; the replica keeps exactly the vcm current
xux3 x3 vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; takes back the lifting current
xcvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* UNTRIMMED BIASES
* the CMFB tails and the buffer sinks do not follow the trim code
xnu pu vnref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; 2 x the cgm_bias core diode (W=4 L=2)
xpu pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  ; wide, so the 10 uA copies into vcm and vcn keep their Vdsat low
xpc vbc pu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  ; 20 uA reference of the CMFB tails
xps vbs pu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xns vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  ; 20 uA reference of the buffer sinks
xcvbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF
xcvbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.include circuit/wire/bias_dist.spice
.ends bias_dist
