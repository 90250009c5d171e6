* Wire load of the drawn gyrator, from its extraction at tt
* Couplings to internal nets and bias lines are lumped into vss. b to bc across the series
* resistor (under 0.4 fF) is left out.

* INNER NODE
cwbp b_p vss 129.7f
cwbn b_n vss 130.8f
cwbpd b_p vdd 43.8f
cwbnd b_n vdd 43.9f
cwb b_p b_n 28.9f
cwcp bc_p vss 120.1f  ; bank lines and top-plate fringe
cwcn bc_n vss 120.9f
cwc bc_p bc_n 5.8f

* OUTER NODE
cwap a_p vss 161.3f
cwan a_n vss 161.6f
cwapd a_p vdd 43.9f
cwand a_n vdd 43.9f
cwa a_p a_n 30.8f

* OUTER TO INNER
cwapbp a_p b_p 1.2f
cwapbn a_p b_n 1.2f
cwanbp a_n b_p 1.2f
cwanbn a_n b_n 1.1f
