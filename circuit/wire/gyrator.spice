* Wire load of the drawn gyrator, from its extraction at tt
* Couplings to internal nets and bias lines are lumped into vss. b to bc across the series
* resistor (under 0.4 fF) is left out.

* INNER NODE
cwbp b_p vss 118.6f
cwbn b_n vss 124.1f
cwbpd b_p vdd 43.3f
cwbnd b_n vdd 42.4f
cwb b_p b_n 30.5f
cwcp bc_p vss 120.1f  ; bank lines and top-plate fringe
cwcn bc_n vss 120.9f
cwc bc_p bc_n 5.8f

* OUTER NODE
cwap a_p vss 152.5f
cwan a_n vss 156.5f
cwapd a_p vdd 44.0f
cwand a_n vdd 43.3f
cwa a_p a_n 31.5f

* OUTER TO INNER
cwapbp a_p b_p 1.3f
cwapbn a_p b_n 1.3f
cwanbp a_n b_p 1.3f
cwanbn a_n b_n 1.2f
