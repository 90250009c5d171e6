# SIZES
# Every device as in its schematic: total width, length and fingers. The unit cell (xg3) takes
# the sizes of layout/ifcs.tcl.
array set xg4 {
    in_n   {128 0.3 32}
    in_p   {144 0.55 24}
    cas_n  {64 0.3 16}
    cas_p  {384 0.35 64}
    tail_n {320 2 80}
    tail_p {768 2 96}
}
array set cm {
    pair   {24 0.5 6}
    tail   {8 1 4}
    load_p {6 1 2}
    out_p  {24 1 8}
    load_n {1 1 1}
    out_n  {4 1 4}
    res    {0.35 280}
    cap    {5 5}
}
set bank_cap {16.3 16.3}
set lead_w 5.73
set lead_l 2.0  ;# phase-compensation resistor in series with each bank

# FOLDING
# rows of the tails and of the PMOS cascode pair, fingers per unit of a cascode pair,
# and segments of each sense resistor
array set xg4 {rows_tail 4 rows_cas 2 unit_cas_n 4 unit_cas_p 8}
set segments 14

source layout/primitives.tcl
source layout/ifcs.tcl

# CMFB
# From the bottom: the PMOS loads in an n-well at vdd, the error pair in an isolated p-well on tc,
# the NMOS tail and mirrors on the substrate, then the sense resistors and bypass capacitors.
proc cmfb {cell x0 y0 ports} {
    global cm segments spans plate_shift
    foreach device {pair tail load_p out_p load_n out_n} {
        lassign $cm($device) width length fingers
        set w($device) [expr {round(200.0 * $width / $fingers) / 200.0}]
        set l($device) $length
        set n($device) $fingers
    }
    set out_p [chain [dummy vdd] [pair_units $n(out_p) vdd p n {da t} {da b}] [list vdd {= b} vdd]]
    set load_p [chain [dummy vdd] [shared $n(load_p) vdd da db {da t} {db b}] [unit $n(load_p) vdd dn {db b}] [dummy vdd]]
    set pair [chain [dummy tc] [shared $n(pair) tc da db {vcm t} {s b}] [dummy tc]]
    set tail [unit $n(tail) vss tc {vbc t}]
    set out_n [chain [dummy vss] [pair_units $n(out_n) vss p n {dn t} {dn t}] [list vss {dn t} dn] [dummy vss]]

    set xs [expr {$x0 + 400}]
    set xr $xs
    foreach {tokens device} [list $out_p out_p $load_p load_p $pair pair $tail tail $out_n out_n] {
        set xr [expr {max($xr, $xs + [width_of $tokens $l($device)])}]
    }
    lassign $cm(res) w_res l_res
    lassign $cm(cap) w_cap l_cap
    set count [expr {2 * $segments}]
    set pitch_res [expr {[u $w_res] + 96}]
    set pitch_cap [expr {[u $w_cap] + 612}]
    set xcap [expr {$xs + $count * $pitch_res + 2000}]
    set xe [expr {max($xr, $xcap + $pitch_cap + 200) + 400}]

    # PMOS LOADS
    set y [expr {$y0 + 120}]
    tap $cell n vdd $xs $xr $y

    # A vdd line below the output row stands where the loads' vdd bus stands above it, so that
    # out_p's p bus and n bus face the same metal.
    set y_shield [expr {$y - 290}]
    rect m2 [expr {$xs - 40}] [expr {$y_shield - 40}] $xr [expr {$y_shield + 40}]
    lappend spans [list $cell:vdd m2 $y_shield [expr {$xs - 40}] $xr]
    incr y 200
    # The p units take their gates from the bar above, the n units from the bar below, and both
    # bars span the row, so the row turned half round reads the same with p and n exchanged.
    set yb $y
    set y [strip $cell pfet_01v8_lvt $w(out_p) $l(out_p) $xs $y $out_p {p -180 vdd 0 n 180} $xr]
    even_bars pfet_01v8_lvt $w(out_p) $l(out_p) $xs $yb $out_p
    lassign [gate_span $out_p $l(out_p)] first last
    lappend spans [list $cell:da m1 [expr {$yb - 64}] [expr {$xs + $first}] [expr {$xs + $last}]]
    incr y 200
    tap $cell n vdd $xs $xr $y
    incr y 200
    set y [strip $cell pfet_01v8_lvt $w(load_p) $l(load_p) $xs $y $load_p {vdd -210 da -70 dn 70 db 210} $xr]
    incr y 200
    tap $cell n vdd $xs $xr $y

    # ISOLATED P-WELL
    set well_bottom [expr {$y + 400}]
    rect nwell [expr {$x0 - 80}] $y0 [expr {$xe + 80}] [expr {$well_bottom + 100}]
    set y [expr {$well_bottom + 320}]
    tap $cell p tc $xs $xr $y
    incr y 200
    set y [strip $cell nfet_01v8_lvt $w(pair) $l(pair) $xs $y $pair {da -240 tc 0 db 240} $xr]
    incr y 200
    tap $cell p tc $xs $xr $y
    set well_top [expr {$y + 320}]
    box values $x0 $well_bottom $xe $well_top
    sky130::deep_nwell_draw

    # NMOS TAIL AND MIRRORS
    set y [expr {$well_top + 200}]
    tap $cell p vss $xs $xr $y
    incr y 200
    set y [strip $cell nfet_01v8 $w(tail) $l(tail) $xs $y $tail {vss -90 tc 90} $xr]
    # The buses lie below the narrow row, p and n each between two vss buses.
    incr y 1120
    set y [strip $cell nfet_01v8 $w(out_n) $l(out_n) $xs $y $out_n {vss -200 p -340 vss:1 -480 n -620 vss:2 -760 dn -900} $xr 1]
    set spans [lmap span $spans {
        if {[lindex $span 0] in [list $cell:vss:1 $cell:vss:2]} {lset span 0 $cell:vss}
        set span
    }]
    incr y 200
    tap $cell p vss $xs $xr $y

    # SENSE RESISTORS
    # Segments in the order A B B A. Neighbours are linked in m1, the others in m2 over them.
    set body [expr {[u [expr {$l_res / $segments - 0.16}]] / 2}]
    set bus_y [expr {$y + 200}]
    set yr [expr {$bus_y + 400 + $body + 432}]
    set name [kit_cell res_sense res_high_po_[string map {. p} [format %.2f $w_res]] \
        [list w $w_res l [expr {$l_res / $segments}] nx $count guard 0]]
    getcell $name child 0 0 parent [expr {$xs + ($count - 1) * $pitch_res / 2}] $yr
    set order {a {} b {}}
    for {set i 0} {$i < $count} {incr i} { dict lappend order [expr {(($i + 1) / 2) % 2 ? "b" : "a"}] $i }
    dict for {resistor segment} $order {
        for {set k 0} {$k < [llength $segment] - 1} {incr k} {
            set i [lindex $segment $k]
            set j [lindex $segment [expr {$k + 1}]]
            set side [expr {$k % 2 ? -1 : 1}]
            set xi [expr {$xs + $i * $pitch_res}]
            set xj [expr {$xs + $j * $pitch_res}]
            if {$j - $i == 1} {
                set y [expr {$yr + $side * ($body + 350)}]
                rect m1 [expr {$xi - 25}] [expr {$y - 40}] [expr {$xj + 25}] [expr {$y + 40}]
            } else {
                set y [expr {$yr + $side * ($body + 120)}]
                stack $xi $y 1 1 v
                stack $xj $y 1 1 v
                rect m2 [expr {$xi - 36}] [expr {$y - 36}] [expr {$xj + 36}] [expr {$y + 36}]
            }
        }
    }
    set last [expr {$count - 1}]
    set y [expr {$yr - $body - 350}]
    rect m1 [expr {$xs + ($last - 1) * $pitch_res - 25}] [expr {$y - 40}] [expr {$xs + $last * $pitch_res + 25}] [expr {$y + 40}]
    set pad_bottom [expr {$yr - $body - 426}]
    foreach {net i y} [list p 0 [expr {$bus_y + 140}] n 1 [expr {$bus_y + 280}] s $last [expr {$bus_y + 420}]] {
        set x [expr {$xs + $i * $pitch_res}]
        rect m1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] $pad_bottom
        stack $x $y 1 1 v
        rect m2 [expr {$xs - 40}] [expr {$y - 40}] $xe [expr {$y + 40}]
        lappend spans [list $cell:$net m2 $y [expr {$xs - 40}] $xe]
    }
    # a second s bus below p, so that the p and n buses each lie beside one s bus
    rect m2 [expr {$xs - 40}] [expr {$bus_y - 40}] $xe [expr {$bus_y + 40}]
    lappend spans [list $cell:s m2 $bus_y [expr {$xs - 40}] $xe]

    # BYPASS CAPACITORS
    # The top plates reach their trunks through m4 tabs that clear the bottom plate. A tab ends at
    # the edge of the plate's contact, since m4 painted over that contact would take its place.
    set half_bottom [expr {[u $l_cap] / 2 + 40}]
    set ycap [expr {$bus_y + 1200 + $half_bottom}]
    set name [kit_cell cap_bypass cap_mim_m3_1 [list w $w_cap l $l_cap nx 2 ny 1 tconnect 0]]
    getcell $name child 0 0 parent $xcap $ycap
    rect m3 [expr {$xcap - 120}] [expr {$ycap - $half_bottom}] [expr {$xcap + 120}] [expr {$ycap + $half_bottom}]
    lappend spans [list $cell:s m3 $ycap [expr {$xcap - 120}] [expr {$xcap + 120}]]
    foreach {net offset} [list p [expr {-$pitch_cap / 2 - $plate_shift}] n [expr {$pitch_cap / 2 - $plate_shift}]] {
        set x [expr {$xcap + $offset}]
        set y [expr {$ycap - $half_bottom - 300}]
        rect m4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$ycap - $half_bottom + 80}]
        lappend spans [list $cell:$net m4 $y [expr {$x - 40}] [expr {$x + 40}]]
        trunk $cell:$net $x
    }
    trunk $cell:s $xcap

    # TRUNKS
    # The gate nets come first, where every bar of theirs spans.
    set x [expr {$xs + 600}]
    foreach net {da vbc db vcm s dn tc vss p n vss vdd} {
        trunk $cell:$net $x [expr {[dict exists $ports $net] ? [dict get $ports $net] : ""}]
        set at($net) $x
        incr x 200
    }
    if {[string match cm:a_* [dict get $ports p]]} {
        cross_alike $at(n) [dict get $ports n] [dict get $ports p]
    }
    return $xe
}

