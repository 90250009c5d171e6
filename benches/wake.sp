* Bias restart after power-down at trim code 12
.include circuit/bias.spice

.param vdd=1.8 kick=0
.csparam pd_fall=12u

* SUPPLY AND PINS
* pd rises once the bias runs and falls 2 us later, so the core must restart from its off state
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
vgnd vss 0 0
vpd pdsrc 0 pwl(0 0 10u 0 10.01u {vdd} 12u {vdd} 12.01u 0)
rpd pdsrc pd 1k
rt4 vss trim4 1k
rt3 vsrc trim3 1k
rt2 vsrc trim2 1k
rt1 vss trim1 1k
rt0 vss trim0 1k

* BIAS ALONE
* Every line it drives ends on gates and capacitors, so its own decoupling is its load.
xbias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss bias

* REFERENCE START
* The second run pulls 20 uA out of vpref for 2 us after pd falls, as the injector does, and
* its final current is the started current that the first run must return to.
ikick xbias.vpref 0 pwl(0 0 12u 0 12.01u {20u*kick} 14u {20u*kick} 14.01u 0)

.option method=gear
.tran 10n 24u 0 20n uic

.control
set num_threads=1
save i(vsup)

* RESTART ALONE
run
set first = $curplot

* STARTED BY THE BENCH
alterparam kick=1
reset
run
let started = i(vsup)[length(time) - 1]
if length(time) lt 2
  echo "Error: the reference run returned no points"
end
set second = $curplot
setplot $first

* A core that stays off never comes within 1 % of the started current, so its settling time
* runs to the end of the run and fails the row.
let outside = abs(i(vsup) - {$second}.started) gt 0.01*abs({$second}.started)
let late = vecmax(time*outside) - pd_fall
let restart_us = 1e6*late*(late gt 0) + 0
echo "restart_us = $&restart_us"
.endc
.end
