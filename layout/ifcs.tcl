# UNIT CELL
# The unit IFCS as in its schematic: total width, length and fingers, then the folding (rows of
# the tails and of the PMOS cascodes, and fingers per unit of each cascode pair).
array set ifcs_unit {
    in_n   {32 0.3 8}
    in_p   {36 0.55 6}
    cas_n  {16 0.3 4}
    cas_p  {96 0.35 16}
    tail_n {80 2 20}
    tail_p {192 2 24}
    rows_tail 2 rows_cas 1 unit_cas_n 1 unit_cas_p 4
}

# PATTERNS
# Units in the order A B B A A B .., so that both devices share one centroid. Where each half
# holds an even number of pairs the second half runs B A A B .., so that the row ends in one
# unit of each device and both see the same neighbour at the ends. Returns 1 for a B unit.
proc side_b {count k {swap 0}} {
    set flip [expr {$count % 8 == 0 && $k >= $count / 2}]
    expr {(($k + 1) / 2 + $swap + $flip) % 2}
}

# A pair with a common source, in units of two fingers with the source outside, so that every
# drain contact lies between two fingers of its own device. With n/2 odd the centroids stand a
# third of a unit apart.
proc pair_units {n source drain_a drain_b gate_a gate_b} {
    if {$n % 2} {error "pair_units: $n fingers a side is odd"}
    set parts {}
    for {set k 0} {$k < $n} {incr k} {
        if {[side_b $n $k]} {
            lappend parts [unit 2 $source $drain_b $gate_b]
        } else {
            lappend parts [unit 2 $source $drain_a $gate_a]
        }
    }
    chain {*}$parts
}

# A pair with no common net, as units each on its own diffusion (B first when swapped). Joined
# units would give B a shared contact where A has two ends.
proc islands {n size source_a drain_a source_b drain_b gate {swap 0}} {
    set count [expr {2 * $n / $size}]
    if {$count % 8} {error "islands: $count units end in the same device at both ends"}
    set tokens {}
    for {set k 0} {$k < $count} {incr k} {
        if {[side_b $count $k $swap]} {
            set part [unit $size $source_b $drain_b $gate]
        } else {
            set part [unit $size $source_a $drain_a $gate]
        }
        # units of odd size face the other way in the second half, as a mirror of the first
        if {$size % 2 && $k >= $count / 2} {set part [lreverse $part]}
        if {[llength $tokens]} {lappend tokens /}
        lappend tokens {*}$part
    }
    return $tokens
}

# centre of the first and last finger of a row whose gate is not a dummy's
proc gate_span {tokens l} {
    set x 0
    set first ""
    set last ""
    set index 0
    foreach token $tokens {
        if {$index % 2} {
            if {$token eq "/"} {
                incr x 120
            } else {
                set pitch [expr {[u $l] + 58}]
                if {[lindex $token 0] ne "="} {
                    if {$first eq ""} {set first [expr {$x + $pitch / 2}]}
                    set last [expr {$x + $pitch / 2}]
                }
                incr x $pitch
            }
        }
        incr index
    }
    list $first $last
}

# Both gate bars of an input row span the same fingers, so y1 and y2 carry equal m1.
proc even_bars {model w l xs yb tokens} {
    lassign [gate_span $tokens $l] first last
    set to_pad [expr {[string match p* $model] ? 64 : 55}]
    set pad_w [expr {max(29, ([u $l] - 8) / 2)}]
    foreach y [list [expr {$yb + [u $w] + $to_pad}] [expr {$yb - $to_pad}]] {
        rect m1 [expr {$xs + $first - $pad_w}] [expr {$y - 23}] [expr {$xs + $last + $pad_w}] [expr {$y + 23}]
    }
}

# A tap with an m2 line of its net over it. The lines at the wells' edges part the last bus of
# one row from the first of the next, which are a p-side net and an n-side one.
proc shielded_tap {key kind net x1 x2 y} {
    global spans
    tap $key $kind $net $x1 $x2 $y
    rect m2 [expr {$x1 - 40}] [expr {$y - 40}] [expr {$x2 + 40}] [expr {$y + 40}]
    lappend spans [list $key:$net m2 $y [expr {$x1 - 40}] [expr {$x2 + 40}]]
}

