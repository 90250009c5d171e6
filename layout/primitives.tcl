# Internal units of 5 nm throughout
proc u {microns} {expr {round($microns * 200)}}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc crect {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# VIAS
array set landing {
    1 {m1 36 36 m2 36 36}
    2 {m2 28 38 m3 38 38}
    3 {m3 42 42 m4 40 40}
    4 {m4 118 118 m5 160 160}
}
array set cut {1 {via1 26} 2 {via2 28} 3 {via3 32} 4 {via4 118}}

# The m1 landing of via1 is long along its wire: "v" on a contact's stripe, "h" on a bar or tap.
proc stack {x y from to {along h}} {
    global landing cut
    for {set level $from} {$level <= $to} {incr level} {
        foreach {layer w h} $landing($level) {
            if {$layer eq "m1"} {lassign [expr {$along eq "h" ? {36 26} : {26 36}}] w h}
            crect $layer $x $y $w $h
        }
    }
    for {set level $from} {$level <= $to} {incr level} {
        lassign $cut($level) layer half
        crect $layer $x $y $half $half
    }
}

# FINGERS
# One kit device of one finger for each model, size and side of its gate contact (t, b, or tb
# for both). Returns the cell and the height of its gate's lower edge over the cell origin.
array set gate_type {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt}

proc finger {model w l side} {
    global fingers gate_type top
    set name [string map {. p} "f_${model}_${w}_${l}_$side"]
    if {![info exists fingers($name)]} {
        cellname create $name
        load $name
        sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $w l $l nf 1 guard 0 topc [expr {$side in {t tb}}] botc [expr {$side in {b tb}}]]]
        box values -100000 -100000 100000 100000
        select clear
        select area $gate_type($model)
        set fingers($name) [lindex [select bbox] 1]
        select clear
        load $top
    }
    return [list $name $fingers($name)]
}

# STRIPS
# Tokens alternate the net of a contact and a finger. A finger is {gate side}, {= side} for a
# dummy tied to its contacts, or / for a break in the diffusion. Every contact takes a via to the
# m2 bus of its net, and each gate net gets an m1 bar over its gate contacts. Buses lie over the
# diffusion, or under the strip where it is too narrow. Returns the top edge of the gates.
proc strip {key model w l x0 yb tokens buses xr {below 0}} {
    global spans
    set wi [u $w]
    set li [u $l]
    # contact to contact over one gate, and gate edge to gate contact, as the kit draws them
    set pitch [expr {$li + 58}]
    set to_pad [expr {[string match p* $model] ? 64 : 55}]
    set pad_w [expr {max(29, ($li - 8) / 2)}]
    set yc [expr {$yb + $wi / 2}]
    set top_pad [expr {$yb + $wi + $to_pad}]
    set bottom_pad [expr {$yb - $to_pad}]
    set x $x0
    set contacts {}
    set bars [dict create]
    set index 0
    foreach token $tokens {
        if {$index % 2 == 0} {
            lappend contacts [list $x $token]
        } elseif {$token eq "/"} {
            # 0.6 um from contact to contact keeps the two diffusions apart
            incr x 120
        } else {
            lassign $token gate side
            set xf [expr {$x + $pitch / 2}]
            lassign [finger $model $w $l $side] cell gate_y
            getcell $cell child 0 0 parent $xf [expr {$yb - $gate_y}]
            set pad [expr {$side eq "t" ? $top_pad : $bottom_pad}]
            if {$gate eq "="} {
                # tie the dummy's gate to its outer contact
                set outer [expr {$index == 1 ? $x : $x + $pitch}]
                rect m1 [expr {min($xf, $outer) - 23}] [expr {$pad - 23}] [expr {max($xf, $outer) + 23}] [expr {$pad + 23}]
                rect m1 [expr {$outer - 23}] [expr {min($pad, $yb) - 23}] [expr {$outer + 23}] [expr {max($pad, $yb + $wi) + 23}]
            } else {
                foreach end [expr {$side eq "tb" ? {t b} : $side}] { dict lappend bars "$gate $end" $xf }
            }
            incr x $pitch
        }
        incr index
    }
    set xl [expr {$x0 - 40}]
    set xr [expr {max($xr, $x + 40)}]
    foreach {net offset} $buses {
        set y [expr {$yc + $offset}]
        rect m2 $xl [expr {$y - 40}] $xr [expr {$y + 40}]
        lappend spans [list $key:$net m2 $y $xl $xr]
    }
    set lowest [expr {min($yb, $yc + [tcl::mathfunc::min 0 {*}[dict values $buses]] - 40)}]
    foreach contact $contacts {
        lassign $contact xc net
        if {![dict exists $buses $net]} {error "$key: no bus for $net"}
        if {$below} {rect m1 [expr {$xc - 23}] $lowest [expr {$xc + 23}] $yb}
        stack $xc [expr {$yc + [dict get $buses $net]}] 1 1 v
    }
    dict for {gate xs} $bars {
        lassign $gate net side
        set y [expr {$side eq "t" ? $top_pad : $bottom_pad}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad_w}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad_w}]
        rect m1 $x1 [expr {$y - 23}] $x2 [expr {$y + 23}]
        lappend spans [list $key:$net m1 $y $x1 $x2]
    }
    return [expr {$yb + $wi}]
}

