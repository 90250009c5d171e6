* flat extraction-style netlist: devices renumbered, inner nets carry their cell's path
.subckt gmc_bpf inp inn outp outn pd vdd vss
xbias pd vbn vcm vdd vss bias
xio vcm nl2p outp vbs pd vdd vss io
.ends gmc_bpf
.subckt bias pd vbn vcm vdd vss
X0 itrim xdac_off0 xdac_unit0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X1 xdac_off0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 trim0 vnref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20
X3 itrim vss xdac_unitbase vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X4 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 xref_start vnref xref_pullmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
X6 vpref xref_start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
X8 vdd vdd itrim vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X9 xdac_unit0 vpref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends bias
.subckt io vcm nl2p outp vbs pd vdd vss
X0 xbp_rail pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
X1 outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xbp_rail nl2p outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
.ends io
