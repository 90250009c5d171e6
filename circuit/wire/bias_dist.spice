* Estimated wire load of bias_dist until it is drawn
cwbn vbn vss 20f  ; tail gate bus across the filter
cwbp vbp vss 20f
cwcn vcn vss 20f
cwcp vcp vss 20f
cwcm vcm vss 20f
