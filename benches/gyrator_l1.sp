* Inductance and Q of the emulated L1, seen differentially into n1 of gyrator_l1 at 30 MHz
.include circuit/bias.spice
.include circuit/cgm_bias.spice
.include circuit/trim_dac.spice
.include circuit/bias_dist.spice

.param vdd=1.8 code=12

* SUPPLY AND BIAS
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vgnd vss 0 0
vt4 t4 0 {vdd*(floor(code/16)%2)}
rt4 t4 trim4 1k
vt3 t3 0 {vdd*(floor(code/8)%2)}
rt3 t3 trim3 1k
vt2 t2 0 {vdd*(floor(code/4)%2)}
rt2 t2 trim2 1k
vt1 t1 0 {vdd*(floor(code/2)%2)}
rt1 t1 trim1 1k
vt0 t0 0 {vdd*(code%2)}
rt0 t0 trim0 1k
xbias trim4 trim3 trim2 trim1 trim0 vbn vbp vcn vcp vbc vbs vcm vdd vss bias

* One ampere into n1p and out of n1n, so v(n1p, n1n) is the impedance in ohms. The CMFB of n1
* inside the block holds the common mode.
xdut n1p n1n vbn vbp vcn vcp vbc vcm vdd vss gyrator_l1
iinp 0 n1p dc 0 ac 1
iinn n1n 0 dc 0 ac 1

.control
set num_threads=1
save n1p n1n
ac lin 1 30e6 30e6
let z = v(n1p) - v(n1n)
let l_uh = 1e6 * imag(z) / (2 * pi * 30e6)
let q = imag(z) / real(z)
echo "l_uh = $&l_uh"
echo "q = $&q"
.endc
.end
