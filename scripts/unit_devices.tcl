# Device list of one unit point

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/unit_hbt.tcl
source $root/lib/meltap/points.tcl

lassign $argv point output
if {$output eq "" || ![dict exists $meltap::points::unit_hbt $point]} {
    puts stderr "unit_devices.tcl: give a point of the swept set and an output file"
    exit 1
}

# Write one line a device
set unit [meltap::unit_hbt::check [dict get $meltap::points::unit_hbt $point]]
set channel [open $output w]
foreach device [dict values [meltap::unit_hbt::devices $unit]] {
    lassign $device name pcell parameters
    set words [list $name $pcell]
    dict for {key value} $parameters { lappend words $key=$value }
    puts $channel [join $words]
}
close $channel
puts "unit_devices.tcl: $point -> $output"
