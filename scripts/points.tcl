# Swept points of the tiles

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/points.tcl
foreach tile $meltap::points::tiles {
    source $root/lib/meltap/$tile.tcl
}

# List the names, or print each tile's dicts with their device sizes
switch -- [lindex $argv 0] {
    tiles {
        puts $meltap::points::tiles
    }
    names {
        puts [meltap::points::names]
    }
    table {
        foreach tile $meltap::points::tiles {
            puts ""
            puts [format "%-32s %s" $tile "device sizes (um)"]
            dict for {point values} [set meltap::points::$tile] {
                meltap::${tile}::check $values
                set sizes {}
                dict for {role device} [meltap::${tile}::devices $values] {
                    lassign $device name pcell parameters
                    lappend sizes "$role $pcell [join [lmap {key value} $parameters {expr {"$key=$value"}}]]"
                }
                if {$sizes eq ""} {
                    set sizes [list "drawn shapes only"]
                }
                puts [format "%-32s %s" $point [join $sizes {, }]]
                puts [format "%-32s   dict %s" "" $values]
            }
        }
    }
    default {
        puts stderr "points.tcl: say tiles, names or table"
        exit 1
    }
}
