* Estimated wire load of ifcs4 until it is drawn
cwp p vss 20f  ; longer output strap of the quad cell
cwn n vss 20f
cwy1 y1 vss 10f
cwy2 y2 vss 10f
cwsn sn vss 8f
cwsp sp vss 8f
cwd1 dn1 vss 4f
cwd3 dn3 vss 4f
cwd2 dp2 vss 4f
cwd4 dp4 vss 4f
