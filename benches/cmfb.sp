* Phase margin of the four common-mode loops at trim codes 0 and 31
.include circuit/bias.spice
.param code=0
.param inj1=0 inj2=0 inj3=0 inj4=0

* SUPPLY AND BIAS
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}
xbias trim4 trim3 trim2 trim1 trim0 0 vbn vbp vcn vcp vbc vbs vcm vdd 0 bias

* Each node is rebuilt with the cells that write and read it, its capacitors and its CMFB,
* because the loop can only be opened outside the filter's hierarchy. Cells that only read the
* node end in a copy of vcm, so their output current does not load the vcm line.
edump dump 0 vcm 0 1

* NODE N1
xg1 vcm vcm n1p n1n vbn vbp vcn vcp vdd 0 ifcs
xg2 n1p n1n n1n n1p vbn vbp vcn vcp vdd 0 ifcs
xg4 vcm vcm n1n n1p vbn vbp vcn vcp vdd 0 ifcs4
xg6 vcm vcm n1n n1p vbn vbp vcn vcp vdd 0 ifcs
xg3 n1p n1n dump dump vbn vbp vcn vcp vdd 0 ifcs
xg5 n1p n1n dump dump vbn vbp vcn vcp vdd 0 ifcs
xc1p n1p 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xc1n n1n 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
vb1p f1p n1p dc 0 ac {inj1}
vb1n f1n n1n dc 0 ac {inj1}
xcm1 f1p f1n vcm vbc vdd 0 cmfb

* NODE NL1
xg3w vcm vcm l1p l1n vbn vbp vcn vcp vdd 0 ifcs
xg4r l1p l1n dump dump vbn vbp vcn vcp vdd 0 ifcs4
xc2p1 l1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc2p2 l1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc2p3 l1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc2p4 l1p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc2n1 l1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc2n2 l1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc2n3 l1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc2n4 l1n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
vb2p f2p l1p dc 0 ac {inj2}
vb2n f2n l1n dc 0 ac {inj2}
xcm2 f2p f2n vcm vbc vdd 0 cmfb

* NODE NL2
xg5w vcm vcm l2p l2n vbn vbp vcn vcp vdd 0 ifcs
xg7w vcm vcm l2n l2p vbn vbp vcn vcp vdd 0 ifcs4
xg9 l2p l2n l2n l2p vbn vbp vcn vcp vdd 0 ifcs
xg6r l2p l2n dump dump vbn vbp vcn vcp vdd 0 ifcs
xg8r l2p l2n dump dump vbn vbp vcn vcp vdd 0 ifcs
xbp l2p outp vbs 0 vdd 0 sf_buffer
xbn l2n outn vbs 0 vdd 0 sf_buffer
cop outp 0 2p
con outn 0 2p
xc3p l2p 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
xc3n l2n 0 sky130_fd_pr__cap_mim_m3_1 w=75 l=75
vb3p f3p l2p dc 0 ac {inj3}
vb3n f3n l2n dc 0 ac {inj3}
xcm3 f3p f3n vcm vbc vdd 0 cmfb

* NODE NC2
xg8w vcm vcm c2p c2n vbn vbp vcn vcp vdd 0 ifcs
xg7r c2p c2n dump dump vbn vbp vcn vcp vdd 0 ifcs4
xc4p1 c2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc4p2 c2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc4p3 c2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc4p4 c2p 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc4n1 c2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc4n2 c2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc4n3 c2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xc4n4 c2n 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
vb4p f4p c2p dc 0 ac {inj4}
vb4n f4n c2n dc 0 ac {inj4}
xcm4 f4p f4n vcm vbc vdd 0 cmfb

* LOOP GAIN
* a common-mode voltage in series with the CMFB port gives T = -v(node) / v(port)
.control
set num_threads=1
foreach c 0 31
  alterparam code = $c
  foreach k 1 2 3 4
    alterparam inj1 = 0
    alterparam inj2 = 0
    alterparam inj3 = 0
    alterparam inj4 = 0
    if $k = 1
      alterparam inj1 = 1
    end
    if $k = 2
      alterparam inj2 = 1
    end
    if $k = 3
      alterparam inj3 = 1
    end
    if $k = 4
      alterparam inj4 = 1
    end
    reset
    ac dec 40 1e3 3e9
    if $k = 1
      let loop = -v(n1p)/v(f1p)
    end
    if $k = 2
      let loop = -v(l1p)/v(f2p)
    end
    if $k = 3
      let loop = -v(l2p)/v(f3p)
    end
    if $k = 4
      let loop = -v(c2p)/v(f4p)
    end
    let loop_mag = mag(loop)
    let loop_deg = cph(loop)*180/pi
    meas ac dc_gain_{$k}_{$c} find loop_mag at=1e3
    meas ac unity_{$k}_{$c} when loop_mag=1 fall=last
    meas ac phase_{$k}_{$c} find loop_deg at=unity_{$k}_{$c}
    * The nl1 and nc2 loops have their first pole under 1 kHz, so cph can start a whole
    * turn away. Fold the phase at unity into (-360, 0] before taking the margin.
    let lag = phase_{$k}_{$c} - 360*ceil(phase_{$k}_{$c}/360)
    let pm_deg = 180 + lag
    print pm_deg
    destroy all
  end
end
.endc
.end
