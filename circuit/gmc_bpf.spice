* 30 MHz fourth-order Gm-C band-pass filter
.subckt gmc_bpf inp inn outp outn trim4 trim3 trim2 trim1 trim0 vdd vss

* INPUT
xin inp inn y1 y2 vcm vss input_net
xg1 y1 y2 n1p n1n vbn vbp vcn vcp vdd vss ifcs

* NODE N1 (C1 and the shunt inductor)
xg2 n1p n1n n1n n1p vbn vbp vcn vcp vdd vss ifcs  ; source termination
xl1 n1p n1n vbn vbp vcn vcp vbc vcm vdd vss gyrator_l1
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75  ; 11.25 pF
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75

* SERIES BRANCH (L2 and C2)
xg5 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss ifcs
xg6 nl2p nl2n n1n n1p vbn vbp vcn vcp vdd vss ifcs
xg7 nc2p nc2n nl2n nl2p vbn vbp vcn vcp vdd vss ifcs4
xg8 nl2p nl2n nc2p nc2n vbn vbp vcn vcp vdd vss ifcs
xg9 nl2p nl2n nl2n nl2p vbn vbp vcn vcp vdd vss ifcs  ; load termination
xc2p nl2p vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75  ; 11.25 pF, L2 scaled to 2 kohm
xc2n nl2n vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75
* 4 x 0.625 pF a side: C2 with its node scaled down by four
xc3p1 nc2p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3p2 nc2p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3p3 nc2p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3p4 nc2p vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n1 nc2n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n2 nc2n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n3 nc2n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc3n4 nc2n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6

* COMMON MODE
xcm2 nl2p nl2n vcm vbc vdd vss cmfb
xcm3 nc2p nc2n vcm vbc vdd vss cmfb

* BIAS AND OUTPUT
xbias trim4 trim3 trim2 trim1 trim0 vbn vbp vcn vcp vbc vbs vcm vdd vss bias
xbp nl2p outp vbs vdd vss sf_buffer
xbn nl2n outn vbs vdd vss sf_buffer
.ends gmc_bpf
