* Supply power at trim code 31
.include circuit/bias.spice
.include circuit/bank.spice
.include circuit/outer_cap.spice
.include circuit/gyrator.spice
.include circuit/core.spice
.include circuit/io.spice
.include circuit/gmc_bpf.spice

* SUPPLY AND CODE
* the run starts from zero supply, so the bias must start up by itself
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
rt4 vsrc trim4 1k
rt3 vsrc trim3 1k
rt2 vsrc trim2 1k
rt1 vsrc trim1 1k
rt0 vsrc trim0 1k

* SOURCE AND LOAD
vip sp 0 dc {vdd/2}
vin sn 0 dc {vdd/2}
rip sp inp 100
rin sn inn 100
cop outp 0 2p
con outn 0 2p

vpd pdsrc 0 dc 0
rpd pdsrc pd 1k
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd 0 gmc_bpf

.csparam vdd_run={vdd}
.option method=gear
.tran 10n 20u

.control
set num_threads=1
save i(vsup)
run
meas tran isup avg i(vsup) from=15u to=20u
let power_mw = -isup*vdd_run*1e3

* A bias that never started would draw almost nothing and meet the row, so that run is voided.
if power_mw lt 1
  echo "Error: supply power below 1 mW, the bias has not started"
end
echo "power_mw = $&power_mw"
.endc
.end
