* Small hierarchy for the headroom netlist walk
.subckt pair a b vdd vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xm2 b a vss vss sky130_fd_pr__nfet_01v8
+ w=2 l=1 nf=1
xr1 vdd a vss sky130_fd_pr__res_high_po w=1 l=10
.ends pair
.subckt trim_dac a vdd vss
xsw1 a vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1  ; a switch
xunit1 a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
.ends trim_dac
.subckt gmc_bpf vdd vss
xp1 n1 n2 vdd vss pair
xdac n1 vdd vss trim_dac
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends gmc_bpf
