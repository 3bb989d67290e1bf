# Build one unit point in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {unit_hbt.tcl points.tcl magic.tcl unit_hbt_layout.tcl} {
    source $root/lib/meltap/$file
}

# Read the point and its device GDS
if {[catch {
    set point $env(MELTAP_POINT)
    set devices $env(MELTAP_DEVICES)
    set output $env(MELTAP_OUTPUT)
    if {![file readable $devices]} {
        error "no device GDS $devices"
    }
    set unit [dict get $meltap::points::unit_hbt $point]
    puts "unit_hbt.tcl: $point $unit"
    gds readonly true
    gds read $devices

    # Draw the tile afresh, never over a .mag left by an earlier build
    file delete $point.mag
    load $point
    meltap::unit_hbt::draw $unit
    select top cell
    puts "unit_hbt.tcl: bounding box [box values]"
    save $point
    gds write $output
    puts "unit_hbt.tcl: wrote $output"
} message]} {
    puts stderr "unit_hbt.tcl: $message"
    exit 1
}
quit -noprompt
