# SIZES
set node_cap {53.9 56.35}  ;# each of the two units a side of C1 and C2

source layout/primitives.tcl
source layout/ifcs.tcl

# NODE ARRAY
# One node's capacitors as a 2 x 2 array, P N over N P, on one m3 plane at vss. Each top plate
# is contacted by one strip along its edge at the middle gap. Magic counts m4 over a top plate
# as coupling to the bottom plate, which the kit's full contact would add to the node, so the
# strips stay narrow. The two diagonals cross once in the row gap and each side leaves
# downwards through an m5 riser, the array mirrored about its middle, P into N.
# Returns the risers' x (P, N), the height of the exits and the lowest edge of the plane.
proc bank {xc yc w l} {
    set plate_w [u $w]
    set plate_l [u $l]
    set top_y [expr {$yc + 600}]
    set bottom_y [expr {$yc - 600}]
    set x_left [expr {$xc - 120}]
    set x_right [expr {$xc + 120}]
    set lowest [expr {$bottom_y - $plate_l - 40}]
    rect m3 [expr {$x_left - $plate_w - 40}] $lowest [expr {$x_right + $plate_w + 40}] [expr {$top_y + $plate_l + 40}]
    foreach {x1 x2} [list [expr {$x_left - $plate_w}] $x_left $x_right [expr {$x_right + $plate_w}]] {
        foreach {y1 y2} [list $top_y [expr {$top_y + $plate_l}] [expr {$bottom_y - $plate_l}] $bottom_y] {
            rect mimcap $x1 $y1 $x2 $y2
        }
    }

    # strips, P at upper left and lower right
    set strip_left [expr {$x_left - 72}]
    set strip_right [expr {$x_right + 72}]
    foreach x [list $strip_left $strip_right] {
        foreach {y1 y2} [list $top_y [expr {$top_y + $plate_l}] [expr {$bottom_y - $plate_l}] $bottom_y] {
            rect mimcc [expr {$x - 32}] [expr {$y1 + 40}] [expr {$x + 32}] [expr {$y2 - 40}]
            rect m4 [expr {$x - 48}] [expr {$y1 + 24}] [expr {$x + 48}] [expr {$y2 - 24}]
        }
    }

    # CROSSING
    # P crosses in m5, which still gives it about 0.75 fF more to vss than N. The plane is cut
    # away under the crossing to keep that small.
    box values [expr {$xc - 600}] [expr {$yc - 520}] [expr {$xc + 600}] [expr {$yc + 520}]
    erase m3
    set y_high [expr {$yc + 300}]
    set y_low [expr {$yc - 300}]
    rect m4 [expr {$strip_left - 48}] $y_high [expr {$strip_left + 48}] [expr {$top_y + 24}]
    stack $strip_left $y_high 4 4
    rect m5 [expr {$strip_left - 160}] [expr {$y_low - 160}] [expr {$strip_left + 160}] [expr {$y_high + 160}]
    rect m5 [expr {$strip_left - 160}] [expr {$y_low - 160}] [expr {$strip_right + 160}] [expr {$y_low + 160}]
    stack $strip_right $y_low 4 4
    rect m4 [expr {$strip_right - 48}] [expr {$bottom_y - 24}] [expr {$strip_right + 48}] $y_low
    rect m4 [expr {$strip_right - 48}] [expr {$yc - 48}] [expr {$strip_right + 48}] [expr {$top_y + 24}]
    rect m4 [expr {$strip_left - 48}] [expr {$yc - 48}] [expr {$strip_right + 48}] [expr {$yc + 48}]
    rect m4 [expr {$strip_left - 48}] [expr {$bottom_y - 24}] [expr {$strip_left + 48}] [expr {$yc + 48}]

    # EXITS
    set y_exit [expr {$lowest - 400}]
    set riser_p [expr {$strip_right + 400}]
    set riser_n [expr {$strip_left - 400}]
    foreach {x riser} [list $strip_right $riser_p $strip_left $riser_n] {
        rect m4 [expr {$x - 48}] [expr {$y_exit - 48}] [expr {$x + 48}] [expr {$bottom_y - $plate_l + 24}]
        rect m4 [expr {min($x, $riser) - 48}] [expr {$y_exit - 48}] [expr {max($x, $riser) + 48}] [expr {$y_exit + 48}]
        stack $riser $y_exit 4 4
    }
    list $riser_p $riser_n $y_exit $lowest
}

