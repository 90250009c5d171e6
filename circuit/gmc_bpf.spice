* 30 MHz fourth-order Gm-C band-pass filter
.subckt gmc_bpf inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss

* INPUT
xin inp inn y1 y2 vcm vss input_net
xg1 y1 y2 n1p n1n vbn vbp vcn vcp vdd vss ifcs

* NODE N1 (C1 and the shunt inductor)
xg2 n1p n1n n1n n1p vbn vbp vcn vcp vdd vss ifcs  ; source termination
xl1 n1p n1n vbn vbp vcn vcp vbc vcm vdd vss gyrator  ; inner node nl1
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75  ; 11.25 pF
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75

* SERIES BRANCH (L2 and C2)
* The series resonator is the shunt one's dual: the same drawn gyrator on nl2 emulates C2 as an
* inductor, with nc2 as its inner node.
xg5 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss ifcs
xg6 nl2p nl2n n1n n1p vbn vbp vcn vcp vdd vss ifcs
xl2 nl2p nl2n vbn vbp vcn vcp vbc vcm vdd vss gyrator  ; inner node nc2
xg9 nl2p nl2n nl2n nl2p vbn vbp vcn vcp vdd vss ifcs  ; load termination
xc2p nl2p vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75  ; 11.25 pF, L2 scaled to 2 kohm
xc2n nl2n vss sky130_fd_pr__cap_mim_m3_1 w=75 l=75

* BIAS AND OUTPUT
xbias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss bias
xbp nl2p outp vbs pd vdd vss sf_buffer
xbn nl2n outn vbs pd vdd vss sf_buffer
.ends gmc_bpf
