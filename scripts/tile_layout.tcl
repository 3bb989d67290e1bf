# Build one tile point in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/points.tcl
source $root/lib/meltap/magic.tcl

# Read the point and its device GDS
if {[catch {
    set tile $env(MELTAP_TILE)
    set point $env(MELTAP_POINT)
    set devices $env(MELTAP_DEVICES)
    set output $env(MELTAP_OUTPUT)
    if {$tile ni $meltap::points::tiles} {
        error "'$tile' is not a tile ([join $meltap::points::tiles {, }])"
    }
    foreach name $meltap::points::tiles {
        source $root/lib/meltap/$name.tcl
    }
    foreach file [glob $root/lib/meltap/*_layout.tcl] {
        source $file
    }
    set values [meltap::points::dict_of $point $tile]
    if {![file readable $devices]} {
        error "no device GDS $devices"
    }
    puts "tile_layout.tcl: $point $values"
    if {[dict size [meltap::${tile}::devices $values]]} {
        gds readonly true
        gds read $devices
    }

    # Draw the tile afresh, never over a .mag left by an earlier build
    file delete $point.mag
    load $point
    meltap::${tile}::draw $values
    select top cell
    puts "tile_layout.tcl: bounding box [box values]"
    save $point
    gds write $output
    puts "tile_layout.tcl: wrote $output"
} message]} {
    puts stderr "tile_layout.tcl: $message"
    exit 1
}
quit -noprompt
