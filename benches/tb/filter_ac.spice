* AC stimulus and loads for gmc_bpf (1 V differential drive)
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 vdd vss gmc_bpf

* INPUT
vinp sinp 0 dc {vdd/2} ac 0.5
rinp sinp inp 100
vinn sinn 0 dc {vdd/2} ac -0.5
rinn sinn inn 100

* SUPPLY
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vground vss 0 dc 0

* LOADS
cloadp outp 0 2p
cloadn outn 0 2p

* TRIM CODE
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