# BLOCK
drc off
snap internal
set top gyrator_work
load $top
set spans {}

# INNER NODE CAPACITORS
# One array of the kit in rows P N N P over N P P N. Its bottom plates are joined into one m3
# plane at vss. The top plates (bc_p, bc_n) leave through m4 tabs from the edge of their contacts
# to an outer m4 line and an inner m5 line on each side of the array. bc_p takes the outer line
# above and the inner one below, bc_n the other two, so both sides carry the same wiring.
lassign $bank_cap w_bank l_bank
set pitch_x [expr {[u $w_bank] + 612}]
set pitch_y [expr {[u $l_bank] + 320}]
set xa [expr {2 * $pitch_x + 1200}]
set ya [expr {$pitch_y + 1400}]
set name [kit_cell cap_bank cap_mim_m3_1 [list w $w_bank l $l_bank nx 4 ny 2 bconnect 1 tconnect 0]]
getcell $name child 0 0 parent $xa $ya
set plane_left [expr {$xa - 2 * $pitch_x}]
set plane_right [expr {$xa + 2 * $pitch_x}]
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$plane_left + ($column + 1) * $pitch_x}]
    rect m3 [expr {$x - 120}] [expr {$ya - $pitch_y + 120}] [expr {$x + 120}] [expr {$ya + $pitch_y - 120}]
}
rect m3 [expr {$plane_left + 120}] [expr {$ya - 120}] [expr {$plane_right - 120}] [expr {$ya + 120}]
set line_inner [expr {$pitch_y - 120 + 400}]
set line_outer [expr {$line_inner + 800}]
set left_p [expr {$plane_left - 600}]
set right_n [expr {2 * $xa - 2 * $plate_shift - $left_p}]  ;# mirror of left_p about the plates
proc plate_x {column} {
    global xa pitch_x plate_shift
    expr {round($xa + ($column - 1.5) * $pitch_x) - $plate_shift}
}

