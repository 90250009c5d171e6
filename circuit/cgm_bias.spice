.subckt cgm_bias vpref vnref pd pdb vdd vss

* CORE
* In weak inversion the gm of xndiode is ln(4)/R of xres, and the cells' input pairs,
* also in weak inversion, follow it. Only xres and the 4:1 ratio of xnratio0-3 to
* xndiode set it, and the mirrors below only carry it over.

* PMOS mirror, 20 units per branch
* These are the trim_dac unit (lvt, W=4 L=8), so each unit carries a twentieth
* of the core current, 0.42 uA at tt. The lvt type leaves 0.8 V of vdd - vpref at
* ss and -40 C. The copies' Vsd follows vdd while the diode's does not, and L=8
* keeps the reference's share of the f0 drift from 1.62 to 1.98 V within 0.5%.
xmirror0 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror1 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror2 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror3 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror4 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror5 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror6 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror7 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror8 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror9 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror10 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror11 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror12 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror13 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror14 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror15 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror16 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror17 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror18 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror19 vnref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode side
xpdiode0 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode1 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode2 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode3 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode4 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode5 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode6 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode7 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode8 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode9 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode10 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode11 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode12 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode13 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode14 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode15 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode16 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode17 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode18 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode19 vpref vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The 4:1 ratio enters the current as its logarithm in weak inversion, so the ratio
* devices' drains are held by xcasr at vnc - Vgs instead of following vpref, which
* moves with vdd.
xcasr vpref vnc ar vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64  ; wide, its Vgs near that of the core diode
xpnc vnc vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; one unit
xnnc vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; about 0.8 V at 0.42 uA (tt)

* NMOS diode, W/L of 24 for weak inversion at its 8.5 uA (tt). Its area keeps the offset of
* the 4:1 pair small, because that offset moves every Gm of the filter at once.
xndiode vnref vnref vss vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64

* four copies of xndiode for a ratio of 4
xnratio0 ar vnref degen vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
xnratio1 ar vnref degen vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
xnratio2 ar vnref degen vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
xnratio3 ar vnref degen vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64

* about 5.5 kohm in the 1.41 um standard width, which centres the trim range between ss and ff
xres degen vss vss sky130_fd_pr__res_high_po w=1.41 l=23.7

* START-UP
* The pull-up is a high-Vt PMOS, two of the longest modelled length in series,
* with its gate on vnref. It is nearly off once the core runs, yet pulls start
* high while vnref is low. W = 0.55 puts it in the bin above the narrowest, whose
* Pclm turns negative at L = 20 and -40 C.
xpdpull pullsup pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; opens the pull-up in power-down
xpullup0 pullmid vnref pullsup vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xpullup1 start vnref pullmid vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* detector, far stronger than the pull-up
xdetect start vnref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The injector pulls vpref to vss, not into vnref, because its source would
* then ride on vnref and leave it too weak to turn on at ss and -40 C.
xinject vpref start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* Both core gates go to their off rails, and start is held low so that the
* injector cannot fight the vpref switch. Wake-up starts from the zero-current
* state, which the start-up leaves within a few microseconds.
xpdvpref vpref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvnref vnref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdstart start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.include circuit/wire/cgm_bias.spice
.ends cgm_bias
