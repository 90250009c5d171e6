source layout/primitives.tcl

# TRACKS AND RISERS
# Every row carries its nets on m2 tracks across the whole block. A vertical m3 riser joins every
# span of its net that it crosses: tracks, gate bars, taps, resistor heads and capacitor tabs.
set track_pitch 108
set left -600
set right 0
set risers {}
set plates {}

proc full {span} {
    global left right
    lassign $span name layer y x1 x2
    expr {$x1 <= $left + 200 && $x2 >= $right - 200}
}

# A spine joins every span of its net at x. A local riser joins one bar, head or tab to the
# nearest track of its net. No two risers of different nets may share a column.
proc riser {net x {mode spine} {target ""}} {
    global spans risers
    set local {}
    set tracks {}
    foreach span $spans {
        lassign $span name layer y x1 x2
        if {$name ne "b:$net" || $x < $x1 || $x > $x2} continue
        if {[full $span]} {lappend tracks $y} elseif {$layer ne "m2"} {lappend local $y}
    }
    if {$target ne ""} { set local [list $target] }
    if {$mode eq "spine"} {
        set ys [concat $local $tracks]
    } else {
        if {![llength $local]} {error "riser $net at $x crosses no bar, head or tab"}
        set nearest ""
        foreach y $tracks {
            foreach y_local $local {
                set distance [expr {abs($y - $y_local)}]
                if {$nearest eq "" || $distance < $best} { set nearest $y; set best $distance }
            }
        }
        set ys [concat $local $nearest]
    }
    set ys [lsort -integer $ys]
    if {[llength $ys] < 2} {error "riser $net at $x meets [llength $ys] spans"}
    set low [expr {[lindex $ys 0] - 42}]
    set high [expr {[lindex $ys end] + 42}]
    foreach other $risers {
        lassign $other other_net other_x other_low other_high
        if {($other_net ne $net || $other_x != $x) && abs($other_x - $x) < 160 && $high > $other_low - 60 && $low < $other_high + 60} {
            error "riser $net at $x ($low $high) meets $other_net at $other_x ($other_low $other_high)"
        }
    }
    foreach plate $::plates {
        lassign $plate plate_net x1 x2 y1 y2
        if {$plate_net ne $net && $x > $x1 - 100 && $x < $x2 + 100 && $high > $y1 - 60 && $low < $y2 + 60} {
            error "riser $net at $x crosses the $plate_net plate"
        }
    }
    lappend risers [list $net $x $low $high]
    foreach span $spans {
        lassign $span name layer y x1 x2
        if {$name ne "b:$net" || $x < $x1 || $x > $x2 || $y < $low || $y > $high} continue
        switch $layer {
            m1 { stack $x $y 1 2 }
            m2 { stack $x $y 2 2 }
            m4 { stack $x $y 3 3 }
        }
    }
    rect m3 [expr {$x - 40}] $low [expr {$x + 40}] $high
}

# A local riser for every bar, head or tab of a net that none reaches yet, at the first free
# column from the middle of the span outwards.
proc reach {args} {
    global spans risers
    foreach net $args {
        foreach span $spans {
            lassign $span name layer y x1 x2
            if {$name ne "b:$net" || [full $span] || $layer eq "m2"} continue
            set served 0
            foreach other $risers {
                lassign $other other_net other_x other_low other_high
                if {$other_net eq $net && $other_x >= $x1 && $other_x <= $x2 && $y >= $other_low && $y <= $other_high} {
                    set served 1
                }
            }
            if {$served} continue
            set middle [expr {($x1 + $x2) / 2}]
            set margin [expr {$x2 - $x1 < 200 ? 0 : 40}]
            set placed 0
            for {set k 0} {$k < 80 && !$placed} {incr k} {
                set x [expr {$middle + (($k + 1) / 2) * ($k % 2 ? 20 : -20)}]
                if {$x < $x1 + $margin || $x > $x2 - $margin} continue
                if {![catch {riser $net $x local $y}]} { set placed 1 }
            }
            if {!$placed} {
                catch {riser $net $middle local $y} why
                error "no free column for $net at [expr {$x1 / 200.0}] to [expr {$x2 / 200.0}] um, y [expr {$y / 200.0}] um: $why"
            }
        }
    }
}

