* Gyrator of the shunt inductor L1 with the CMFBs of n1 and nl1
.subckt gyrator_l1 n1p n1n vbn vbp vcn vcp vbc vcm vdd vss

* GYRATOR
* xg3 writes +Gm n1 into nl1, xg4 writes -4 Gm nl1 back into n1
xg3 n1p n1n nl1p nl1n vbn vbp vcn vcp vdd vss ifcs
xg4 nl1p nl1n n1n n1p vbn vbp vcn vcp vdd vss ifcs4

* NL1 CAPACITORS
* 4 x 0.625 pF a side: L1 scaled to 2 kohm, and its node scaled down by four
xc1p1 nl1p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc1p2 nl1p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc1p3 nl1p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc1p4 nl1p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc1n1 nl1n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc1n2 nl1n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc1n3 nl1n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc1n4 nl1n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6

* COMMON MODE
xcm1 n1p n1n vcm vbc vdd vss cmfb
xcml1 nl1p nl1n vcm vbc vdd vss cmfb
.ends gyrator_l1
