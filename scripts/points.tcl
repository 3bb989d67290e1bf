# Swept points of the unit HBT tile

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/unit_hbt.tcl
source $root/lib/meltap/points.tcl

# List the names, or print each dict with its device sizes
switch -- [lindex $argv 0] {
    names {
        puts [dict keys $meltap::points::unit_hbt]
    }
    table {
        puts [format "%-32s %8s %8s %10s %8s   %s" point emitters "ballast" "bypass" stopper "device sizes (um)"]
        dict for {point unit} $meltap::points::unit_hbt {
            set sizes [meltap::unit_hbt::geometry [meltap::unit_hbt::check $unit]]
            puts [format "%-32s %8d %8g %10g %8g   ballast %g x %g, stopper %g x %g, bypass %g square" $point \
                [dict get $unit emitters] [dict get $unit ballast] [dict get $unit bypass] [dict get $unit stopper] \
                [dict get $sizes ballast_w] [dict get $sizes ballast_l] [dict get $sizes stopper_w] [dict get $sizes stopper_l] \
                [dict get $sizes bypass_side]]
        }
    }
    default {
        puts stderr "points.tcl: say names or table"
        exit 1
    }
}
