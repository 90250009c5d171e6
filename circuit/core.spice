* Outer nodes of the filter: input cell, terminations, series-branch cells and C1 and C2
.subckt core y1 y2 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss

* INPUT
xg1 y1 y2 n1p n1n vbn vbp vcn vcp vdd vss ifcs

* NODE N1
xg2 n1p n1n n1n n1p vbn vbp vcn vcp vdd vss ifcs  ; source termination
* With the gyrators' excess phase cancelled, the cells' outputs and the CMFBs add loss on n1 and
* nl2 beside the terminations, which widens the band. C1 and C2 are 8% over the ladder's
* 11.25 pF, so the trimmed bandwidth stays near 10 MHz at every corner.
* Each side is two units of one common-centroid array. Against one 78 x 78 device the pair gives
* +0.004% at tt, +0.10% at ss_cold and -0.10% at ff_hot in the kit's model. Four units a side
* come no closer than 0.24%, because their extra perimeter weighs differently at each corner.
* The drawn wiring adds 0.18 to 0.23 pF a side on top (circuit/wire/core.spice).
xc1p1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35  ; 12.2 pF a side at tt
xc1p2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc1n1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc1n2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35

* SERIES BRANCH
xg5 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss ifcs
xg6 nl2p nl2n n1n n1p vbn vbp vcn vcp vdd vss ifcs

* NODE NL2
xg9 nl2p nl2n nl2n nl2p vbn vbp vcn vcp vdd vss ifcs  ; load termination
xc2p1 nl2p vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35  ; sized as C1
xc2p2 nl2p vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc2n1 nl2n vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xc2n2 nl2n vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35

.include circuit/wire/core.spice
.ends core