foreach {side order outer} {1 {p n n p} p -1 {n p p n} n} {
    set y_row [expr {$ya + $side * $pitch_y / 2}]
    set ends {p {} n {}}
    foreach net $order column {0 1 2 3} {
        set x [plate_x $column]
        set reach [expr {$ya + $side * ($net eq $outer ? $line_outer : $line_inner)}]
        set half [expr {$net eq $outer ? 100 : 120}]
        set edge [expr {$y_row + $side * ([u $l_bank] / 2 - 40)}]
        rect m4 [expr {$x - $half}] [expr {min($edge, $reach)}] [expr {$x + $half}] [expr {max($edge, $reach)}]
        if {$net ne $outer} {stack $x $reach 4 4}
        dict lappend ends $net $x
    }
    set inner [expr {$outer eq "p" ? "n" : "p"}]
    set from [expr {$outer eq "p" ? $left_p : [tcl::mathfunc::min {*}[dict get $ends n]]}]
    set to [expr {$outer eq "p" ? [tcl::mathfunc::max {*}[dict get $ends p]] : $right_n}]
    set y [expr {$ya + $side * $line_outer}]
    rect m4 [expr {$from - 100}] [expr {$y - 100}] [expr {$to + 100}] [expr {$y + 100}]
    set from [expr {$inner eq "p" ? $left_p : [tcl::mathfunc::min {*}[dict get $ends n]]}]
    set to [expr {$inner eq "p" ? [tcl::mathfunc::max {*}[dict get $ends p]] : $right_n}]
    set y [expr {$ya + $side * $line_inner}]
    rect m5 [expr {$from - 160}] [expr {$y - 160}] [expr {$to + 160}] [expr {$y + 160}]
}
# joins of the two sides, each from an outer line to an inner one
foreach {x upper lower} [list $left_p $line_outer $line_inner $right_n $line_inner $line_outer] {
    set y_top [expr {$ya + $upper}]
    set y_bottom [expr {$ya - $lower}]
    if {$upper == $line_outer} {stack $x $y_top 4 4} else {stack $x $y_bottom 4 4}
    rect m5 [expr {$x - 160}] [expr {$y_bottom - 160}] [expr {$x + 160}] [expr {$y_top + 160}]
}
set caps_top [expr {$ya + $line_outer + 100}]

