.subckt input_net inp inn y1 y2 vcm vss

* Every capacitor has its top plate (c0) on y1 or y2, so the bottom-plate
* parasitic lands on the driven pin or on vss.

* DIVIDER, POSITIVE SIDE
* 2 pF each (31.47 um square plus the kit's 0.15 um edge growth)
xseries1 y1 inp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xshunt1 y1 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* DIVIDER, NEGATIVE SIDE
* same 2 pF pair, matched to the positive side
xseries2 y2 inn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xshunt2 y2 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* COMMON-MODE BIAS
* 200 kohm at the narrowest width to save area, which puts the high-pass corner
* near 0.2 MHz with 4 pF on the node
xbias1 y1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=200
xbias2 y2 vcm vss sky130_fd_pr__res_high_po w=0.35 l=200

.include circuit/wire/input_net.spice
.ends input_net
