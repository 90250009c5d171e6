* Bias start-up from a supply ramp at one trim code, 12 unless set
.include circuit/bias.spice
.include circuit/bank.spice
.include circuit/outer_cap.spice
.include circuit/gyrator.spice
.include circuit/core.spice
.include circuit/io.spice
.include circuit/gmc_bpf.spice

.param vdd=1.8 ramp=100u code=12 kick=0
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
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss gmc_bpf

* REFERENCE START
* The second run pulls 20 uA out of vpref for 2 us after the ramp, as the injector does,
* so the core runs whatever the start-up circuit does. Its final supply current is the
* started current against which the first run is judged.
ikick xdut.xbias.vpref 0 pwl(0 0 {ramp} 0 {ramp+10n} {20u*kick} {ramp+2u} {20u*kick} {ramp+2.01u} 0)

* The runs start from zero supply with uic, so no operating point can hand them
* the started state. Gear is used because the step-to-step ringing of trap
* would read as an output that never settles.
.option method=gear
.tran 10n {ramp+40u} 0 20n uic

.control
set num_threads=1
save i(vsup)

* START-UP ALONE
run
let last = length(time) - 1
let final = i(vsup)[last]
let outside = abs(i(vsup) - final) gt 0.01*abs(final)
let late = vecmax(time*outside) - ramp_end
* adding 0 turns the -0 of an early settle into 0
let settle_us = 1e6*late*(late gt 0) + 0
let self_started = final
set first = $curplot

* STARTED BY THE BENCH
alterparam kick=1
reset
run
let last = length(time) - 1
let started = i(vsup)[last]
if length(time) lt 2
  echo "Error: the reference run returned no points"
end

* A bias that starts only partly would settle flat and meet the row, so the run is voided
* unless its current reaches 90 % of the current that the bench start gives.
let ratio = {$first}.self_started/started
echo "started_ratio = $&ratio"
if ratio lt 0.9
  echo "Error: supply current $&{$first}.self_started A is under 90 % of the started $&started A"
end
setplot $first
echo "settle_us = $&settle_us"
.endc
.end
