* gmc_bpf from the IFCS model: the nine Gm positions and the filter's capacitor cells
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
xc1 n1p n1n 0 outer_cap

* GYRATOR OF L1
ng3 n1p n1n nl1p nl1n ref ifcs_unit
ng4 nl1p nl1n n1n n1p ref ifcs_quad
xbank1 nl1p nl1n bank1p bank1n 0 bank

* SERIES BRANCH
ng5 n1p n1n nl2p nl2n ref ifcs_unit
ng6 nl2p nl2n n1n n1p ref ifcs_unit
ng7 nc2p nc2n nl2n nl2p ref ifcs_quad
ng8 nl2p nl2n nc2p nc2n ref ifcs_unit
ng9 nl2p nl2n nl2n nl2p ref ifcs_unit
xc2 nl2p nl2n 0 outer_cap
xbank2 nc2p nc2n bank2p bank2n 0 bank
