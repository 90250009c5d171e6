* Improved floating current source, unit cell (500 uS differential)
.subckt ifcs y1 y2 p n vbn vbp vcn vcp vdd vss

* INPUT PAIRS
* NMOS pair sits in an isolated p-well tied to sn, so Vth has no body term at ss -40 C
xm1 dn1 y1 sn sn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; 19 uA at code 12, gm/Id 18.5
xm3 dn3 y2 sn sn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; matched to xm1
xm2 dp2 y1 sp sp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  ; 18 uA at code 12, gm/Id 12.5, three times the width of xm1 for the mobility
xm4 dp4 y2 sp sp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  ; matched to xm2

* CASCODES
* bodies share the wells of their pairs, which keeps one well per polarity
xm5 n vcn dn1 sn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; same density as xm1, so vcn tracks vcm
xm6 p vcn dn3 sn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; matched to xm5
xm7 n vcp dp2 sp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  ; same density as xm2
xm8 p vcp dp4 sp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32  ; matched to xm7

* TAILS
* 2 um fingers at L = 1 um, mirrored from bias_dist by finger count
xtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8  ; 2.5 x itrim, 38 uA at code 12 (tt)
xtp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64  ; 0.95 of the NMOS tail

.include circuit/wire/ifcs.spice
.ends ifcs
