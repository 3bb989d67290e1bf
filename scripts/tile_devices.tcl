# Device list of one tile point

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/points.tcl

# Read the tile and the point
lassign $argv tile point output
if {[llength $argv] != 3 || $tile ni $meltap::points::tiles} {
    puts stderr "tile_devices.tcl: give a tile ([join $meltap::points::tiles {, }]), one of its points and an output file"
    exit 1
}
if {[catch {
    source $root/lib/meltap/$tile.tcl
    set values [meltap::${tile}::check [meltap::points::dict_of $point $tile]]
} message]} {
    puts stderr "tile_devices.tcl: $message"
    exit 1
}

# Write one line a device
set channel [open $output w]
foreach device [dict values [meltap::${tile}::devices $values]] {
    lassign $device name pcell parameters
    set words [list $name $pcell]
    dict for {key value} $parameters { lappend words $key=$value }
    puts $channel [join $words]
}
close $channel
puts "tile_devices.tcl: $point -> $output"