# ROWS
# One row of strips, left to right, on a tap of its well. The tracks lie over the diffusion when
# the row is wide enough ("over"), else in a band under it. Returns the height of the next tap.
proc row {y_tap taps parts tracks {place below}} {
    global track_pitch left right
    foreach tap_spec $taps {
        lassign $tap_spec kind net x1 x2
        tap b $kind $net $x1 $x2 $y_tap
    }
    set count [llength $tracks]
    set ys {}
    if {$place eq "below"} {
        for {set k 0} {$k < $count} {incr k} { lappend ys [expr {$y_tap + 120 + $k * $track_pitch}] }
        set yb [expr {[lindex $ys end] + 140}]
    } else {
        set yb [expr {$y_tap + 200}]
        set yc [expr {$yb + [u [lindex $parts 0 2]] / 2}]
        for {set k 0} {$k < $count} {incr k} {
            lappend ys [expr {$yc - ($count - 1) * $track_pitch / 2 - 30 + $k * $track_pitch}]
        }
    }
    set top $yb
    foreach part $parts {
        lassign $part x model w l tokens
        set wi [u $w]
        set yb_part [expr {$place eq "below" ? $yb : $yb + ([u [lindex $parts 0 2]] - $wi) / 2}]
        set yc [expr {$yb_part + $wi / 2}]
        set buses {}
        foreach net $tracks y $ys { lappend buses $net [expr {$y - $yc}] }
        strip b $model $w $l $x $yb_part $tokens $buses $right [expr {$place eq "below"}]
        set top [expr {max($top, $yb_part + $wi)}]
    }
    foreach net $tracks y $ys {
        rect m2 $left [expr {$y - 40}] $right [expr {$y + 40}]
        lappend ::spans [list b:$net m2 $y $left $right]
    }
    return [expr {$top + 200}]
}

# Strips side by side from x, with a gap of 2 um unless told
proc side_by_side {x args} {
    set gap 400
    set parts {}
    foreach part $args {
        if {[string is integer $part]} { set gap $part; continue }
        lassign $part model w l tokens
        lappend parts [list $x $model $w $l $tokens]
        set x [expr {$x + [width_of $tokens $l] + $gap}]
    }
    return $parts
}

# A supply strap in m4 across the block, which the spines of its net take at every crossing
proc strap {net y} {
    global left right spans
    rect m4 $left [expr {$y - 200}] $right [expr {$y + 200}]
    lappend spans [list b:$net m4 $y $left $right]
}

# COMMON CENTROID
# A grid is common centroid when each slot holds what its point image holds.
proc check_centroid {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set slot [lindex $grid $r $c]
            set image [lindex $grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            if {$slot ne $image && !([string match odd:* $slot] || [string match odd:* $image])} {
                error "slot $r $c holds $slot, its image $image"
            }
        }
    }
}

# A slot is two fingers on one drain contact. "odd:NET" is one unit beside a dummy on its own
# contact, and "spare" is two dummies of the same outline. The gate bar runs over the whole row,
# so a dummy inside it takes its gate from a bar of its own net under the diffusion.
proc unit_row {slots gate source} {
    set tokens [list $source {= t} $source]
    foreach slot $slots {
        if {[string match odd:* $slot]} {
            set drain [string range $slot 4 end]
            lappend tokens [list $gate t] $drain [list $drain b] $drain / $source
        } elseif {$slot eq "spare"} {
            lappend tokens [list $source b] $source [list $source b] $source / $source
        } else {
            lappend tokens [list $gate t] $slot [list $gate t] $source
        }
    }
    lappend tokens {= t} $source
}

# Units of two fingers on a shared drain, a break wherever the source changes
proc units {gate args} {
    set parts {}
    foreach {source drain} $args { lappend parts [unit 2 $source $drain [list $gate t]] }
    chain {*}$parts
}

