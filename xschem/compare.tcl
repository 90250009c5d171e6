set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
set work build/xschem/compare
set compared {w l nf ad as pd ps}
file mkdir $work

# COMPARISON COPIES
# The wire loads are ideal capacitors, not devices, so their include is dropped.
# ngspice ends a line at ';' but netgen does not, and it reads the L=0.55 of a size note as a second l.
proc comparable {source target} {
    set in [open $source]
    set out [open $target w]
    while {[gets $in line] >= 0} {
        if {[regexp -nocase {^\s*\.include\s+circuit/wire/} $line]} {
            continue
        }
        puts $out [string trimright [lindex [split $line ";"] 0]]
    }
    close $in
    close $out
}

# The netlist must keep the estimated wire load inside its own subcircuit.
proc wire_load_inside {cell path} {
    set in [open $path]
    set state outside
    while {[gets $in line] >= 0} {
        set line [string tolower [string trim $line]]
        if {[string match ".subckt $cell *" $line]} {
            set state inside
        } elseif {[string match .ends* $line]} {
            if {$state eq "loaded"} {
                break
            }
            set state outside
        } elseif {$state eq "inside" && $line eq ".include circuit/wire/$cell.spice"} {
            set state loaded
        }
    }
    close $in
    if {$state ne "loaded"} {
        puts "$cell: .include circuit/wire/$cell.spice is not inside .subckt $cell of $path"
        return 0
    }
    puts "$cell: .include circuit/wire/$cell.spice lies inside the subcircuit"
    return 1
}

# INSTANCES
# name -> {nodes and model} {parameters}, lower case, continuation lines joined
proc instances {path} {
    set in [open $path]
    set lines {}
    foreach line [split [read $in] "\n"] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $in

    set found [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        dict set found [lindex $words 0] [list $nodes $parameters]
    }
    return $found
}

proc same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b}]
    }
    return [string equal $a $b]
}

# Nodes, model and the sizes that netgen leaves out (nf, ad, as, pd, ps)
proc check_instances {cell reference drawn} {
    global compared
    set errors {}
    set extra {}
    set spice [instances $reference]
    set schematic [instances $drawn]
    dict for {name device} $spice {
        if {![dict exists $schematic $name]} {
            lappend errors "$name missing from the schematic"
            continue
        }
        lassign $device nodes parameters
        lassign [dict get $schematic $name] drawn_nodes drawn_parameters
        if {$nodes ne $drawn_nodes} {
            lappend errors "$name connects {$drawn_nodes}, not {$nodes}"
        }
        dict for {key value} $parameters {
            if {![dict exists $drawn_parameters $key]} {
                lappend errors "$name lacks $key"
            } elseif {![same_value $value [dict get $drawn_parameters $key]]} {
                lappend errors "$name has $key=[dict get $drawn_parameters $key], not $value"
            }
        }
        foreach key [dict keys $drawn_parameters] {
            if {![dict exists $parameters $key] && $key ni $extra} {
                lappend extra $key
            }
        }
    }
    foreach name [dict keys $schematic] {
        if {![dict exists $spice $name]} {
            lappend errors "$name is not in the SPICE subcircuit"
        }
    }
    foreach error $errors {
        puts "$cell: $error"
    }
    puts "$cell: [dict size $spice] instances in the SPICE subcircuit, [dict size $schematic] in the schematic,\
          [expr {[llength $errors] ? "[llength $errors] differences" : "same nodes, models and $compared"}]"
    if {[llength $extra]} {
        puts "$cell: the schematic also sets [lsort $extra]"
    }
    return [expr {[llength $errors] == 0}]
}

# NETGEN
proc netgen_verdict {cell reference drawn} {
    global setup work
    set report $work/$cell.lvs.txt
    set command [list netgen -batch lvs "$reference $cell" "$drawn $cell" $setup $report]
    puts "$cell: [join [lmap word $command {expr {[string match {* *} $word] ? "\"$word\"" : $word}}]]"
    exec {*}$command > $work/$cell.netgen.log 2>@1

    set in [open $report]
    set text [read $in]
    close $in
    set start [string last "Final result:" $text]
    if {$start < 0} {
        puts "$cell: netgen wrote no final result, see $work/$cell.netgen.log"
        return 0
    }
    set verdict {}
    foreach line [split [string range $text [expr {$start + 13}] end] "\n"] {
        set line [string trim $line]
        if {$line ne "" && $line ne "."} {
            lappend verdict $line
        }
    }
    puts "$cell: netgen: [join $verdict { }]"
    return [expr {[lindex $verdict 0] eq "Circuits match uniquely." && [llength $verdict] == 1}]
}

set failed {}
foreach cell $argv {
    set reference $work/$cell.circuit.spice
    set drawn $work/$cell.xschem.spice
    comparable circuit/$cell.spice $reference
    comparable build/xschem/$cell.spice $drawn
    set loaded [wire_load_inside $cell build/xschem/$cell.spice]
    set instances_agree [check_instances $cell $reference $drawn]
    set netgen_agrees [netgen_verdict $cell $reference $drawn]
    if {!($loaded && $instances_agree && $netgen_agrees)} {
        lappend failed $cell
    }
}
if {[llength $failed]} {
    puts "schematics differ from their SPICE subcircuits: $failed"
    exit 1
}
puts "every schematic matches its SPICE subcircuit"