# GYRATOR CELLS
# Room below the cells for the series resistors, whose heads are 0.43 um each beyond the body
set head [expr {[u [expr {$lead_l - 0.16}]] / 2 + 215}]
set y_res [expr {$caps_top + 300 + $head + 220}]
set y_cells [expr {$y_res + $head + 620}]
lassign [ifcs xg3 0 $y_cells ifcs_unit] xs3 xe3 top3
lassign [ifcs xg4 [expr {$xe3 + 1600}] $y_cells] xs4 xe4 top4

# CHANNEL
# The cells below reach the lower group of m4 lines and the CMFBs above reach the upper group,
# so no two trunks meet in the channel. Each signal line lies between a vss and a vdd line, its
# partner between the same two in the other order, so both sides see the same neighbours and
# the outer node never runs beside the inner one.
set lower_lines {vss b_p vdd b_n vss:1 a_p vdd:1 a_n vss:2 vbn vbp vcn vcp}
set upper_lines {cm:vss cm:a_p cm:vdd cm:a_n cm:vss:1 cm:b_p cm:vdd:1 cm:b_n cm:vss:2 vbc vcm}
set y [expr {max($top3, $top4) + 600}]
foreach net [concat $lower_lines $upper_lines] {
    set lines($net) $y
    incr y 320
}
set channel_top $y
set right [expr {max($xe4, $right_n + 400)}]

# Straps at the left join each net's lines in both groups. The two sides of a node lie between
# the same straps.
set x -400
foreach net {vss a_p a_n vss b_p b_n vss vdd} {
    set ys {}
    foreach key [array names lines] {
        if {[lindex [split [string map {cm: ""} $key] :] 0] eq $net} {lappend ys $lines($key)}
    }
    foreach y $ys { stack $x $y 3 3 }
    set ys [lsort -integer $ys]
    rect m3 [expr {$x - 40}] [expr {[lindex $ys 0] - 42}] [expr {$x + 40}] [expr {[lindex $ys end] + 42}]
    incr x -200
}

