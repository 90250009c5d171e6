# SIZES
# Every device as in its schematic: total width, length and fingers.
array set buffer {
    enable   {40 0.5 8}
    follower {30 0.5 6}
    clamp    {1 0.5 1}
    sink     {80 1 40}
}
set divider_cap {31.47 31.47}
set bias_res {0.35 200}
set segments 5
set sink_rows 2

source layout/primitives.tcl
set gate_type(nfet_03v3_nvt) nnfet

# FLOOR PLAN
# The n half is the p half mirrored about x = 0, drawn once as io_half. Nets that both halves
# share run on full-width m4 lines in a channel between the divider below and the followers
# above, and a side's own net reaches its line through a via placed in the top cell.
# Each signal line lies between two vss lines, and the risers of y1 and y2 (and the trunks of
# nl2p and nl2n) are equally long, so both sides cross the same lines.
set channel_y 14300
set line_order {vss:0 y1 vss:1 y2 vss:2 vcm vss:3 pd vbs vdd vss:4 nl2n vss:5 nl2p vss:6}
set y $channel_y
foreach net $line_order {
    set lines($net) $y
    incr y 320
}
set channel_top [expr {$y - 240}]
set edge 9000  ;# half width of the block

drc off
snap internal
set top io_half
load $top
set spans {}

# DIVIDER
# Each side's series capacitor stands under its shunt capacitor, and the n side is the mirror
# image, so a linear gradient in either direction moves both sides' ratios alike. The units are
# flipped to put their bottom-plate contacts on the outer edge, away from the resistors.
lassign $divider_cap w_cap l_cap
set half_plate [expr {[u $l_cap] / 2 - 40}]  ;# edge of the top plate's contact
set x_cap -5200
set y_series 3700
set y_shunt [expr {$y_series + [u $l_cap] + 320}]
set name [kit_cell cap_divider cap_mim_m3_1 [list w $w_cap l $l_cap nx 1 ny 1 tconnect 0 bconnect 0]]
getcell $name h child 0 0 parent $x_cap $y_series
getcell $name h child 0 0 parent $x_cap $y_shunt
set plate_inner [expr {$x_cap + [u $w_cap] / 2 + 106}]  ;# inner edge of the top plate's m4
set strip_x [expr {$x_cap - [u $w_cap] / 2 - 134}]  ;# centre of the bottom-plate contact strip

# top plates joined across the gap, and the shunt plate's tab to its m5 riser
rect m4 [expr {$x_cap - 600}] [expr {$y_series + $half_plate}] [expr {$x_cap + 600}] [expr {$y_shunt - $half_plate}]
set y_riser 13800
rect m4 [expr {$x_cap - 160}] [expr {$y_shunt + $half_plate}] [expr {$x_cap + 160}] [expr {$y_riser + 118}]
stack $x_cap $y_riser 4 4
rect m5 [expr {$x_cap - 160}] [expr {$y_riser - 160}] [expr {$x_cap + 160}] [expr {$lines(y2) + 160}]

# input pin on the series bottom plate, shunt bottom plate to the lowest vss line
rect m3 [expr {$x_cap - 1000}] 0 [expr {$x_cap + 1000}] [expr {$y_series - 3000}]
rect m4 [expr {$strip_x - 48}] [expr {$y_shunt + 3000}] [expr {$strip_x + 48}] [expr {$lines(vss:0) + 80}]

# BIAS RESISTOR
# Segments in series, from the y end beside the series capacitor to the vcm end at the axis.
# The 200 kohm only sets the 0.2 MHz corner, so the two resistors are mirrored, not interleaved.
lassign $bias_res w_res l_res
set pitch_res [expr {[u $w_res] + 96}]
set x_res -800
set body [expr {[u [expr {$l_res / $segments - 0.16}]] / 2}]
set res_top 13300  ;# top of the resistor's heads, under the channel
set y_res [expr {$res_top - $body - 426}]
set name [kit_cell res_bias res_high_po_[string map {. p} [format %.2f $w_res]] \
    [list w $w_res l [expr {$l_res / $segments}] nx $segments guard 0]]
