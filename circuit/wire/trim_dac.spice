* Estimated wire load of trim_dac until it is drawn
cwitrim itrim vss 15f  ; output to the bias_dist diode
cwpref vpref vss 15f  ; gate line across the 51 units
