# DC bench of the unit HBT tiles

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/unit_hbt.tcl
source $root/lib/meltap/points.tcl

lassign $argv output
if {$output eq ""} {
    puts stderr "unit_bench.tcl: give the deck to write"
    exit 1
}

# Force 100 uA through each ballast and each stopper, and compare the drop with the dict
set lines [list \
    "* Unit HBT tiles, ballast and stopper at DC (written by scripts/unit_bench.tcl from lib/meltap/points.tcl)" \
    ".param vdd=1.2" \
    ".option reltol=1e-6 vntol=1e-9 abstol=1e-15" \
    "Vcc vcc 0 {vdd}"]
set control [list ".control" "op"]
set index 0
dict for {point unit} $meltap::points::unit_hbt {
    incr index
    meltap::unit_hbt::check $unit
    set ballast [dict get $unit ballast]
    set stopper [dict get $unit stopper]

    # Collector and base on vcc, emitter current drawn out
    lappend lines "Xballast$index vcc vcc emitter$index 0 $point"
    lappend lines "Iemitter$index emitter$index 0 100u"

    # Collector and emitter grounded, base current pushed in, so it all flows through the stopper
    lappend lines "Xstopper$index 0 base$index 0 0 $point"
    lappend lines "Ibase$index 0 base$index 100u"

    lappend control \
        "let ballast_error_pct = 100 * ((v(xballast$index.ei) - v(emitter$index)) / 100u / $ballast - 1)" \
        "print ballast_error_pct" \
        "let stopper_error_pct = 100 * ((v(base$index) - v(xstopper$index.bi)) / 100u / $stopper - 1)" \
        "print stopper_error_pct"
}
lappend control ".endc"

# Write the deck
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join [concat $lines $control [list ".end"]] \n]
close $channel
puts "unit_bench.tcl: wrote $output for $index points"
