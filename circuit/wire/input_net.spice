* Estimated wire load of input_net until it is drawn
cwy1 y1 vss 8f  ; divider tap to the G1 gates
cwy2 y2 vss 8f
cwip inp vss 20f  ; pin route
cwin inn vss 20f
