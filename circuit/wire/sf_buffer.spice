* Estimated wire load of sf_buffer until it is drawn
cwin in vss 6f  ; node bus to the buffer gate
cwout out vss 15f  ; route to the output pin
