* gmc_bpf from the IFCS model: the nine Gm positions and the kit's capacitors
* The model cards ifcs_unit and ifcs_quad, the node ref at vcm, the CMFB and buffer loads, the
* drawn block's wiring and the tone's amplitude and frequency come from the bench.

* INPUT
vinp sinp 0 dc {vdd/2} ac 0.5 sin({vdd/2} {amplitude} {frequency})
rinp sinp inp 100
vinn sinn 0 dc {vdd/2} ac -0.5 sin({vdd/2} {-amplitude} {frequency})
rinn sinn inn 100
xin inp inn y1 y2 ref 0 input_net
ng1 y1 y2 n1p n1n ref ifcs_unit

* NODE N1
ng2 n1p n1n n1n n1p ref ifcs_unit
xc1p n1p 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xc1n n1n 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75

* GYRATOR OF L1
ng3 n1p n1n nl1p nl1n ref ifcs_unit
ng4 nl1p nl1n n1n n1p ref ifcs_quad
xcl1p1 nl1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcl1p2 nl1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcl1p3 nl1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcl1p4 nl1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcl1n1 nl1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcl1n2 nl1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcl1n3 nl1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcl1n4 nl1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6

* SERIES BRANCH
ng5 n1p n1n nl2p nl2n ref ifcs_unit
ng6 nl2p nl2n n1n n1p ref ifcs_unit
ng7 nc2p nc2n nl2n nl2p ref ifcs_quad
ng8 nl2p nl2n nc2p nc2n ref ifcs_unit
ng9 nl2p nl2n nl2n nl2p ref ifcs_unit
xc2p nl2p 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xc2n nl2n 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xc3p1 nc2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3p2 nc2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3p3 nc2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3p4 nc2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n1 nc2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n2 nc2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n3 nc2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n4 nc2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
