# Testbench of one tile's swept set

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/points.tcl

lassign $argv tile output
if {[llength $argv] != 2 || $tile ni $meltap::points::tiles} {
    puts stderr "tile_bench.tcl: give a tile ([join $meltap::points::tiles {, }]) and the deck to write"
    exit 1
}
source $root/lib/meltap/$tile.tcl
if {[info commands meltap::${tile}::bench] eq ""} {
    puts stderr "tile_bench.tcl: the tile $tile has no bench"
    exit 1
}

# Write the deck round the tile's circuit, analysis and measures
lassign [meltap::${tile}::bench [set meltap::points::$tile]] title circuit measures options analysis
if {$options eq ""} {
    set options "reltol=1e-6 vntol=1e-9 abstol=1e-15"
}
if {$analysis eq ""} {
    set analysis op
}
set lines [concat \
    [list "* $title (written by scripts/tile_bench.tcl from lib/meltap/points.tcl)" \
        ".param vdd=1.2" \
        ".option $options" \
        "Vcc vcc 0 {vdd}"] \
    $circuit [list ".control" "set num_threads=1" $analysis] $measures [list ".endc" ".end"]]
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "tile_bench.tcl: wrote $output for [dict size [set meltap::points::$tile]] points"
