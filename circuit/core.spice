* Outer nodes of the filter: input cell, terminations, series-branch cells and C1 and C2
.subckt core y1 y2 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss

* INPUT
xg1 y1 y2 n1p n1n vbn vbp vcn vcp vdd vss ifcs

* NODE N1
xg2 n1p n1n n1n n1p vbn vbp vcn vcp vdd vss ifcs  ; source termination
xc1 n1p n1n vss outer_cap

* SERIES BRANCH
xg5 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss ifcs
xg6 nl2p nl2n n1n n1p vbn vbp vcn vcp vdd vss ifcs

* NODE NL2
xg9 nl2p nl2n nl2n nl2p vbn vbp vcn vcp vdd vss ifcs  ; load termination
xc2 nl2p nl2n vss outer_cap  ; L2 scaled to 2 kohm, sized as C1

.include circuit/wire/core.spice
.ends core
