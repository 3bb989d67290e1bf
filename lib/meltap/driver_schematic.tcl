# Driver schematic: sizes from the generated dict, netlist and its checks

source [file join [file dirname [info script]] sizing.tcl]
source [file join [file dirname [info script]] enable_switch.tcl]
source [file join [file dirname [info script]] xschem.tcl]

namespace eval meltap::driver_schematic {
    variable ports {inp inn outp outn vcc vbias en vss}
    variable unit_cell [meltap::unit_hbt::cell_name driver]

    # Counts that the drawing holds: instance vectors of Q0 and Q1 units, and the pieces of each
    # capacitor and of Q2's feed resistor, which the sizes split evenly
    variable unit_counts {32 64}
    variable replica_counts {4 8}
    variable pieces {c1 3 block 3 feedback_capacitor 2 q2_feed 2 feed_damping_capacitor 2 collector_damping_capacitor 1}

    # Damping branches of the stability network, which the drawing leaves out at zero
    variable branches {feed_damping collector_damping}
}

# Give the schematic's sizes from the generated dict's driver and values and the enable switch's dict
proc meltap::driver_schematic::sizes {driver values enable} {
    variable branches
    variable unit_counts
    variable replica_counts
    variable pieces
    set units [dict get $driver units]
    set replicas [dict get $values q1_units]
    if {$units ni $unit_counts} {
        error "driver schematic: $units Q0 units a half; the drawing holds [join $unit_counts { or }]"
    }
    if {$replicas ni $replica_counts} {
        error "driver schematic: $replicas Q1 units a half; the drawing holds [join $replica_counts { or }]"
    }

    # Take the unit tile's geometry and the enable switch's, with its ring's tap
    set unit [dict create emitters [dict get $driver emitters] ballast [dict get $values ballast] \
        bypass [dict get $values bypass] stopper [dict get $driver stopper]]
    set sizes [meltap::unit_hbt::geometry $unit]
    set sizes [dict merge $sizes [dict get [meltap::enable_switch::netlist [meltap::enable_switch::check $enable] 0] sizes]]
    dict set sizes units $units
    dict set sizes replicas $replicas

    # Size each rppd, Q2's feed in equal straight segments, and each damping branch that is drawn.
    # A branch left out keeps its branch's value of zero for the netlist's test and the
    # smallest rppd and cap_cmim as stand-in sizes, which the netlist does not hold.
    lassign [meltap::sizing::r1_parts $driver [dict get $values r1]] r1 r1_rsil
    set ohms [dict create r1 $r1 collector [dict get $values collector] \
        q2_feed [expr {[dict get $values q2_feed] / [dict get $pieces q2_feed]}] \
        r2 [dict get $values r2] r3 [dict get $values r3] feedback [dict get $driver feedback] \
        termination [dict get $driver termination]]
    foreach branch $branches {
        dict set sizes $branch [dict get $driver $branch]
        if {[dict get $driver $branch] > 0} {
            dict set ohms $branch [dict get $driver $branch]
        } else {
            dict set sizes ${branch}_w 1
            dict set sizes ${branch}_l 1
            dict set sizes ${branch}_capacitor_side $meltap::unit_hbt::cmim_min_side
        }
    }
    dict for {role value} $ohms {
        if {[catch {meltap::sizing::rppd $role $value} size]} {
            error "driver schematic: $role: $size"
        }
        lassign $size width length
        dict set sizes ${role}_w [format %g $width]
        dict set sizes ${role}_l [format %g $length]
    }

    # Size R1's rsil share in its equal straight segments
    set width [dict get $meltap::sizing::widths r1_rsil]
    set piece [expr {$r1_rsil / $meltap::sizing::r1_rsil_pieces}]
    if {[catch {meltap::unit_hbt::rsil_length r1_rsil $piece $width "driver schematic"} length]} {
        error "$length, one of $meltap::sizing::r1_rsil_pieces segments"
    }
    dict set sizes r1_rsil_w [format %g $width]
    dict set sizes r1_rsil_l [format %g $length]

    # Size each cap_cmim, split into equal squares
    dict for {role piece} [capacitors $driver $values] {
        lassign $piece count farads
        if {[catch {meltap::unit_hbt::cmim_side $farads $role} side]} {
            error "driver schematic: $role in $count pieces: $side"
        }
        dict set sizes ${role}_side $side
    }
    return $sizes
}

