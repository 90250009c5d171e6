* 30 MHz fourth-order Gm-C band-pass filter
.subckt gmc_bpf inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss

* INPUT
xin inp inn y1 y2 vcm vss input_net
xg1 y1 y2 n1p n1n vbn vbp vcn vcp vdd vss ifcs

* NODE N1 (C1 and the shunt inductor)
xg2 n1p n1n n1n n1p vbn vbp vcn vcp vdd vss ifcs  ; source termination
xl1 n1p n1n vbn vbp vcn vcp vbc vcm vdd vss gyrator  ; inner node nl1
* With the gyrators' excess phase cancelled, the cells' outputs and the CMFBs add loss on n1 and
* nl2 beside the terminations, which widens the band. C1 and C2 are 8% over the ladder's
* 11.25 pF, so the trimmed bandwidth stays near 10 MHz at every corner.
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78  ; 12.2 pF
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* SERIES BRANCH (L2 and C2)
* The series resonator is the shunt one's dual: the same drawn gyrator on nl2 emulates C2 as an
* inductor, with nc2 as its inner node.
xg5 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss ifcs
xg6 nl2p nl2n n1n n1p vbn vbp vcn vcp vdd vss ifcs
xl2 nl2p nl2n vbn vbp vcn vcp vbc vcm vdd vss gyrator  ; inner node nc2
xg9 nl2p nl2n nl2n nl2p vbn vbp vcn vcp vdd vss ifcs  ; load termination
xc2p nl2p vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78  ; L2 scaled to 2 kohm, sized as C1
xc2n nl2n vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* BIAS AND OUTPUT
xbias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss bias
xbp nl2p outp vbs pd vdd vss sf_buffer
xbn nl2n outn vbs pd vdd vss sf_buffer
.ends gmc_bpf
