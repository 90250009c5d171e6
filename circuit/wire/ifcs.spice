* Estimated wire load of ifcs until it is drawn
cwp p vss 8f  ; output strap to the node bus
cwn n vss 8f
cwy1 y1 vss 4f
cwy2 y2 vss 4f
cwsn sn vss 3f
cwsp sp vss 3f
cwd1 dn1 vss 1.5f
cwd3 dn3 vss 1.5f
cwd2 dp2 vss 1.5f
cwd4 dp4 vss 1.5f