# IFCS
# From the bottom: the NMOS tail on the substrate, the NMOS pair and cascodes in an isolated
# p-well on sn, then the PMOS cascodes, pair and tail in one n-well at vdd. The sizes come from
# the array named after the cell, or from the one named by sizes.
# Every p-side device has the same fingers, contacts and ends as its n-side partner. The
# pairs' dummies sit on the common source, so the end units share their source as the inner
# ones do. The cascodes' gates are contacted at both ends, so the buses at the top and the
# bottom of their rows have the same gate bar beside them.
proc ifcs {cell x0 y0 {sizes ""}} {
    upvar #0 [expr {$sizes eq "" ? $cell : $sizes}] size
    foreach device {tail_n tail_p in_n in_p cas_n cas_p} {
        lassign $size($device) width length fingers
        set w($device) [expr {round(200.0 * $width / $fingers) / 200.0}]
        set l($device) $length
        set n($device) $fingers
    }
    set rows $size(rows_tail)
    set tail_n [unit [expr {$n(tail_n) / $rows}] vss sn {vbn t}]
    set tail_p [unit [expr {$n(tail_p) / $rows}] vdd sp {vbp t}]
    set in_n [chain [dummy sn] [pair_units $n(in_n) sn dn1 dn3 {y1 t} {y2 b}] [dummy sn]]
    set in_p [chain [dummy sp] [pair_units $n(in_p) sp dp2 dp4 {y1 t} {y2 b}] [dummy sp]]
    set cas_n [chain [dummy sn] [islands $n(cas_n) $size(unit_cas_n) dn1 n dn3 p {vcn tb}] [dummy sn]]
    set cas_p {}
    for {set r 0} {$r < $size(rows_cas)} {incr r} {
        set part [islands [expr {$n(cas_p) / $size(rows_cas)}] $size(unit_cas_p) dp2 n dp4 p {vcp tb} [expr {$r % 2}]]
        lappend cas_p [chain [dummy vdd] $part [dummy vdd]]
    }

    set xs [expr {$x0 + 400}]
    set xr $xs
    foreach {tokens device} [list $tail_n tail_n $tail_p tail_p [lindex $cas_p 0] cas_p $in_n in_n $in_p in_p $cas_n cas_n] {
        set xr [expr {max($xr, $xs + [width_of $tokens $l($device)])}]
    }
    set xe [expr {$xr + 400}]

    # NMOS TAIL
    set y [expr {$y0 + 100}]
    tap $cell p vss $xs $xr $y
    incr y 200
    for {set r 0} {$r < $rows} {incr r} {
        set y [strip $cell nfet_01v8 $w(tail_n) $l(tail_n) $xs $y $tail_n {vss -160 sn 160} $xr]
        incr y 320
    }
    incr y -120
    tap $cell p vss $xs $xr $y

    # ISOLATED P-WELL
    # A tap between the pair and its cascodes gives each row a tap on either side.
    set well_bottom [expr {$y + 200}]
    set y [expr {$well_bottom + 320}]
    shielded_tap $cell p sn $xs $xr $y
    incr y 200
    set yb $y
    set y [strip $cell nfet_01v8_lvt $w(in_n) $l(in_n) $xs $y $in_n {dn1 -240 sn 0 dn3 240} $xr]
    even_bars nfet_01v8_lvt $w(in_n) $l(in_n) $xs $yb $in_n
    incr y 200
    shielded_tap $cell p sn $xs $xr $y
    incr y 200
    set y [strip $cell nfet_01v8_lvt $w(cas_n) $l(cas_n) $xs $y $cas_n {dn1 -320 n -160 sn 0 p 160 dn3 320} $xr]
    incr y 200
    shielded_tap $cell p sn $xs $xr $y
    set well_top [expr {$y + 320}]
    box values $x0 $well_bottom $xe $well_top
    sky130::deep_nwell_draw

    # PMOS
    # An n-tap lies between every two rows, for latch-up and so that each row sees a tap on
    # either side.
    set rows_p {}
    foreach tokens $cas_p {
        lappend rows_p cas_p $tokens {dp2 -400 n -200 vdd 0 p 200 dp4 400} pfet_01v8_lvt
    }
    lappend rows_p in_p $in_p {dp2 -200 sp 0 dp4 200} pfet_01v8_lvt
    for {set r 0} {$r < $rows} {incr r} {
        lappend rows_p tail_p $tail_p {vdd -200 sp 200} pfet_01v8
    }
    set y [expr {$well_top + 200}]
    shielded_tap $cell n vdd $xs $xr $y
    foreach {device tokens buses model} $rows_p {
        set yb [expr {$y + 200}]
        set y [strip $cell $model $w($device) $l($device) $xs $yb $tokens $buses $xr]
        if {$device eq "in_p"} {even_bars $model $w($device) $l($device) $xs $yb $tokens}
        incr y 200
        shielded_tap $cell n vdd $xs $xr $y
    }
    rect nwell [expr {$x0 - 80}] [expr {$well_top - 100}] [expr {$xe + 80}] [expr {$y + 120}]
    return [list $xs $xe [expr {$y + 120}]]
}

# TRUNKS
# The m3 trunks of a cell drawn by ifcs, from its left edge at start, each taken to the line of
# the net that ports maps it to (a dict of cell net to line). Each side of a pair has a shield or
# its partner on either hand, and the supplies and sn and sp have a trunk on each side of their
# pairs, so the order mirrors itself around every pair. The trunks of each pair in pairs run over
# the same height.
proc ifcs_trunks {cell start ports {pairs {y1 y2 dn1 dn3 dp2 dp4 n p}}} {
    set order {vss y1 y2 vss vcn vbn sn dn1 dn3 sn sp dp2 dp4 sp vbp vcp vdd n p vdd}
    set x [expr {$start + 300}]
    foreach net $order {
        set line [expr {[dict exists $ports $net] ? [dict get $ports $net] : ""}]
        if {$net in $pairs} {
            set at($net) $x
            set to($net) $line
        } else {
            trunk $cell:$net $x $line
        }
        incr x 200
    }
    foreach {a b} $pairs {
        trunk_pair $cell:$a $at($a) $to($a) $cell:$b $at($b) $to($b)
    }
}
