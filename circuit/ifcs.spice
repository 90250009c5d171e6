* Improved floating current source, unit cell (500 uS differential)
.subckt ifcs y1 y2 p n vbn vbp vcn vcp vdd vss

* INPUT PAIRS
* The NMOS pair and its cascodes sit in an isolated p-well tied to sn, so Vth has no body term at ss -40 C.
* The PMOS pair, its cascodes and its tail share one n-well at vdd. The reverse bias that the
* hot, fast corner leaves across the PMOS tail raises their Vth just where their Vsg is short.
xm1 dn1 y1 sn sn sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; wide for a low Vgs at ss -40 C
xm3 dn3 y2 sn sn sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  ; matched to xm1
xm2 dp2 y1 sp vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.55 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48  ; L=0.55 holds Vsg at ff 125 C, W keeps it near 0.75 V at ss -40 C
xm4 dp4 y2 sp vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.55 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48  ; matched to xm2

* CASCODES
xm5 n vcn dn1 sn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  ; same density as xm1
xm6 p vcn dn3 sn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32  ; matched to xm5
xm7 n vcp dp2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  ; wide for a small Vdsat at 125 C, short for a low Vth under its well bias at ss -40 C
xm8 p vcp dp4 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28  ; matched to xm7

* TAILS
* 4 um NMOS and 8 um PMOS fingers at L = 2 um, mirrored from bias_dist by finger count.
* The length lowers the change of each tail's current with the Vds that the node common modes give it at ss -40 C.
xtn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6  ; 2.5 x itrim, wide for a small Vdsat at ss -40 C
xtp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92  ; as xpbp, which xnbp sets to 0.95 to 0.99 of the NMOS tail

.include circuit/wire/ifcs.spice
.ends ifcs