# Give each cap_cmim of one half outside the units, as its role, its count of equal pieces and
# the capacitance of each piece, with each damping branch that is drawn
proc meltap::driver_schematic::capacitors {driver values} {
    variable pieces
    variable branches
    set farads [dict create c1 [dict get $values c1] block [dict get $values block] \
        feedback_capacitor [dict get $values feedback_capacitor] \
        q1_base $meltap::sizing::q1_base_capacitance q2_collector $meltap::sizing::q2_collector_capacitance]
    foreach branch $branches {
        if {[dict get $driver $branch] > 0} {
            dict set farads ${branch}_capacitor [dict get $driver ${branch}_capacitor]
        }
    }
    dict map {role value} $farads {
        set count [expr {[dict exists $pieces $role] ? [dict get $pieces $role] : 1}]
        list $count [expr {$value / $count}]
    }
}

# Netlist the driver's schematic, name its unit's subckt after the driver, as a tile names its
# own after its point, and check it
proc meltap::driver_schematic::netlist {root driver values enable scratch name} {
    variable unit_cell
    set sizes [sizes $driver $values $enable]
    set lines [meltap::xschem::netlist $root driver $sizes 0 $scratch $name]
    if {[catch {meltap::xschem::rename $lines unit_hbt $unit_cell} lines]} {
        error "driver schematic: $lines"
    }
    check $lines $sizes
}

# Check the driver's netlist: the ports in order, the unit count of each array and replica, and
# no ideal element, and give its lines
proc meltap::driver_schematic::check {lines sizes} {
    variable ports
    variable unit_cell
    variable pieces
    set top 0
    set counts [dict create q0a 0 q0b 0 q1a 0 q1b 0]
    set network [dict create r1sa 0 r1sb 0 rta 0 rtb 0 rdfa 0 rdfb 0 rdca 0 rdcb 0 cdfa 0 cdfb 0 cdca 0 cdcb 0]
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq "driver"} {
                if {[lrange $words 2 end] ne $ports} {
                    error "driver schematic: the subckt's ports are '[lrange $words 2 end]', not '$ports'"
                }
                set top 1
                incr found
            }
            continue
        }
        if {$first eq ".ends"} {
            set top 0
            continue
        }
        if {!$top || $first eq "" || [string match {[*.]*} $first]} {
            continue
        }
        if {![string match x* $first]} {
            error "driver schematic: '$line' is an ideal element, which the block may not hold"
        }
        if {[regexp {^xq([01])([ab])\d+\[\d+\]$} $first -> stage half] && [lindex $words end] eq $unit_cell} {
            dict incr counts q$stage$half
        }
        if {[regexp {^x(rt|rdf|rdc)([ab])$} $first -> role half]} {
            dict incr network $role$half
        }
        if {[regexp {^xr1s([ab])\[\d+\]$} $first -> half] && [lindex $words 4] eq "rsil"} {
            dict incr network r1s$half
        }
        if {[lindex $words 3] eq "cap_cmim" && [regexp {^d([fc])_([ab])$} [lindex $words 1] -> kind half]} {
            dict incr network cd$kind$half
        }
    }
    if {$found != 1} {
        error "driver schematic: the netlist holds $found subckts named driver"
    }
    set want [dict create q0a [dict get $sizes units] q0b [dict get $sizes units] \
        q1a [dict get $sizes replicas] q1b [dict get $sizes replicas]]
    dict for {key count} $want {
        if {[dict get $counts $key] != $count} {
            error "driver schematic: [string toupper [string range $key 0 1]] of half [string toupper [string index $key 2]] has [dict get $counts $key] units, not $count"
        }
    }

    # Require R1's rsil, the termination on each input and each damping branch that the sizes draw
    foreach half {a b} {
        if {[dict get $network r1s$half] != $meltap::sizing::r1_rsil_pieces} {
            error "driver schematic: half [string toupper $half] holds [dict get $network r1s$half] rsil segments of R1, not $meltap::sizing::r1_rsil_pieces"
        }
        dict for {role branch} {rt termination rdf feed_damping rdc collector_damping} {
            set want [expr {$branch eq "termination" || [dict get $sizes $branch] > 0}]
            if {[dict get $network $role$half] != $want} {
                error "driver schematic: half [string toupper $half] holds [dict get $network $role$half] rppd of its $branch, not $want"
            }
        }
        foreach {kind branch} {f feed_damping c collector_damping} {
            set want [expr {[dict get $sizes $branch] > 0 ? [dict get $pieces ${branch}_capacitor] : 0}]
            if {[dict get $network cd$kind$half] != $want} {
                error "driver schematic: half [string toupper $half] holds [dict get $network cd$kind$half] cap_cmim of its $branch, not $want"
            }
        }
    }
    return $lines
}

package provide meltap::driver_schematic 0.1