# Trunks of a node's two sides lie side by side between shields: the inputs left, the outputs right.
set ports3 {y1 a_p y2 a_n p b_p n b_n vbn vbn vbp vbp vcn vcn vcp vcp vdd vdd vss vss}
set ports4 {y1 b_p y2 b_n p a_n n a_p vbn vbn vbp vbp vcn vcn vcp vcp vdd vdd vss vss}
# A trunk that ends at the nearer of two partner lines goes on to the other, so both sides
# cross the same lines. The inner node's trunks stop at their own lines, because the b_p lead
# riser already crosses the vdd line that the longer b_n trunks cross.
proc cross_alike {x near far} {
    global lines
    set y1 [expr {min($lines($near), $lines($far)) - 42}]
    set y2 [expr {max($lines($near), $lines($far)) + 42}]
    rect m3 [expr {$x - 40}] $y1 [expr {$x + 40}] $y2
}

ifcs_trunks xg3 $xs3 $ports3 {y1 y2 dn1 dn3 dp2 dp4}
ifcs_trunks xg4 $xs4 $ports4 {dn1 dn3 dp2 dp4 n p}

# LEAD RESISTORS
# Both sides rise in m5 over the quad cell, clear of its trunks, so they cross the same rows.
# Each series resistor sits below the cells, between its capacitor line and its riser.
set name [kit_cell res_lead res_high_po_[string map {. p} [format %.2f $lead_w]] \
    [list w $lead_w l $lead_l nx 1 guard 0]]
set riser_p [expr {$xs4 + 5000}]
set riser_n [expr {$xs4 + 7000}]
set top_riser [expr {max($lines(b_p), $lines(b_n))}]  ;# both risers cross the same channel lines
foreach {riser line reach} [list $riser_p $lines(b_p) [expr {$ya + $line_outer}] $riser_n $lines(b_n) [expr {$ya + $line_inner}]] {
    getcell $name child 0 0 parent $riser $y_res
    set low [expr {$y_res - $head}]
    set high [expr {$y_res + $head}]
    stack $riser $low 1 4
    stack $riser $high 1 4
    crect m3 $riser $low 60 60
    crect m3 $riser $high 60 60
    if {$reach == $ya + $line_outer} {stack $riser $reach 4 4}
    stack $riser $line 4 4
    rect m5 [expr {$riser - 160}] $reach [expr {$riser + 160}] $low
    rect m5 [expr {$riser - 160}] $high [expr {$riser + 160}] $top_riser
    crect m5 $riser $top_riser 160 160
}

# The capacitors' vss joins the first tap of xg3 midway between a bc_p and a bc_n tab, so it
# loads neither side more.
set x [expr {([plate_x 0] + [plate_x 1]) / 2}]
set y [expr {$y_cells + 100}]
stack $x $y 1 2
rect m3 [expr {$x - 60}] [expr {$ya + $pitch_y - 200}] [expr {$x + 60}] [expr {$y + 42}]

# COMMON MODE
set x_cm [cmfb xcma 0 [expr {$channel_top + 600}] {p cm:a_p n cm:a_n vcm vcm vbc vbc vdd cm:vdd:1 vss cm:vss:2}]
set x_cm [cmfb xcmb [expr {$x_cm + 1600}] [expr {$channel_top + 600}] {p cm:b_p n cm:b_n vcm vcm vbc vbc vdd cm:vdd:1 vss cm:vss:2}]
set right [expr {max($right, $x_cm)}]

foreach net [array names lines] {
    set y $lines($net)
    rect m4 -2000 [expr {$y - 80}] $right [expr {$y + 80}]
}

# FLAT CELL AND PORTS
flatten gyrator
load gyrator
set index 1
foreach net {a_p a_n vbn vbp vcn vcp vbc vcm vdd vss} {
    box values -2000 [expr {$lines($net) - 80}] -1800 [expr {$lines($net) + 80}]
    label $net c metal4
    port make $index
    incr index
}
file mkdir build/layout
cd build/layout
save gyrator
gds write gyrator.gds
quit -noprompt
