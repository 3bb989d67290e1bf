# Spread of the emitter current over the units of each tree-fed array

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/points.tcl
source $root/lib/meltap/tree_array.tcl

# Stop with a message
proc fail {message} {
    puts stderr "unit_spread.tcl: FAIL, $message"
    exit 1
}

# Read a whole file
proc slurp {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read an ASCII raw file of one operating point into a dict of name and value
proc read_raw {path} {
    set lines [split [slurp $path] \n]
    set count ""
    set points ""
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -- $section {
            header {
                regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
                regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
                if {[string trim $line] eq "Variables:"} {
                    set section variables
                } elseif {[string trim $line] eq "Values:"} {
                    fail "$path has values before its variables"
                }
            }
            variables {
                if {[string trim $line] eq "Values:"} {
                    set section values
                } elseif {[string trim $line] eq ""} {
                    continue
                } elseif {[regexp {^\s*(\d+)\s+(\S+)\s+\S+\s*$} $line -> index name]} {
                    lappend names $name
                } else {
                    fail "$path: unparsed variable line '$line'"
                }
            }
            values {
                if {[string trim $line] eq ""} {
                    continue
                }
                set words [regexp -all -inline {\S+} $line]
                set value [lindex $words end]
                if {[llength $words] > 2 || ![string is double -strict $value]} {
                    fail "$path: unparsed value line '$line'"
                }
                lappend values $value
            }
        }
    }
    if {$section ne "values"} {
        fail "$path has no Values section"
    }
    if {$points ne "1"} {
        fail "$path holds '$points' points, not the one of an operating point"
    }
    if {$count eq "" || [llength $names] != $count || [llength $values] != $count} {
        fail "$path names '$count' variables, lists [llength $names] and gives [llength $values] values"
    }
    set raw [dict create]
    foreach name $names value $values {
        dict set raw $name $value
    }
    return $raw
}

# Give the spread in percent of some currents over their mean
proc spread {currents} {
    set magnitudes [lmap current $currents {expr {abs($current)}}]
    set mean [expr {[tcl::mathop::+ {*}$magnitudes] / double([llength $magnitudes])}]
    if {$mean <= 0} {
        fail "the mean emitter current is $mean A"
    }
    expr {100.0 * ([tcl::mathfunc::max {*}$magnitudes] - [tcl::mathfunc::min {*}$magnitudes]) / $mean}
}

# Find the run's deck and raw file
if {[llength $argv] > 1} {
    fail "give the run folder, or set SIGNOFF_DIR"
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "give the run folder, or set SIGNOFF_DIR"
}
set deck [slurp [file join $folder run.sp]]
set raw [read_raw [file join $folder tree_array_dc.raw]]

# List the deck's arrays with their unit counts
set arrays {}
foreach line [split $deck \n] {
    if {[regexp -nocase {^(x\S+)\s.*\s(tree_array_\S+)\s*$} $line -> instance point]} {
        if {[catch {meltap::points::dict_of $point tree_array} values]} {
            fail $values
        }
        lappend arrays [string tolower $instance] $point [dict get $values units]
    }
}
if {![llength $arrays]} {
    fail "the deck in $folder places no tree array"
}

# Take each unit's emitter current from its npn13G2 and print the spread
foreach {instance point units} $arrays {
    set currents [dict values [dict filter $raw key "i(@q.$instance.*.qnpn13g2\\\[ie\\\])"]]
    if {[llength $currents] != $units} {
        fail "$point ($instance) has [llength $currents] npn13G2 emitter currents in the raw file, not its $units units"
    }
    set mean [expr {abs([tcl::mathop::+ {*}$currents]) / $units}]
    puts stderr "unit_spread.tcl: $point, $units units at a mean of [format %.3f [expr {$mean * 1e6}]] uA"
    puts "unit_spread_pct = [format %.6g [spread $currents]]"
}
