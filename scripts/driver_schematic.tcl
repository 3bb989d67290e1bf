# Schematic netlist of the driver

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/driver_schematic.tcl
source $root/lib/meltap/driver.tcl

# Stop with a message
proc fail {message} {
    puts stderr "driver_schematic.tcl: $message"
    exit 1
}

# Read the generated dict
if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/driver_schematic.tcl GENERATED_DICT OUTPUT.spice"
}
lassign $argv source output
if {[catch {source $source} message] || ![info exists meltap::sized::driver]} {
    fail "cannot read the generated dict $source: $message"
}

# Netlist the schematic, with any resistor widths that the dict gives, as a study's candidate does
puts "driver_schematic.tcl: driver from $source"
set sized $meltap::sized::driver
if {[dict exists $sized widths]} {
    meltap::sizing::take_widths [dict get $sized widths]
}
if {[catch {
    meltap::driver_schematic::netlist $root [dict get $sized driver] [dict get $sized values] \
        $meltap::driver::enable [file dirname $output]/scratch [file tail $output]
} lines]} {
    fail $lines
}
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "driver_schematic.tcl: wrote $output, [llength $lines] lines"
