* Inner node capacitors of the gyrator, each side behind its phase-compensation resistor
.subckt bank b_p b_n bc_p bc_n vss

* PHASE COMPENSATION
* The cells' excess phase gives the emulated inductor a negative loss. A resistor in series with
* each bank shifts the bank current's phase by w R C and cancels it: 186 ohm with its heads at tt.
xrlp b_p bc_p vss sky130_fd_pr__res_high_po w=5.73 l=2.0
xrln b_n bc_n vss sky130_fd_pr__res_high_po w=5.73 l=2.0

* CAPACITORS
* 2.52 pF a side: the inductor scaled to 2 kohm, and its node scaled down by four. The bank of
* 4 x 0.54 pF was sized for 0.36 pF of drawn wiring a side. The present drawing puts 0.33 pF on b
* and bc (circuit/wire/gyrator.spice), which the gyrator's L rows and the trim absorb.
xcp1 bc_p vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcp2 bc_p vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcp3 bc_p vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcp4 bc_p vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcn1 bc_n vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcn2 bc_n vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcn3 bc_n vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcn4 bc_n vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
.ends bank