getcell $name child 0 0 parent $x_res $y_res
proc segment_x {i} {
    global x_res pitch_res segments
    expr {$x_res + $i * $pitch_res - ($segments - 1) * $pitch_res / 2}
}
for {set i 0} {$i < $segments - 1} {incr i} {
    set y [expr {$y_res + ($i % 2 ? -1 : 1) * ($body + 350)}]
    rect m1 [expr {[segment_x $i] - 25}] [expr {$y - 40}] [expr {[segment_x [expr {$i + 1}]] + 25}] [expr {$y + 40}]
}
set y [expr {$y_res - $body - 350}]
set x [segment_x 0]
stack $x $y 1 3 v
crect m3 $x $y 60 60
rect m4 $plate_inner [expr {$y - 80}] [expr {$x + 40}] [expr {$y + 80}]
set y_vcm [expr {$y_res + $body + 350}]

# FOLLOWER
# From the channel up: the enable switch in its n-well, the native follower and the clamp,
# the sink rows, and the output strap on the top edge.
foreach device {enable follower clamp sink} {
    lassign $buffer($device) width length count
    set w($device) [expr {round(200.0 * $width / $count) / 200.0}]
    set l($device) $length
    set n($device) $count
}
set xs -8400
set xr [expr {$xs + [width_of [unit [expr {$n(sink) / $sink_rows}] vss out {vbs t}] $l(sink)]}]
set x_clamp -6400
set xr_enable -6600

# The follower's current (0.51 mA at ff_hot) crosses the enable and the follower on buses of
# 1.3 um with three via1 on each contact, and every via level on its way has at least three vias,
# so no via carries more than a third of the kit's 0.48 mA (via2, via3) or 0.29 mA (via1) at 90 C.
proc wide_buses {x1 x2 yc buses pitch tokens} {
    dict for {net offset} $buses {
        set y [expr {$yc + $offset}]
        rect m2 $x1 [expr {$y - 130}] $x2 [expr {$y + 130}]
        set x [expr {$x1 + 40}]
        foreach {contact finger} $tokens {
            if {$contact eq $net} {
                foreach dy {-90 90} { stack $x [expr {$y + $dy}] 1 1 v }
                rect m1 [expr {$x - 26}] [expr {$y - 126}] [expr {$x + 26}] [expr {$y + 126}]
            }
            incr x $pitch
        }
    }
}

set y [expr {$channel_top + 520}]
set well_bottom [expr {$y - 200}]
set tokens [unit $n(enable) vdd rail {pd t}]
set tap_end [expr {$xs + [width_of $tokens $l(enable)]}]
tap f n vdd $xs $tap_end $y
incr y 200
strip f pfet_01v8 $w(enable) $l(enable) $xs $y $tokens {vdd -200 rail 200} $xr_enable
wide_buses [expr {$xs - 40}] $xr_enable [expr {$y + [u $w(enable)] / 2}] {vdd -200 rail 200} [expr {[u $l(enable)] + 58}] $tokens
set y [expr {$y + [u $w(enable)] + 200}]
tap f n vdd $xs $tap_end $y
rect nwell [expr {$xs - 400}] $well_bottom [expr {$tap_end + 400}] [expr {$y + 200}]

set y [expr {$y + 800}]
strip f nfet_01v8 $w(clamp) $l(clamp) $x_clamp [expr {$y - 280}] [unit 1 vss out {pd t}] {out -180 vss -320} $xr 1
set tokens [unit $n(follower) rail out {in t}]
strip f nfet_03v3_nvt $w(follower) $l(follower) $xs $y $tokens {rail -200 out 200} $xr
wide_buses [expr {$xs - 40}] $xr [expr {$y + [u $w(follower)] / 2}] {rail -200 out 200} [expr {[u $l(follower)] + 58}] $tokens
set y [expr {$y + [u $w(follower)]}]

