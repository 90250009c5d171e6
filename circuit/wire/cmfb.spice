* Estimated wire load of cmfb until it is drawn
cws s vss 5f
cwda da vss 4f
cwdb db vss 3f
cwdn dn vss 3f
cwtc tc vss 2f
