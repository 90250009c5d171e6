* Improved floating current source, quad cell (2 mS differential) for G4 and G7
.subckt ifcs4 y1 y2 p n vbn vbp vcn vcp vdd vss

* INPUT PAIRS
* four unit devices as fingers of one, so density and Vgs equal the unit cell
xm1 dn1 y1 sn sn sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; 4 x unit
xm3 dn3 y2 sn sn sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; matched to xm1
xm2 dp2 y1 sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  ; 4 x unit
xm4 dp4 y2 sp sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  ; matched to xm2

* CASCODES
xm5 n vcn dn1 sn sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; 4 x unit
xm6 p vcn dn3 sn sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; matched to xm5
xm7 n vcp dp2 sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  ; 4 x unit
xm8 p vcp dp4 sp sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  ; matched to xm7

* TAILS
xtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2  ; 4 x unit tail, 150 uA at code 12 (tt)
xtp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56  ; 4 x unit tail

.include circuit/wire/ifcs4.spice
.ends ifcs4
