# Spread of the emitter current over an array's units, from a run's raw file

set spread_cases $root/tests/cases/unit_spread
set spread_scratch $root/build/tests_unit_spread
file delete -force $spread_scratch
file mkdir $spread_scratch

# Run the spread script on a folder holding a case's raw file beside the case deck
proc unit_spread {raw {deck run.sp}} {
    global root spread_cases spread_scratch
    set folder $spread_scratch/[file rootname $raw]
    file mkdir $folder
    file copy -force $spread_cases/$deck $folder/run.sp
    if {$raw ne "none"} {
        file copy -force $spread_cases/$raw $folder/tree_array_dc.raw
    }
    if {[catch {exec tclsh $root/scripts/unit_spread.tcl $folder 2>@1} output]} {
        error "exit non-zero: $output"
    }
    if {![regexp {unit_spread_pct = (\S+)} $output -> value]} {
        error "no figure in: $output"
    }
    return $value
}

# Take 99 to 101 uA over a mean of 100 uA as 2 %, with the extremes in either order
test "spread is 2 % for 99 to 101 uA" {near [unit_spread spread_2pct.raw] 2.0 1e-9} ok
test "spread is 2 % with the extremes at the ends" {near [unit_spread spread_2pct_reversed.raw] 2.0 1e-9} ok

# Fail a raw file that is missing, garbled, short of a unit or without values
test "spread fails without a raw file" {unit_spread none} error "*no file*tree_array_dc.raw*"
test "spread fails a garbled value" {unit_spread garbled.raw} error "*unparsed value line*"
test "spread fails three currents for four units" {unit_spread three_units.raw} error "*3 npn13G2 emitter currents*not its 4 units*"
test "spread fails a raw file without values" {unit_spread no_values.raw} error "*no Values section*"

# Hold a second simulation to the hand value: 2 ohm more in one unit's emitter, at about
# 130 uA over 1954 ohm of ballast and 25.9 mV of junction, moves its current by 0.093 %.
# The deck defines the array, whose units are instances of tree_array_u4_unit, so the script
# must read only the deck's top level.
test "spread of 2 ohm in one emitter matches the hand value" {
    set folder $spread_scratch/two_ohm
    file mkdir $folder
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
    set channel [open $root/build/xschem/tree_array_u4.spice]
    regexp {\n(\.subckt tree_array_u4_unit .*?\n\.ends)} [read $channel] -> unit
    close $channel
    set channel [open $folder/tree_array_u4_unit.spice w]
    puts $channel $unit
    close $channel
    set channel [open $spread_cases/two_ohm.sp]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $folder/run.sp w]
    puts $channel [join [linsert $lines 1 \
        ".lib $kit/models/cornerHBT.lib hbt_typ" \
        ".lib $kit/models/cornerRES.lib res_typ" \
        ".lib $kit/models/cornerCAP.lib cap_typ"] \n]
    close $channel
    file copy -force $kit/.spiceinit $folder/.spiceinit
    set env(PDK) ihp-sg13g2
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    set output [exec tclsh $root/scripts/unit_spread.tcl $folder 2>@1]
    regexp {unit_spread_pct = (\S+)} $output -> value
    near $value 0.093 0.03
} ok
