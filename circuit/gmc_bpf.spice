* 30 MHz fourth-order Gm-C band-pass filter
.subckt gmc_bpf inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss

* SIGNAL PATH
xio inp inn y1 y2 vcm nl2p nl2n outp outn vbs pd vdd vss io
xcore y1 y2 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss core

* RESONATORS
* The series resonator is the shunt one's dual: the same drawn gyrator on nl2 emulates C2 as an
* inductor, with nc2 as its inner node.
xl1 n1p n1n vbn vbp vcn vcp vbc vcm vdd vss gyrator  ; inner node nl1
xl2 nl2p nl2n vbn vbp vcn vcp vbc vcm vdd vss gyrator  ; inner node nc2

* BIAS
xbias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss bias
.ends gmc_bpf
