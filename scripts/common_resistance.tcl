# Common resistance of a tree-fed array's emitter-return and base-feed trees

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/script.tcl
source $root/lib/meltap/points.tcl
source $root/lib/meltap/ngspice.tcl
namespace import meltap::script::*
set meltap::script::name common_resistance.tcl

# Give the lines of a netlist with continuation lines joined
proc card_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Take a cell's ports, resistors and rppd terminals from its subckt
# Node names are folded to lower case, as ngspice folds them.
proc read_cell {path cell} {
    set ports {}
    set resistors {}
    set rppds {}
    set inside 0
    set found 0
    foreach line [card_lines [slurp $path]] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                set ports [lmap word [lrange $words 2 end] {if {[string match *=* $word]} continue {set word}}]
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        switch -glob -- $first {
            r* {
                if {[llength $words] != 4} {
                    fail "garbled resistor line '$line' in $path: [llength $words] fields, not a name, two nodes and a value"
                }
                set ohms [lindex $words 3]
                if {![string is double -strict $ohms]} {
                    fail "garbled resistor line '$line' in $path: the value '$ohms' is not a number"
                }
                if {$ohms <= 0} {
                    fail "resistor line '$line' in $path: the value $ohms is not above zero"
                }
                lappend resistors [list $first [lindex $words 1] [lindex $words 2] $ohms]
            }
            x* {
                set fields [lmap word [lrange $words 1 end] {if {[string match *=* $word]} continue {set word}}]
                if {[lindex $fields end] ne "rppd"} {
                    continue
                }
                if {[llength $fields] != 4} {
                    fail "unparsed rppd line '$line' in $path: [expr {[llength $fields] - 1}] nodes, not three"
                }
                lappend rppds [list $first [lindex $fields 0] [lindex $fields 1]]
            }
        }
    }
    if {!$found} {
        fail "no subckt $cell in $path"
    }
    if {!$inside || $first ne ".ends"} {
        fail "the subckt $cell in $path has no .ends"
    }
    return [dict create ports $ports resistors $resistors rppds $rppds]
}

# Gather the nodes that a port reaches through wire resistors
# The tree stops at ground: the extractor ties floating metal to node 0 through 1e15 ohm.
proc reach {resistors port} {
    set grounds {0 gnd}
    foreach resistor $resistors {
        lassign $resistor name a b
        if {$a in $grounds || $b in $grounds} {
            continue
        }
        lappend links($a) $b
        lappend links($b) $a
    }
    if {![info exists links($port)]} {
        return {}
    }
    set seen($port) 1
    set queue [list $port]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach next $links($node) {
            if {![info exists seen($next)]} {
                set seen($next) 1
                lappend queue $next
            }
        }
    }
    return [array names seen]
}

# Solve a tree with 1/N A into each port and give the port voltages
proc solve {folder name title port resistors terminals} {
    # Number the nodes
    set numbers [dict create $port 0]
    foreach resistor $resistors {
        foreach node [lrange $resistor 1 2] {
            if {![dict exists $numbers $node]} {
                dict set numbers $node [dict size $numbers]
            }
        }
    }

    # Write the deck
    set share [expr {1.0 / [llength $terminals]}]
    set lines [list "* $title (written by scripts/common_resistance.tcl)" "Vroot n0 0 dc 0"]
    set index 0
    foreach resistor $resistors {
        lassign $resistor device a b ohms
        lappend lines "R[incr index] n[dict get $numbers $a] n[dict get $numbers $b] $ohms"
    }
    set index 0
    foreach terminal $terminals {
        lappend lines "I[incr index] 0 n[dict get $numbers [lindex $terminal 1]] dc $share"
    }
    lappend lines ".control" "set num_threads=1" "op" "set filetype=ascii" "write $name.raw" ".endc" ".end"

    # Run ngspice and read the port voltages back
    file delete $folder/$name.raw
    if {[catch {meltap::ngspice::run $folder $name [join $lines \n]} message]} {
        fail $message
    }
    set raw [read_raw $folder/$name.raw]
    if {![dict exists $raw i(vroot)] || abs(abs([dict get $raw i(vroot)]) - 1.0) > 1e-6} {
        fail "$folder/$name.raw does not return the 1 A of the ports through the root"
    }
    set volts {}
    foreach terminal $terminals {
        set vector v(n[dict get $numbers [lindex $terminal 1]])
        if {![dict exists $raw $vector]} {
            fail "$folder/$name.raw has no $vector for rppd [lindex $terminal 0]"
        }
        lappend volts [dict get $raw $vector]
    }
    return $volts
}

