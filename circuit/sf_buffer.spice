.subckt sf_buffer in out vbs pd vdd vss

* FOLLOWER
* The native device runs at a Vgs near zero, which leaves the sink about 0.5 V of
* headroom at ss_cold. W = 30 um gives 3.2 to 3.7 mS of gm at ff_hot and ss_cold,
* so the pole into 2 pF stays near 300 MHz (281 MHz at ss_cold with xenable). The drain takes the outer diffusions
* to keep the output node small.
* Keep L below 0.6 um. The next model bin starts there and raises Vth by about 0.2 V.
xfollower rail in out vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 nf=6 ad=5.8 as=4.35 pd=42.32 ps=31.74

* SINK
* 20 copies of the 2 um x 1 um bias diode finger, so 17 uA becomes 340 uA at tt
xsink out vbs vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* POWER-DOWN
* A native follower conducts with its gate at vss, so its drain is opened by xenable.
* W = 40 um drops 75 mV at 235 uA at ss_cold, and L = 0.5 keeps its leakage at ff 125 C low.
* xclamp holds the output at vss while the sink is off.
xenable rail pd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.38 pd=45.8 ps=50.38
xclamp out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.include circuit/wire/sf_buffer.spice
.ends sf_buffer