# RESISTORS
# The kit draws its standard widths only, so another width is drawn by the 0.69 um generator;
# Magic extracts it as the generic res_high_po with its own width.
# A kit resistor laid along x with its centre at (x, y). Its heads become spans of their nets.
# The heads of an array's outer bars are dummies: each is shorted in m2 along its bar and tied
# to the net of the middle bar's right head.
proc resistor {name w l x y low_net high_net {dummies 0}} {
    global spans
    set nx [expr {$dummies ? 3 : 1}]
    set device res_high_po_[string map {. p} [format %.2f $w]]
    if {[info commands sky130::sky130_fd_pr__${device}_draw] eq ""} { set device res_high_po_0p69 }
    set cell [kit_cell $name $device [list w $w l $l nx $nx guard 0]]
    getcell $cell 90 child 0 0 parent $x $y
    set body [expr {[u [expr {$l - 0.16}]] / 2}]
    set x_low [expr {$x - $body - 221}]
    set x_high [expr {$x + $body + 221}]
    lappend spans [list b:$low_net m1 $y [expr {$x_low - 200}] [expr {$x_low + 200}]]
    lappend spans [list b:$high_net m1 $y [expr {$x_high - 200}] [expr {$x_high + 200}]]
    if {$dummies} {
        set pitch [expr {[u $w] + 96}]
        rect m1 [expr {$x_high - 60}] [expr {$y - $pitch - 60}] [expr {$x_high + 60}] [expr {$y + $pitch + 60}]
        foreach side {-1 1} {
            set yd [expr {$y + $side * $pitch}]
            stack $x_low $yd 1 1
            stack $x_high $yd 1 1
            rect m2 [expr {$x_low - 36}] [expr {$yd - 36}] [expr {$x_high + 36}] [expr {$yd + 36}]
        }
    }
    return [expr {$x_high + 421}]
}

# CAPACITORS
# A kit MIM placed with its bottom-left corner at (x, y). The top plate rises through an m4 tab
# over the array, clear of the bottom plate, and the bottom plate takes its riser on m3: down to
# the vss rail, or up to the vdd tracks.
proc capacitor {name w l x y top_net bottom_net} {
    global spans plate_shift
    set cell [kit_cell $name cap_mim_m3_1 [list w $w l $l nx 1 ny 1 tconnect 0]]
    set half_x [expr {[u $w] / 2 + 186}]
    set half_y [expr {[u $l] / 2 + 40}]
    set xc [expr {$x + $half_x}]
    set yc [expr {$y + $half_y}]
    getcell $cell child 0 0 parent $xc $yc
    lappend ::plates [list $bottom_net $x [expr {$xc + $half_x}] $y [expr {$yc + $half_y}]]
    set x_tab [expr {$xc - $plate_shift - [u $w] / 4}]
    set y_tab [expr {$yc + $half_y + 300}]
    rect m4 [expr {$x_tab - 100}] [expr {$yc + $half_y - 120}] [expr {$x_tab + 100}] [expr {$y_tab + 60}]
    rect m4 [expr {$x_tab - 800}] [expr {$y_tab - 60}] [expr {$x_tab + 800}] [expr {$y_tab + 60}]
    lappend spans [list b:$top_net m4 $y_tab [expr {$x_tab - 800}] [expr {$x_tab + 800}]]
    set y_plate [expr {$bottom_net eq "vss" ? $yc - $half_y + 100 : $yc + $half_y - 100}]
    lappend spans [list b:$bottom_net m3 $y_plate [expr {$xc + 200}] [expr {$xc + $half_x - 400}]]
    return [expr {$xc + $half_x}]
}

# BLOCK
drc off
snap internal
set top bias_work
load $top
set spans {}

# ARRAYS
# The constant-gm mirror (20 units on vnref, 20 on vpref, and the cascode bias's own unit) and
# the DAC (20 base units, and 1 to 16 for the bits) are grids of one lvt W=4 L=8 device.
set mirror_grid {
    {vnref vpref vnref vpref vnref vpref vnref}
    {vpref vnref vpref odd:vnc vpref vnref vpref}
    {vnref vpref vnref vpref vnref vpref vnref}
}
set dac_grid {
    {unit4 unitbase unit3 unit4 unitbase unit2 unit4 unit3 unitbase}
    {unitbase unit4 unitbase odd:unit0 unit1 spare unitbase unit4 unitbase}
    {unitbase unit3 unit4 unit2 unitbase unit4 unit3 unitbase unit4}
}
check_centroid $mirror_grid
check_centroid $dac_grid

