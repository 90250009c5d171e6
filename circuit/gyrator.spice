* Gyrator of one resonator with the CMFBs of its outer node a and inner node b
.subckt gyrator a_p a_n vbn vbp vcn vcp vbc vcm vdd vss

* GYRATOR
* xgf writes +Gm a into b, xgr writes -4 Gm b back into a
xgf a_p a_n b_p b_n vbn vbp vcn vcp vdd vss ifcs
xgr b_p b_n a_n a_p vbn vbp vcn vcp vdd vss ifcs4

* INNER NODE CAPACITORS
* 4 x 0.625 pF a side: the inductor scaled to 2 kohm, and its node scaled down by four
xcp1 b_p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcp2 b_p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcp3 b_p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcp4 b_p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcn1 b_n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcn2 b_n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcn3 b_n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xcn4 b_n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6

* COMMON MODE
xcma a_p a_n vcm vbc vdd vss cmfb
xcmb b_p b_n vcm vbc vdd vss cmfb
.ends gyrator