set y [expr {$y + 300}]
tap f p vss $xs $xr $y
incr y 200
for {set r 0} {$r < $sink_rows} {incr r} {
    set y [strip f nfet_01v8 $w(sink) $l(sink) $xs $y [unit [expr {$n(sink) / $sink_rows}] vss out {vbs t}] {vss -90 out 90} $xr]
    incr y 320
}
incr y -120
tap f p vss $xs $xr $y

# output strap, 2 um of m4 on the top edge
set y_out [expr {$y + 600}]
set block_top [expr {$y_out + 200}]
rect m4 -6200 [expr {$y_out - 200}] -3800 $block_top
lappend spans [list f:out m4 $y_out -6200 -3800]

# TRUNKS
foreach {net x line} [list rail -8300 "" vdd -8100 vdd pd -7900 pd vdd -7300 vdd rail -7100 "" \
        vdd -6900 vdd rail -6700 "" pd [expr {$x_clamp + 79}] pd out -6000 "" vss -5700 vss:6 \
        out -5000 "" vss -4700 vss:6 vbs -4500 vbs out -4000 "" vss -3500 vss:6] {
    trunk f:$net $x $line
}
# The follower's gate trunk stops under both nl2 lines. Its via to its own line is the top cell's.
set x_in -7700
foreach span $spans {
    lassign $span key layer y_bar x1 x2
    if {$key eq "f:in" && $layer eq "m1"} {stack $x_in $y_bar 1 2}
}
rect m3 [expr {$x_in - 40}] [expr {$lines(nl2n) - 42}] [expr {$x_in + 40}] [expr {$y_bar + 42}]

# VSS EDGE STRAP
set x [expr {200 - $edge}]
set ys {}
foreach {key y} [array get lines] {
    if {[string match vss:* $key]} {
        stack $x $y 3 3
        lappend ys $y
    }
}
set ys [lsort -integer $ys]
rect m3 [expr {$x - 40}] [expr {[lindex $ys 0] - 42}] [expr {$x + 40}] [expr {[lindex $ys end] + 42}]

# BLOCK
set top io_work
load $top
getcell io_half child 0 0 parent 0 0
getcell io_half h child 0 0 parent 0 0

foreach net $line_order {
    set y $lines($net)
    rect m4 -$edge [expr {$y - 80}] $edge [expr {$y + 80}]
}

# each side's own nets on their lines
stack $x_cap $lines(y1) 4 4
stack [expr {-$x_cap}] $lines(y2) 4 4
stack $x_in $lines(nl2p) 3 3
stack [expr {-$x_in}] $lines(nl2n) 3 3

# vcm joins both resistors at the axis and rises to its line
set x [segment_x [expr {$segments - 1}]]
rect m1 [expr {$x - 25}] [expr {$y_vcm - 40}] [expr {25 - $x}] [expr {$y_vcm + 40}]
stack 0 $y_vcm 1 2 v
rect m3 -40 [expr {$y_vcm - 42}] 40 [expr {$lines(vcm) + 42}]
stack 0 $lines(vcm) 3 3

# FLAT CELL AND PORTS
# vdd and vss are labelled on the lines that carry the followers' current, so the straps above
# take it straight to the pins.
flatten io
load io
set ports [list inp [list metal3 [expr {$x_cap - 1000}] 0 [expr {$x_cap + 1000}] 200] \
    inn [list metal3 [expr {-$x_cap - 1000}] 0 [expr {-$x_cap + 1000}] 200] \
    outp [list metal4 -6200 [expr {$block_top - 200}] -3800 $block_top] \
    outn [list metal4 3800 [expr {$block_top - 200}] 6200 $block_top]]
foreach {net line} {y1 y1 y2 y2 vcm vcm nl2p nl2p nl2n nl2n vbs vbs pd pd vdd vdd vss vss:6} {
    lappend ports $net [list metal4 -$edge [expr {$lines($line) - 80}] [expr {200 - $edge}] [expr {$lines($line) + 80}]]
}
set index 1
foreach net {inp inn y1 y2 vcm nl2p nl2n outp outn vbs pd vdd vss} {
    lassign [dict get $ports $net] layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
    incr index
}
file mkdir build/layout
cd build/layout
save io
gds write io.gds
quit -noprompt