# Constant-gm pair, 1 to 4 in units of two W=12 L=4 fingers: d the diode, r the ratio devices,
# and u the untrimmed mirror of bias_dist, which shares their gate
set core_units {u u r r d r r r r d r r u u}
set core_tokens {}
foreach kind $core_units {
    lappend core_tokens {*}[dict get {d {vss vnref} r {degen ar} u {vss pu}} $kind]
}
set core_tokens [chain [dummy vss] [units vnref {*}$core_tokens] [dummy vss]]
set casr_tokens [chain [dummy ar] [units vnc ar vpref ar vpref] [dummy ar]]

# DAC switches, one W=2 finger for each unit
set tokens_a [list unit0 {off0 t} itrim]
for {set i 0} {$i < 8} {incr i} { lappend tokens_a {off4 t} unit4 {off4 t} itrim }
set tokens_b [list unitbase]
for {set i 0} {$i < 17} {incr i} { lappend tokens_b {vss t} [expr {$i % 2 ? "unitbase" : "itrim"}] }
set tokens_c [list unitbase {vss t} itrim {vss t} unitbase {vss t} itrim]
foreach {bit count} {3 4 2 2 1 1} {
    for {set i 0} {$i < $count} {incr i} { lappend tokens_c "off$bit t" unit$bit "off$bit t" itrim }
}

# Trim inverters, their P and N halves over each other
set inverter_p {}
set inverter_n {}
for {set bit 0} {$bit < 5} {incr bit} {
    if {$bit} { lappend inverter_p /; lappend inverter_n / }
    lappend inverter_p off$bit "trim$bit t" vdd
    lappend inverter_n off$bit "trim$bit t" vss
}

# CAPACITORS
set capacitors {
    c_vcn 22 vcn vss  c_vcp 22 vcp vss  c_vcm 22 vcm vss  c_vbp 22 vbp vdd
    c_vbc 10 vbc vss  c_vbs 10 vbs vss  c_vbn 54 vbn vss
}

# Width of the block, set by the DAC's middle row or by the capacitors
set right [expr {[width_of [unit_row [lindex $dac_grid 1] vpref vdd] 8] + 600}]
set row 0
foreach {name w top_net bottom_net} $capacitors { incr row [expr {[u $w] + 372 + 600}] }
set right [expr {max($right, $row + 600)}]

# SUPPLY STRAP AND CAPACITORS
set y 0
strap vss [expr {$y + 200}]
set x 0
foreach {name w top_net bottom_net} $capacitors {
    set x [capacitor $name $w $w $x 800 $top_net $bottom_net]
    incr x 600
}
set y [expr {800 + [u 54] + 80 + 1200}]

# RESISTORS
# xres sets Gm, so it lies between two dummies. Each resistor is one bar, so that its heads
# add no more resistance than its schematic's.
set y_res [expr {$y + 400}]
set x [resistor r_vcn 1 80 [expr {[u 40] + 600}] $y_res vcn vcm]
resistor r_vy1 1 42 [expr {$x + [u 21] + 600}] $y_res vy1 vcm
incr y_res 600
set x [resistor r_vbn 1 60 [expr {[u 30] + 1200}] $y_res itrim vbn]
resistor r_vtx 1 70 [expr {$x + [u 35] + 600}] $y_res vtx vss
incr y_res 800
set x [resistor r_core 1.41 23.7 [expr {[u 12] + 1800}] $y_res degen vss 1]
resistor r_vt 1 29.5 [expr {$x + [u 15] + 600}] $y_res vt vss
set y [expr {$y_res + 800}]

