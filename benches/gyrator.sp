* Inductance and Q of the emulated inductor, seen differentially into the outer node a of gyrator at 30 MHz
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
xbias trim4 trim3 trim2 trim1 trim0 vss vbn vbp vcn vcp vbc vbs vcm vdd vss bias

* One ampere into a_p and out of a_n, so v(a_p, a_n) is the impedance in ohms. The CMFB of a
* inside the block holds the common mode.
xdut a_p a_n vbn vbp vcn vcp vbc vcm vdd vss gyrator
iinp 0 a_p dc 0 ac 1
iinn a_n 0 dc 0 ac 1

.control
set num_threads=1
save a_p a_n
ac lin 1 30e6 30e6
let z = v(a_p) - v(a_n)
let l_uh = 1e6 * imag(z) / (2 * pi * 30e6)
let q = imag(z) / real(z)
echo "l_uh = $&l_uh"
echo "q = $&q"
.endc
.end
