* Wire load of the drawn core, from its extraction at tt
* Couplings to the cells' inner nets, the inputs and the bias lines are lumped into vss, less the
* 32 fF (n1) and 24 fF (nl2) that the cells' own estimates already put on each side.

* NODE N1
cw1p n1p vss 138.2f
cw1n n1n vss 137.2f
cw1pd n1p vdd 47.4f
cw1nd n1n vdd 47.4f
cw1 n1p n1n 41.4f

* NODE NL2
cw2p nl2p vss 115.3f
cw2n nl2n vss 114.0f
cw2pd nl2p vdd 39.3f
cw2nd nl2n vdd 39.4f
cw2 nl2p nl2n 36.0f

* N1 TO NL2
cw1p2p n1p nl2p 1.1f
cw1p2n n1p nl2n 1.1f
cw1n2p n1n nl2p 1.0f
cw1n2n n1n nl2n 1.1f