# NMOS ROWS
set vss_tap [list [list p vss [expr {$left + 100}] [expr {$right - 100}]]]
set y [row $y $vss_tap [side_by_side 0 \
    [list nfet_01v8 12 4 $core_tokens] [list nfet_01v8 12 1 $casr_tokens]] \
    {vss degen vnref ar pu vpref vnc} over]
set y [row $y $vss_tap [side_by_side 0 \
    [list nfet_01v8 12 4 $core_tokens] [list nfet_01v8 12 1 $casr_tokens]] \
    {vss degen vnref ar pu vpref vnc} over]

# switches to the off rails in power-down, and the start-up's detector and injector
set y [row $y $vss_tap [side_by_side 0 \
    [list nfet_01v8 1 0.5 {vnref {pd t} vss {pd t} vbn / vcn {pd t} vss {pd t} vbc / vbs {pd t} vss {pd t} vcm / vcp {pd t} vss}] \
    [list nfet_01v8 0.42 0.5 {start {pd t} vss}] \
    [list nfet_01v8 1 1 {start {vnref t} vss / vss {start t} vpref}] \
    [list nfet_01v8 0.5 8 {vss {vnc t} vnc}]] \
    {vss vnc start vpref vnref vbn vcn vbc vbs vcm vcp pd}]

# mirrors of the trimmed current, and the CMFB and buffer references
set y [row $y $vss_tap [side_by_side 0 \
    [list nfet_01v8 2 1 [chain [dummy vss] [units vbc vss vbc vss vbc vss vcm vss vcm] [units vbs vss vbs] [dummy vss]]]] \
    {vss vbc vbs vcm} over]
set y_diode $y
set y [row $y $vss_tap [side_by_side 0 \
    [list nfet_01v8 4 2 [chain [dummy vss] [units itrim vss itrim vss itrim vss itrim vss itrim] [units vbn vss vcp] \
        [units vbn vss vt vss vt vss vt vss vt] [list vss {vbn t} vt] [dummy vt]]] \
    [list nfet_01v8 3.92 2 [chain [dummy vss] [units vbn {*}[lrepeat 10 vss vbpt]] [dummy vss]]]] \
    {vss itrim vcp vt vbpt vbn} over]
set y_vss [expr {($y_diode + $y) / 2}]
strap vss $y_vss
tap b p vss [expr {$left + 100}] [expr {$right - 100}] $y

# ISOLATED P-WELLS
# xcsbp, xnx and xnv each have their body at their source, in three p-wells of one deep n-well
# parted by n-well.
set well_bottom [expr {$y + 520}]
set y_tap [expr {$well_bottom + 320}]
set island_parts [side_by_side 600 1200 \
    [list nfet_01v8_lvt 4 0.3 [chain [dummy vbpt] [units vcmx {*}[lrepeat 12 vbpt vbp]] [dummy vbpt]]] \
    [list nfet_01v8_lvt 4 0.3 [chain [dummy vtx] [units vcmx vtx vcmx vtx vcmx] [dummy vtx]]] \
    [list nfet_01v8_lvt 4 0.3 [chain [dummy vt] [units vcm vt vcm vt vcm vt vcm vt vcm] [dummy vt]]]]
set island_taps {}
set fences {}
foreach part $island_parts net {vbpt vtx vt} {
    lassign $part x0 model w l tokens
    set x1 $x0
    set x2 [expr {$x0 + [width_of $tokens $l]}]
    lappend island_taps [list p $net $x1 $x2]
    lappend fences [list [expr {$x1 - 400}] [expr {$x2 + 400}]]
}
set y [row $y_tap $island_taps $island_parts {vbp vcmx vbpt vtx vt vcm} over]
foreach tap_spec $island_taps {
    lassign $tap_spec kind net x1 x2
    tap b p $net $x1 $x2 $y
}
set well_top [expr {$y + 320}]
set island_right [lindex $fences end 1]
box values 0 $well_bottom [expr {$island_right + 400}] $well_top
sky130::deep_nwell_draw
for {set k 0} {$k < [llength $fences] - 1} {incr k} {
    set x1 [lindex $fences $k 1]
    set x2 [lindex $fences [expr {$k + 1}] 0]
    rect nwell $x1 [expr {$well_bottom - 80}] $x2 [expr {$well_top + 80}]
}

