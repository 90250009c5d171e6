* Phase margin of the four common-mode loops at trim codes 0 and 31
.include circuit/bias.spice
.include circuit/bank.spice
.include circuit/outer_cap.spice
.param code=0
.param inj1=0 inj2=0 inj3=0 inj4=0

* WIRING OF THE DRAWN BLOCKS
* The gyrator extraction's load on the outer, inner and bank nets, placed once for each of xl1 and xl2.
.subckt gyrator_wiring a_p a_n b_p b_n bc_p bc_n vdd vss
.include circuit/wire/gyrator.spice
.ends gyrator_wiring

* The drawn core's load on n1 and nl2.
.subckt core_wiring n1p n1n nl2p nl2n vdd vss
.include circuit/wire/core.spice
.ends core_wiring

* SUPPLY AND BIAS
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}
xbias trim4 trim3 trim2 trim1 trim0 0 vbn vbp vcn vcp vbc vbs vcm vdd 0 bias

* Each node is rebuilt with the cells that write and read it, its capacitors, its CMFB and the
* drawn gyrator's wiring, because the loop can only be opened outside the filter's hierarchy.
* Cells that only read the node end in a copy of vcm, so their output current does not load the
* vcm line.
edump dump 0 vcm 0 1

* NODE N1 (outer node of xl1)
xg1 vcm vcm n1p n1n vbn vbp vcn vcp vdd 0 ifcs
xg2 n1p n1n n1n n1p vbn vbp vcn vcp vdd 0 ifcs
xg4 vcm vcm n1n n1p vbn vbp vcn vcp vdd 0 ifcs4
xg6 vcm vcm n1n n1p vbn vbp vcn vcp vdd 0 ifcs
xg3 n1p n1n dump dump vbn vbp vcn vcp vdd 0 ifcs
xg5 n1p n1n dump dump vbn vbp vcn vcp vdd 0 ifcs
xc1 n1p n1n 0 outer_cap
vb1p f1p n1p dc 0 ac {inj1}
vb1n f1n n1n dc 0 ac {inj1}
xcm1 f1p f1n vcm vbc vdd 0 cmfb

* NODE NL1 (inner node of xl1)
xg3w vcm vcm l1p l1n vbn vbp vcn vcp vdd 0 ifcs
xg4r l1p l1n dump dump vbn vbp vcn vcp vdd 0 ifcs4
xk1 l1p l1n k1p k1n 0 bank
vb2p f2p l1p dc 0 ac {inj2}
vb2n f2n l1n dc 0 ac {inj2}
xcm2 f2p f2n vcm vbc vdd 0 cmfb
xw1 n1p n1n l1p l1n k1p k1n vdd 0 gyrator_wiring

* NODE NL2 (outer node of xl2)
xg5w vcm vcm l2p l2n vbn vbp vcn vcp vdd 0 ifcs
xg7w vcm vcm l2n l2p vbn vbp vcn vcp vdd 0 ifcs4
xg9 l2p l2n l2n l2p vbn vbp vcn vcp vdd 0 ifcs
xg6r l2p l2n dump dump vbn vbp vcn vcp vdd 0 ifcs
xg8r l2p l2n dump dump vbn vbp vcn vcp vdd 0 ifcs
xbp l2p outp vbs 0 vdd 0 sf_buffer
xbn l2n outn vbs 0 vdd 0 sf_buffer
cop outp 0 2p
con outn 0 2p
xc2 l2p l2n 0 outer_cap
vb3p f3p l2p dc 0 ac {inj3}
vb3n f3n l2n dc 0 ac {inj3}
xcm3 f3p f3n vcm vbc vdd 0 cmfb

* NODE NC2 (inner node of xl2)
xg8w vcm vcm c2p c2n vbn vbp vcn vcp vdd 0 ifcs
xg7r c2p c2n dump dump vbn vbp vcn vcp vdd 0 ifcs4
xk2 c2p c2n k2p k2n 0 bank
vb4p f4p c2p dc 0 ac {inj4}
vb4n f4n c2n dc 0 ac {inj4}
xcm4 f4p f4n vcm vbc vdd 0 cmfb
xw2 l2p l2n c2p c2n k2p k2n vdd 0 gyrator_wiring
xw3 n1p n1n l2p l2n vdd 0 core_wiring

* LOOP GAIN
* a common-mode voltage in series with each CMFB port gives T = -v(node) / v(port), on the
* average of the two sides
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

    * OPERATING POINT
    * A node that its CMFB does not hold settles latched near a rail, where the linearised loop
    * can look stable. The CMFBs hold their nodes within tens of mV of vcm at every corner.
    op
    if $k = 1
      let offset_mv = 500*(v(n1p)+v(n1n)) - 1000*v(vcm)
    end
    if $k = 2
      let offset_mv = 500*(v(l1p)+v(l1n)) - 1000*v(vcm)
    end
    if $k = 3
      let offset_mv = 500*(v(l2p)+v(l2n)) - 1000*v(vcm)
    end
    if $k = 4
      let offset_mv = 500*(v(c2p)+v(c2n)) - 1000*v(vcm)
    end
    echo "offset_mv_{$k}_{$c} = $&offset_mv"
    let held = abs(offset_mv) lt 100
    set held = "$&held"
    set offset = "$&offset_mv"

    ac dec 40 1 3e9
    if $k = 1
      let loop = -(v(n1p)+v(n1n))/(v(f1p)+v(f1n))
    end
    if $k = 2
      let loop = -(v(l1p)+v(l1n))/(v(f2p)+v(f2n))
    end
    if $k = 3
      let loop = -(v(l2p)+v(l2n))/(v(f3p)+v(f3n))
    end
    if $k = 4
      let loop = -(v(c2p)+v(c2n))/(v(f4p)+v(f4n))
    end
    let loop_mag = mag(loop)
    let loop_deg = cph(loop)*180/pi

    * SIGN AT 1 HZ
    * The sweep starts under every loop's first pole. A CMFB with crossed inputs still gives a
    * unity crossing whose folded phase can look like a healthy margin, so each loop must first
    * show a gain above one within 90 degrees of zero phase at 1 Hz.
    let low_gain = loop_mag[0]
    let low_deg = loop_deg[0]
    echo "low_gain_{$k}_{$c} = $&low_gain"
    echo "low_deg_{$k}_{$c} = $&low_deg"
    let negative = (low_gain gt 1) & (abs(low_deg) lt 90)

    * MARGIN
    * The phase of the nl1 and nc2 loops rises by more than a half turn between 100 Hz and 1 MHz,
    * while their gain is still far above one, and reads about 240 degrees at unity. The phase at
    * unity is folded into (-360, 0] before the margin is taken. A latched node or a loop of the
    * wrong sign has no margin, and 0 is printed for it so that the row fails.
    let pm_deg = 0
    if $held = 0
      echo "loop $k at code $c: node latched $offset mV from vcm"
    else
      if negative
        meas ac unity_{$k}_{$c} when loop_mag=1 fall=last
        meas ac phase_{$k}_{$c} find loop_deg at=unity_{$k}_{$c}
        let lag = phase_{$k}_{$c} - 360*ceil(phase_{$k}_{$c}/360)
        let pm_deg = 180 + lag
      else
        echo "loop $k at code $c: not negative feedback at 1 Hz"
      end
    end
    print pm_deg
    destroy all
  end
end
.endc
.end
