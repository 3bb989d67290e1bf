# Spread of the emitter current over the units of each tree-fed array

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/script.tcl
source $root/lib/meltap/points.tcl
source $root/lib/meltap/tree_array.tcl
namespace import meltap::script::*
set meltap::script::name unit_spread.tcl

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

# List the deck's arrays with their unit counts, from its top level only, since an array's
# own units are instances of its subckt POINT_unit
set arrays {}
set inside 0
foreach line [split $deck \n] {
    switch -nocase -glob -- [lindex [regexp -all -inline {\S+} $line] 0] {
        .subckt {
            set inside 1
        }
        .ends {
            set inside 0
        }
    }
    if {!$inside && [regexp -nocase {^(x\S+)\s.*\s(tree_array_\S+)\s*$} $line -> instance point]} {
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
