* gyrator, a small extraction with known couplings
.subckt gyrator a_p a_n vbn vbp vcn vcp vbc vcm vdd vss
X0 b_p a_p vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=1 l=1
C0 a_p vdd 10f
C1 a_n vdd 12.5f
C2 a_p vss 7e-15
C3 vss a_n 7e-15
C4 a_p b_n 2f
C5 b_p a_n 2.5f
C6 b_p vcn 1f
C7 vcn b_n 1.25f
C8 bc_p vss 100f
C9 bc_n vss 100.5f
C10 a_p a_n 30f
C11 a_p b_n 1f
.ends gyrator
