* Estimated wire load of cgm_bias until it is drawn
cwpref vpref vss 10f  ; gate line to the DAC units
cwnref vnref vss 5f
cwdegen degen vss 2f
