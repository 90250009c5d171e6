* AC stimulus and loads for gmc_bpf (1 V differential drive unless the deck sets the drives after this file)
.param ac_dm=1 ac_cm=0 ac_dd=0
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss gmc_bpf

* INPUT
vinp sinp 0 dc {vdd/2} ac {ac_cm + ac_dm/2}
rinp sinp inp 100
vinn sinn 0 dc {vdd/2} ac {ac_cm - ac_dm/2}
rinn sinn inn 100

* SUPPLY
vsupply supply 0 dc {vdd} ac {ac_dd}
rsupply supply vdd 1
vground vss 0 dc 0

* RUNNING
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

* LOADS
cloadp outp 0 2p
cloadn outn 0 2p
