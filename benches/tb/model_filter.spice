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
xc1p1 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc1p2 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc1n1 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc1n2 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35

* GYRATOR OF L1
ng3 n1p n1n nl1p nl1n ref ifcs_unit
ng4 nl1p nl1n n1n n1p ref ifcs_quad
xrl1p nl1p bank1p 0 sky130_fd_pr__res_high_po w=5.73 l=2.0
xrl1n nl1n bank1n 0 sky130_fd_pr__res_high_po w=5.73 l=2.0
xcl1p1 bank1p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcl1p2 bank1p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcl1p3 bank1p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcl1p4 bank1p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcl1n1 bank1n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcl1n2 bank1n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcl1n3 bank1n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcl1n4 bank1n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3

* SERIES BRANCH
ng5 n1p n1n nl2p nl2n ref ifcs_unit
ng6 nl2p nl2n n1n n1p ref ifcs_unit
ng7 nc2p nc2n nl2n nl2p ref ifcs_quad
ng8 nl2p nl2n nc2p nc2n ref ifcs_unit
ng9 nl2p nl2n nl2n nl2p ref ifcs_unit
xc2p1 nl2p 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc2p2 nl2p 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc2n1 nl2n 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc2n2 nl2n 0 sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xrc2p nc2p bank2p 0 sky130_fd_pr__res_high_po w=5.73 l=2.0
xrc2n nc2n bank2n 0 sky130_fd_pr__res_high_po w=5.73 l=2.0
xc3p1 bank2p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xc3p2 bank2p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xc3p3 bank2p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xc3p4 bank2p 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xc3n1 bank2n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xc3n2 bank2n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xc3n3 bank2n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xc3n4 bank2n 0 sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