# PMOS ROWS
set y [expr {$well_top + 200}]
set vdd_tap [list [list n vdd [expr {$left + 100}] [expr {$right - 100}]]]

# start-up pull-up, and the switches to vdd in power-down
set y [row $y $vdd_tap [side_by_side 0 \
    [list pfet_01v8 0.42 0.5 {vdd {pd t} pullsup}] \
    [list pfet_01v8 0.55 20 {pullsup {vnref t} pullmid {vnref t} start}] \
    [list pfet_01v8 1 0.5 {vpref {pdb t} vdd {pdb t} vbp / pu {pdb t} vdd}]] \
    {vdd pullsup pullmid start vpref vbp pu pd pdb vnref}]

# untrimmed copies of the bias current
set y [row $y $vdd_tap [side_by_side 0 \
    [list pfet_01v8 4 1 [chain [dummy vdd] [units pu vdd vbc vdd vt vdd vcn vdd vcmx vdd pu vdd pu vdd vy1 vdd vt vdd vbs] \
        [units pu vdd vbs vdd vbc] [dummy vdd]]]] \
    {vdd pu vcmx vt vcn vy1 vbc vbs} over]

# PMOS tail reference and its copies, interleaved, and the cascode replica, under a vdd strap
set y_tail $y
set tail_units {}
foreach kind {b v b b v b b v b b v b b v b b v b} {
    lappend tail_units vdd [dict get {b vbp v vcm} $kind]
}
set y [row $y $vdd_tap [side_by_side 0 \
    [list pfet_01v8 8 2 [chain [dummy vdd] [units vbp {*}$tail_units] [list vdd {vbp t} vy1 {vbp t} vdd {vbp t} vy1] [dummy vy1]]] \
    [list pfet_01v8_lvt 6 0.35 [chain [dummy vy1] [list vy1 {vcp t} vcp {vcp t} vy1 {vcp t} vcp] [dummy vcp]]]] \
    {vdd vbp vcm vy1 vcp} over]
set y_vdd [expr {($y_tail + $y) / 2}]
strap vdd $y_vdd

foreach slots $mirror_grid {
    set y [row $y $vdd_tap [side_by_side 0 [list pfet_01v8_lvt 4 8 [unit_row $slots vpref vdd]]] {vdd vnref vpref vnc} over]
}
foreach slots $dac_grid {
    set y [row $y $vdd_tap [side_by_side 0 [list pfet_01v8_lvt 4 8 [unit_row $slots vpref vdd]]] \
        {vdd unitbase unit0 unit1 unit2 unit3 unit4} over]
}
foreach tokens [list $tokens_c $tokens_b $tokens_a] tracks {{itrim unitbase unit1 unit2 unit3} {itrim unitbase} {itrim unit0 unit4}} {
    set y [row $y $vdd_tap [side_by_side 0 [list pfet_01v8_lvt 2 8 $tokens]] $tracks]
}

# trim inverters, pd inverter and the pulls to vdd
set y [row $y $vdd_tap [side_by_side 0 \
    [list pfet_01v8 0.84 0.15 $inverter_p] \
    [list pfet_01v8 1 0.5 {pdb {pd t} vdd}] \
    [list pfet_01v8_lvt 0.42 16 {trim4 {vpref t} vdd}] \
    [list pfet_01v8 0.42 8 {trim4 {off4 t} vdd}]] \
    {vdd off0 off1 off2 off3 off4 pdb trim4 vpref}]
tap b n vdd [expr {$left + 100}] [expr {$right - 100}] $y
rect nwell [expr {$left - 100}] [expr {$well_top - 100}] [expr {$right + 100}] [expr {$y + 300}]

