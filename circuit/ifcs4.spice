* Improved floating current source, quad cell (2 mS differential) for G4 and G7
.subckt ifcs4 y1 y2 p n vbn vbp vcn vcp vdd vss

* INPUT PAIRS
* four unit devices as fingers of one, so density and Vgs equal the unit cell
xm1 dn1 y1 sn sn sky130_fd_pr__nfet_01v8_lvt w=128 l=0.3 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56  ; 4 x unit
xm3 dn3 y2 sn sn sky130_fd_pr__nfet_01v8_lvt w=128 l=0.3 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56  ; matched to xm1
xm2 dp2 y1 sp vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.55 nf=24 ad=20.88 as=20.88 pd=157.92 ps=157.92  ; 4 x unit
xm4 dp4 y2 sp vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.55 nf=24 ad=20.88 as=20.88 pd=157.92 ps=157.92  ; matched to xm2

* CASCODES
xm5 n vcn dn1 sn sky130_fd_pr__nfet_01v8_lvt w=64 l=0.3 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  ; 4 x unit
xm6 p vcn dn3 sn sky130_fd_pr__nfet_01v8_lvt w=64 l=0.3 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28  ; matched to xm5
xm7 n vcp dp2 vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=0.35 nf=64 ad=55.68 as=55.68 pd=421.12 ps=421.12  ; 4 x unit
xm8 p vcp dp4 vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=0.35 nf=64 ad=55.68 as=55.68 pd=421.12 ps=421.12  ; matched to xm7

* TAILS
xtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=80 ad=46.4 as=46.4 pd=366.4 ps=366.4  ; 4 x unit tail
xtp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=768 l=2 nf=96 ad=111.36 as=111.36 pd=823.68 ps=823.68  ; 4 x unit tail

.include circuit/wire/ifcs4.spice
.ends ifcs4
