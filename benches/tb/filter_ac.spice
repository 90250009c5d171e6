* AC stimulus and loads for gmc_bpf (1 V differential drive)
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss gmc_bpf

* INPUT
vinp sinp 0 dc {vdd/2} ac 0.5
rinp sinp inp 100
vinn sinn 0 dc {vdd/2} ac -0.5
rinn sinn inn 100

* SUPPLY
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vground vss 0 dc 0

* RUNNING
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

* LOADS
cloadp outp 0 2p
cloadn outn 0 2p