# LOGIC NMOS
# The trim pins' pulls and keepers and pd's keeper, below the N halves of their inverters
set y [expr {$y + 1000}]
set y [row $y $vss_tap [side_by_side 0 \
    [list nfet_01v8 0.42 0.15 $inverter_n] \
    [list nfet_01v8 0.42 0.5 {pdb {pd t} vss}] \
    [list nfet_01v8 0.42 10 {trim0 {vnref t} vss {vnref t} trim1 / trim2 {vnref t} vss {vnref t} trim3 / trim0 {off0 t} vss {off1 t} trim1 / trim2 {off2 t} vss {off3 t} trim3 / pd {pdb t} vss}]] \
    {vss off0 off1 off2 off3 off4 trim0 trim1 trim2 trim3 pdb pd vnref}]
tap b p vss [expr {$left + 100}] [expr {$right - 100}] $y
set y_top [expr {$y + 400}]
strap vdd [expr {$y_top + 200}]

puts "BLOCK [expr {($right - $left) / 200.0}] x [expr {($y_top + 400) / 200.0}] um"

# RISERS
# Every bar, head and tab first, then the supplies' spines about every 20 um, and last a spine for
# each other net of several tracks, each at the next free column.
proc spine {net x} {
    while {[catch {riser $net $x}]} {
        incr x 160
        if {$x > $::right} {error "no column for the spine of $net"}
    }
}

set nets {trim0 trim1 trim2 trim3 trim4 pd pdb off0 off1 off2 off3 off4 vss vpref vnref vnc vcmx vcm vcp vbn vbp
    vbc vbs pu itrim start vcn vy1 vtx vt degen vdd}
foreach span $spans {
    set net [string range [lindex $span 0] 2 end]
    if {$net ni $nets} { lappend nets $net }
}
reach {*}$nets
foreach net {vss vdd} offset {3000 5000} {
    for {set x $offset} {$x < $right - 400} {incr x 4000} { spine $net $x }
}

set x 1000
foreach net [lsort -unique [lmap span $spans {string range [lindex $span 0] 2 end}]] {
    if {$net in {vss vdd}} continue
    set tracks 0
    foreach span $spans {
        if {[lindex $span 0] eq "b:$net" && [full $span]} { incr tracks }
    }
    if {$tracks > 1} {
        spine $net $x
        incr x 480
        if {$x > $right - 1000} { set x 1100 }
    }
}

# Single gate contacts of short devices are too small alone
foreach span $spans {
    lassign $span name layer y x1 x2
    if {$layer eq "m1" && $x2 - $x1 < 120} {
        set middle [expr {($x1 + $x2) / 2}]
        rect m1 [expr {$middle - 60}] [expr {$y - 23}] [expr {$middle + 60}] [expr {$y + 23}]
    }
}

# FLAT CELL AND PORTS
# The trim and pd pins end on the left edge and the bias lines on the right edge, on their
# highest and lowest m2 tracks. The supplies are named on the straps over the tail references,
# where the filter's straps must land: from the straps at the edges the block's own wiring
# drops 0.6 mV to the NMOS reference and 0.8 mV to the PMOS one at tt.
flatten bias
load bias
proc track_of {net end} {
    set ys {}
    foreach span $::spans {
        lassign $span name layer y x1 x2
        if {$name eq "b:$net" && $layer eq "m2" && [full $span]} { lappend ys $y }
    }
    lindex [lsort -integer $ys] $end
}
set index 1
foreach net {trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss} {
    switch $net {
        vdd { box values $left [expr {$y_vdd - 200}] [expr {$left + 400}] [expr {$y_vdd + 200}]; set layer metal4 }
        vss { box values $left [expr {$y_vss - 200}] [expr {$left + 400}] [expr {$y_vss + 200}]; set layer metal4 }
        default {
            if {[string match trim* $net] || $net eq "pd"} {
                set y [track_of $net end]
                box values $left [expr {$y - 40}] [expr {$left + 200}] [expr {$y + 40}]
            } else {
                set y [track_of $net 0]
                box values [expr {$right - 200}] [expr {$y - 40}] $right [expr {$y + 40}]
            }
            set layer metal2
        }
    }
    label $net c $layer
    port make $index
    incr index
}
file mkdir build/layout
cd build/layout
save bias
gds write bias.gds
quit -noprompt
