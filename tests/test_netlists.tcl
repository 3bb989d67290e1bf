# Subckt names across the driver's and the tile points' netlists

source $root/lib/meltap/points.tcl
set netlist_cases $root/tests/cases/netlists

# Read each subckt of some netlists, as its lower-case name to a list of file and lines. Case
# and spacing are dropped and comments skipped, as ngspice reads them.
proc subckt_definitions {paths} {
    set definitions [dict create]
    foreach path $paths {
        if {[catch {open $path} channel]} {
            error "cannot read $path"
        }
        set lines [split [read $channel] \n]
        close $channel
        set name ""
        set count 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                if {$name ne ""} {
                    error "$path: .subckt [lindex $words 1] opens inside $name"
                }
                if {[llength $words] < 2} {
                    error "$path: a .subckt line without a name"
                }
                set name [lindex $words 1]
                set body [list [lrange $words 2 end]]
                incr count
            } elseif {$first eq ".ends"} {
                if {$name eq ""} {
                    error "$path: .ends outside a subckt"
                }
                dict lappend definitions $name [list $path $body]
                set name ""
            } elseif {$name ne "" && $first ne "" && ![string match {[*]*} $first]} {
                lappend body $words
            }
        }
        if {$name ne ""} {
            error "$path: subckt $name has no .ends"
        }
        if {$count == 0} {
            error "$path holds no subckt"
        }
    }
    return $definitions
}

# Give each subckt name that two of the netlists define with different lines
proc subckt_clashes {paths} {
    set clashes {}
    dict for {name definitions} [subckt_definitions $paths] {
        lassign [lindex $definitions 0] first_path first_body
        foreach definition [lrange $definitions 1 end] {
            lassign $definition path body
            if {$body ne $first_body} {
                lappend clashes "$name in [file tail $first_path] and [file tail $path]"
                break
            }
        }
    }
    return $clashes
}

# Find a unit 10 nm longer in either order, take one written in other case and spacing
test "finds a subckt defined two ways" {
    set clashes [subckt_clashes [list $netlist_cases/first.spice $netlist_cases/second.spice]]
    expr {$clashes eq {{unit in first.spice and second.spice}} ? 1 : [error $clashes]}
} ok
test "finds a subckt defined two ways in the other order" {
    set clashes [subckt_clashes [list $netlist_cases/second.spice $netlist_cases/first.spice]]
    expr {$clashes eq {{unit in second.spice and first.spice}} ? 1 : [error $clashes]}
} ok
test "takes one subckt written twice in other case and spacing" {
    set clashes [subckt_clashes [list $netlist_cases/first.spice $netlist_cases/same.spice]]
    expr {$clashes eq "" ? 1 : [error $clashes]}
} ok

# Refuse a netlist that is missing, garbled or without a subckt
test "refuses a missing netlist" {
    subckt_clashes [list $netlist_cases/first.spice $netlist_cases/none.spice]
} error "*cannot read*none.spice*"
test "refuses a subckt without .ends" {
    subckt_clashes [list $netlist_cases/unclosed.spice]
} error "*subckt unit has no .ends*"
test "refuses a subckt opened inside another" {
    subckt_clashes [list $netlist_cases/nested.spice]
} error "*.subckt unit opens inside outer*"
test "refuses a netlist without a subckt" {
    subckt_clashes [list $netlist_cases/empty.spice]
} error "*empty.spice holds no subckt*"

# Hold every subckt name to one definition across the netlists that make wrote, so that any
# of them can stand in one deck. ngspice keeps a name's first definition and ignores the rest.
set spice_netlists [list $root/build/xschem/driver.spice]
set cdl_netlists {}
foreach point [meltap::points::names] {
    lappend spice_netlists $root/build/xschem/$point.spice
    lappend cdl_netlists $root/build/xschem/$point.cdl
}
foreach {kind netlist_paths} [list SPICE $spice_netlists CDL $cdl_netlists] {
    test "defines each subckt once across the driver's and the tile points' $kind netlists" {
        set clashes [subckt_clashes $netlist_paths]
        expr {$clashes eq "" ? 1 : [error "defined two ways: [join $clashes {, }]"]}
    } ok
}