# Take the cell and its units
set usage "usage: tclsh scripts/common_resistance.tcl ?--units N? CELL"
set cell ""
set units ""
while {[llength $argv]} {
    set argv [lassign $argv word]
    if {$word eq "--units" && [llength $argv]} {
        set argv [lassign $argv units]
    } elseif {[string match -* $word] || $cell ne ""} {
        fail $usage
    } else {
        set cell $word
    }
}
if {$cell eq ""} {
    fail $usage
}
if {$units eq ""} {
    if {![dict exists $meltap::points::tree_array $cell]} {
        fail "$cell is not a tree_array point of lib/meltap/points.tcl; give its units with --units"
    }
    set units [dict get $meltap::points::tree_array $cell units]
}
if {![string is integer -strict $units] || $units < 1} {
    fail "the units '$units' are not a count"
}

# Find the netlist, the work folder and the kit
foreach name {SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "no $name in the environment"
    }
}
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

# Read the cell
set circuit [read_cell $netlist $cell]
set resistors [dict get $circuit resistors]
set rppds [dict get $circuit rppds]
say "$cell in $netlist, [llength $resistors] resistors, [llength $rppds] rppd, $units units"

# Gather both trees before judging either, so that a missing port can be named
set trees [dict create]
foreach port {e b} {
    if {$port ni [dict get $circuit ports]} {
        fail "the subckt $cell has no port $port"
    }
    set nodes [reach $resistors $port]
    if {![llength $nodes]} {
        fail "no root: the port $port of $cell is on no wire resistor"
    }
    foreach node $nodes {
        set on($port,$node) 1
    }
    dict set trees $port $nodes
}

# Name the rppd devices that neither tree reaches
set stray {}
foreach rppd $rppds {
    lassign $rppd device first second
    if {![info exists on(e,$first)] && ![info exists on(e,$second)] &&
        ![info exists on(b,$first)] && ![info exists on(b,$second)]} {
        lappend stray $device
    }
}

# Solve each tree and print its figures
foreach {port label} {e emitter b base} {

    # Take the rppd terminals on the tree as its ports
    set terminals {}
    foreach rppd $rppds {
        lassign $rppd device first second
        foreach node [list $first $second] {
            if {[info exists on($port,$node)]} {
                lappend terminals [list $device $node]
            }
        }
    }
    set tree {}
    foreach resistor $resistors {
        lassign $resistor device a b
        if {[info exists on($port,$a)] && [info exists on($port,$b)]} {
            lappend tree $resistor
        }
    }
    say "$port tree of $cell, [llength $terminals] ports, [llength $tree] resistors"

    # Hold the port count to the units
    if {[llength $terminals] != $units} {
        set message "the $port tree reaches [llength $terminals] rppd terminals, not the $units units of $cell"
        if {[llength $stray]} {
            append message "; rppd [join $stray {, }] [expr {[llength $stray] > 1 ? "have" : "has"}] no path to either root"
        }
        fail $message
    }

    # Solve with 1 A shared over the ports
    set volts [solve $folder common_$port "common resistance of the $port tree of $cell" $port $tree $terminals]
    set mean [expr {[tcl::mathop::+ {*}$volts] / double($units)}]
    set highest [tcl::mathfunc::max {*}$volts]
    set where [lindex $terminals [lsearch -exact -real $volts $highest]]
    say [format "%s tree: mean port %.6g ohm, highest %.6g ohm at rppd %s (%s)" \
        $port $mean $highest {*}$where]
    puts [format "%s_common_ohm = %.6g" $label [expr {$units * $mean}]]
    puts [format "%s_highest_ohm = %.6g" $label $highest]
}
