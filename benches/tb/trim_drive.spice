* Trim pins of gmc_bpf driven through 1 kohm to the levels trim4 to trim0
vtrim4 t4 0 dc {trim4}
rtrim4 t4 trim4 1k
vtrim3 t3 0 dc {trim3}
rtrim3 t3 trim3 1k
vtrim2 t2 0 dc {trim2}
rtrim2 t2 trim2 1k
vtrim1 t1 0 dc {trim1}
rtrim1 t1 trim1 1k
vtrim0 t0 0 dc {trim0}
rtrim0 t0 trim0 1k
