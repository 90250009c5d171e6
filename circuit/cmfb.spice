* Common-mode feedback of one filter node, push-pull correction
.subckt cmfb p n vcm vbc vdd vss

* SENSE
xrsp p s vss sky130_fd_pr__res_high_po w=0.35 l=280  ; about 280 kohm, keeps the termination loading under 1%
xrsn n s vss sky130_fd_pr__res_high_po w=0.35 l=280
* bypass caps put the sense pole far above the loop's unity gain
xcsp p s sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; 50 fF
xcsn n s sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ERROR PAIR
xma da vcm tc tc sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48  ; 8 uA at tt in weak inversion, wide for a low Vgs, so the tail keeps its Vds at code 0 and -40 C
xmb db s tc tc sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmt tc vbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; same as the vbc diode, 16 uA at tt

* SOURCING HALF
* xma takes more current when the node falls below vcm, so its load drives the PMOS pair
* low-Vt loads keep xma and xmb in saturation at 1.62 V
xda da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16  ; Vdsat near 0.21 V
xcpp p da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64  ; 4 x xda, 34 uA at balance (tt), for a small offset at ss -40 C
xcpn n da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64

* SINKING HALF
xdb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xdbm dn db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16  ; 1:1 into the NMOS diode
xdn dn dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; Vdsat near 0.23 V, low gm for low noise
* the sink range of four tail currents per side (63 uA at tt) outdrives a unit cell's PMOS tail, so a node pinned near vdd is pulled back
xcnp p dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32  ; 4 x xdn
xcnn n dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32

.include circuit/wire/cmfb.spice
.ends cmfb
