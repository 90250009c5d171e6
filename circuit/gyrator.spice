* Gyrator of one resonator with the CMFBs of its outer node a and inner node b
.subckt gyrator a_p a_n vbn vbp vcn vcp vbc vcm vdd vss

* GYRATOR
* xgf writes +Gm a into b, xgr writes -4 Gm b back into a
xgf a_p a_n b_p b_n vbn vbp vcn vcp vdd vss ifcs
xgr b_p b_n a_n a_p vbn vbp vcn vcp vdd vss ifcs4

* INNER NODE
xbank b_p b_n bc_p bc_n vss bank

* COMMON MODE
xcma a_p a_n vcm vbc vdd vss cmfb
xcmb b_p b_n vcm vbc vdd vss cmfb

.include circuit/wire/gyrator.spice
.ends gyrator
