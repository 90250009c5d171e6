* Capacitor pair of an outer node (C1 on n1, C2 on nl2)
.subckt outer_cap p n vss
* With the gyrators' excess phase cancelled, the cells' outputs and the CMFBs add loss on n1 and
* nl2 beside the terminations, which widens the band. C1 and C2 are 8% over the ladder's
* 11.25 pF, so the trimmed bandwidth stays near 10 MHz at every corner.
xcp p vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78  ; 12.2 pF
xcn n vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
.ends outer_cap
