* Capacitor pair of an outer node (C1 on n1, C2 on nl2)
.subckt outer_cap p n vss
* With the gyrators' excess phase cancelled, the cells' outputs and the CMFBs add loss on n1 and
* nl2 beside the terminations, which widens the band. C1 and C2 are 8% over the ladder's
* 11.25 pF, so the trimmed bandwidth stays near 10 MHz at every corner.
* Each side is two units of one common-centroid array. Against one 78 x 78 device the pair gives
* +0.004% at tt, +0.10% at ss_cold and -0.10% at ff_hot in the kit's model. Four units a side
* come no closer than 0.24%, because their extra perimeter weighs differently at each corner.
* The drawn wiring adds 0.18 to 0.23 pF a side on top (circuit/wire/core.spice).
xcp1 p vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35  ; 12.2 pF a side at tt
xcp2 p vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xcn1 n vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
xcn2 n vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35
.ends outer_cap