# PATTERNS
# A pair with a common source: the drains alternate in pairs of fingers (A BB AA .. A),
# so both devices of an even finger count share one centroid.
proc shared {n source drain_a drain_b gate_a gate_b} {
    set tokens {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        if {$i % 2} {
            lappend tokens $source
        } else {
            lappend tokens [expr {($i / 2) % 2 ? $drain_b : $drain_a}]
        }
        lappend tokens [expr {(($i + 1) / 2) % 2 ? $gate_b : $gate_a}]
    }
    lappend tokens [expr {$n % 2 ? $drain_b : $drain_a}]
}

# a unit of fingers with the source outside
proc unit {fingers source drain gate} {
    set tokens [list $source]
    for {set i 0} {$i < $fingers} {incr i} { lappend tokens $gate [expr {$i % 2 ? $source : $drain}] }
    return $tokens
}

# two units share their outer contact where the nets agree, else a break parts them
proc chain {args} {
    set tokens {}
    foreach part $args {
        if {![llength $tokens]} {
            set tokens $part
        } elseif {[lindex $tokens end] eq [lindex $part 0]} {
            lappend tokens {*}[lrange $part 1 end]
        } else {
            lappend tokens / {*}$part
        }
    }
    return $tokens
}

# a pair with no common net, as units in the order A B B A (B A A B when swapped)
proc apart {n size source_a drain_a source_b drain_b gate {swap 0}} {
    set parts {}
    for {set k 0} {$k < 2 * $n / $size} {incr k} {
        if {(($k + 1) / 2 + $swap) % 2} {
            lappend parts [unit $size $source_b $drain_b $gate]
        } else {
            lappend parts [unit $size $source_a $drain_a $gate]
        }
    }
    chain {*}$parts
}

proc dummy {net} { list $net {= t} $net }

proc width_of {tokens l} {
    set x 0
    set index 0
    foreach token $tokens {
        if {$index % 2} { incr x [expr {$token eq "/" ? 120 : [u $l] + 58}] }
        incr index
    }
    return $x
}

# TAPS
proc tap {key kind net x1 x2 y} {
    global spans
    lassign [expr {$kind eq "p" ? {psc psd} : {nsc nsd}}] contact diffusion
    rect $diffusion [expr {$x1 - 24}] [expr {$y - 17}] [expr {$x2 + 24}] [expr {$y + 17}]
    rect li [expr {$x1 - 16}] [expr {$y - 17}] [expr {$x2 + 16}] [expr {$y + 17}]
    rect m1 [expr {$x1 - 12}] [expr {$y - 23}] [expr {$x2 + 12}] [expr {$y + 23}]
    rect $contact $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect mcon $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    lappend spans [list $key:$net m1 $y $x1 $x2]
}

# TRUNKS
# A vertical m3 line takes every span of its net that it crosses, and may go on to a line of
# the channel.
proc trunk {key x {line ""}} {
    global spans lines
    set ys {}
    foreach span $spans {
        lassign $span name layer y x1 x2
        if {$name ne $key || $x < $x1 || $x > $x2} continue
        switch $layer {
            m1 { stack $x $y 1 2 }
            m2 { stack $x $y 2 2 }
            m4 { stack $x $y 3 3 }
        }
        lappend ys $y
    }
    if {$line ne ""} {
        stack $x $lines($line) 3 3
        lappend ys $lines($line)
    }
    if {[llength $ys] < 2} {error "trunk $key at $x meets [llength $ys] spans"}
    set ys [lsort -integer $ys]
    rect m3 [expr {$x - 40}] [expr {[lindex $ys 0] - 42}] [expr {$x + 40}] [expr {[lindex $ys end] + 42}]
}

# lowest and highest span of a net that a trunk at x would take
proc reach {key x {line ""}} {
    global spans lines
    set ys {}
    foreach span $spans {
        lassign $span name layer y x1 x2
        if {$name eq $key && $x >= $x1 && $x <= $x2} {lappend ys $y}
    }
    if {$line ne ""} {lappend ys $lines($line)}
    list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Trunks of the two sides of a pair run over the same height, so each crosses the same rows and
# lines. The shorter one goes on past its last via.
proc trunk_pair {key_a x_a line_a key_b x_b line_b} {
    trunk $key_a $x_a $line_a
    trunk $key_b $x_b $line_b
    lassign [reach $key_a $x_a $line_a] low_a high_a
    lassign [reach $key_b $x_b $line_b] low_b high_b
    set low [expr {min($low_a, $low_b) - 42}]
    set high [expr {max($high_a, $high_b) + 42}]
    foreach x [list $x_a $x_b] { rect m3 [expr {$x - 40}] $low [expr {$x + 40}] $high }
}

# KIT CELLS
# A device of the kit drawn once into a cell of its own, for placing.
# In the kit's MIM arrays each bottom-plate contact lies right of its unit, so a top plate's
# centre is 0.73 um left of the unit's pitch.
set plate_shift 146

proc kit_cell {name device params} {
    global top made
    if {![info exists made($name)]} {
        set made($name) 1
        load $name
        sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
        load $top
    }
    return $name
}

