* Bias start-up from a supply ramp at one trim code, 12 unless set
.include circuit/bias.spice
.include circuit/gyrator.spice
.include circuit/gmc_bpf.spice

.param vdd=1.8 ramp=100u code=12
.csparam ramp_end={ramp}

* SUPPLY
* the trim pins and the input common mode follow the supply, so no pin is driven above it
vsup vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1
vgnd vss 0 0

* TRIM CODE
* a set bit follows the ramping supply, a clear one stays at vss
et4 tv4 0 vsrc 0 {floor(code/16)%2}
et3 tv3 0 vsrc 0 {floor(code/8)%2}
et2 tv2 0 vsrc 0 {floor(code/4)%2}
et1 tv1 0 vsrc 0 {floor(code/2)%2}
et0 tv0 0 vsrc 0 {code%2}
rt4 tv4 trim4 1k
rt3 tv3 trim3 1k
rt2 tv2 trim2 1k
rt1 tv1 trim1 1k
rt0 tv0 trim0 1k

* SOURCE AND LOAD
vip sp 0 pwl(0 0 {ramp} {vdd/2})
vin sn 0 pwl(0 0 {ramp} {vdd/2})
rip sp inp 100
rin sn inn 100
cop outp 0 2p
con outn 0 2p

* the whole filter is the bias block's load
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 vdd vss gmc_bpf

* The run starts from zero supply with uic, so no operating point can hand it
* the started state. Gear is used because the step-to-step ringing of trap
* would read as an output that never settles.
.option method=gear
.tran 10n {ramp+40u} 0 20n uic

.control
set num_threads=1
save i(vsup) xdut.vbn
run

* SETTLING OF THE SUPPLY CURRENT
* Every bias current of the filter flows in vsup, so it settles last. The figure is
* the last time outside 1% of the final value, counted from the end of the ramp.
let last = length(time) - 1
let final = i(vsup)[last]
let outside = abs(i(vsup) - final) gt 0.01*abs(final)
let late = vecmax(time*outside) - ramp_end

* A bias that never started would show a flat current and meet the row, so that run is voided.
if abs(final) lt 0.5m
  echo "Error: supply current below 0.5 mA at the end, the bias has not started"
end
* adding 0 turns the -0 of an early settle into 0
let settle_us = 1e6*late*(late gt 0) + 0
echo "settle_us = $&settle_us"
.endc
.end