# BLOCK
drc off
snap internal
set top core_work
load $top
set spans {}

# CELLS
# G5 and G6 side by side between the cells of n1 and the load termination, the row spread under
# the two arrays
lassign $node_cap w_cap l_cap
set bank_w [expr {2 * [u $w_cap] + 320}]  ;# plates, gap and the plane's margins
set bank_gap 1000
set right [expr {2 * $bank_w + $bank_gap}]
set cells {xg1 xg2 xg5 xg6 xg9}
set x 0
set tops {}
foreach cell $cells {
    lassign [ifcs $cell $x 0 ifcs_unit] start($cell) x_end tops_cell
    lappend tops $tops_cell
    if {$cell eq "xg1"} {
        set pitch [expr {max($x_end + 1300, ($right - $x_end) / 4)}]
    }
    incr x $pitch
}
set right [expr {max($right, $x_end + 400)}]

# CHANNEL
# Bias lines lowest, then each signal line between a vss and a vdd line, its partner between the
# same two in the other order.
set order {vbn vbp vcn vcp vss y1 vdd y2 vss:1 n1p vdd:1 n1n vss:2 nl2p vdd:2 nl2n vss:3}
set y [expr {[tcl::mathfunc::max {*}$tops] + 600}]
foreach net $order {
    set lines($net) $y
    incr y 320
}
set channel_top [expr {$y - 320 + 80}]

# TRUNKS
# The cells' outputs and inputs as wired in the schematic
array set ports {
    xg1 {y1 y1 y2 y2 p n1p n n1n}
    xg2 {y1 n1p y2 n1n p n1n n n1p}
    xg5 {y1 n1p y2 n1n p nl2p n nl2n}
    xg6 {y1 nl2p y2 nl2n p n1n n n1p}
    xg9 {y1 nl2p y2 nl2n p nl2n n nl2p}
}
foreach cell $cells {
    ifcs_trunks $cell $start($cell) [dict merge {vbn vbn vbp vbp vcn vcn vcp vcp vdd vdd vss vss} $ports($cell)]
}

# NODE CAPACITORS
# C1 over the left half and C2 over the right half. Both risers of a node go down to the depth
# of its lower line. The bottom plates reach the top vss line between the risers.
set yc [expr {$channel_top + 1400 + [u $l_cap] + 640}]
foreach {node xc} [list n1 [expr {$bank_w / 2}] nl2 [expr {$bank_w + $bank_gap + $bank_w / 2}]] {
    lassign [bank $xc $yc $w_cap $l_cap] riser_p riser_n y_exit lowest
    set low [expr {min($lines(${node}p), $lines(${node}n)) - 160}]
    foreach {x side} [list $riser_p p $riser_n n] {
        rect m5 [expr {$x - 160}] $low [expr {$x + 160}] [expr {$y_exit + 160}]
        stack $x $lines(${node}$side) 4 4
    }
    rect m3 [expr {$xc - 60}] [expr {$lines(vss:3) - 42}] [expr {$xc + 60}] [expr {$lowest + 200}]
    stack $xc $lines(vss:3) 3 3
}

# LINES
# y1 and y2 end past the input cell. Straps at the left join the shield lines of each supply.
set left -1200
foreach net [array names lines] {
    set end [expr {$net in {y1 y2} ? $start(xg2) - 400 : $right}]
    rect m4 $left [expr {$lines($net) - 80}] $end [expr {$lines($net) + 80}]
}
foreach {x net} {-300 vss -600 vdd} {
    set ys {}
    foreach key [array names lines] {
        if {[lindex [split $key :] 0] eq $net} {lappend ys $lines($key)}
    }
    foreach y $ys { stack $x $y 3 3 }
    set ys [lsort -integer $ys]
    rect m3 [expr {$x - 40}] [expr {[lindex $ys 0] - 42}] [expr {$x + 40}] [expr {[lindex $ys end] + 42}]
}

# FLAT CELL AND PORTS
# every port on its line at the left edge
flatten core
load core
set index 1
foreach net {y1 y2 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss} {
    box values $left [expr {$lines($net) - 80}] [expr {$left + 200}] [expr {$lines($net) + 80}]
    label $net c metal4
    port make $index
    incr index
}
file mkdir build/layout
cd build/layout
save core
gds write core.gds
quit -noprompt
