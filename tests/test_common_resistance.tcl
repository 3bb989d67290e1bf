# Common resistance of the emitter-return and base-feed trees, from extracted netlists

set common_cases $root/tests/cases/common_resistance
set common_scratch $root/build/tests_common_resistance
file delete -force $common_scratch
file mkdir $common_scratch

# Run the script on a netlist, or on none, and give what it wrote on both streams
proc common_resistance {netlist cell args} {
    global root common_scratch
    if {$netlist eq "none"} {
        set setting [list -u SIGNOFF_NETLIST]
        set folder $common_scratch/none
    } else {
        set setting [list SIGNOFF_NETLIST=$netlist]
        set folder $common_scratch/[file rootname [file tail $netlist]]
    }
    if {[catch {exec env {*}$setting SIGNOFF_DIR=$folder tclsh $root/scripts/common_resistance.tcl {*}$args $cell 2>@1} output]} {
        error "exit non-zero: $output"
    }
    return $output
}

# Take one figure from the output
proc common_figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Check a run's four figures and the devices of its highest ports
proc common_check {output emitter emitter_highest base base_highest emitter_device base_device} {
    near [common_figure $output emitter_common_ohm] $emitter 1e-4
    near [common_figure $output emitter_highest_ohm] $emitter_highest 1e-4
    near [common_figure $output base_common_ohm] $base 1e-4
    near [common_figure $output base_highest_ohm] $base_highest 1e-4
    foreach {port device} [list e $emitter_device b $base_device] {
        if {![regexp -line "$port tree: .* at rppd $device " $output]} {
            error "the highest $port port is not at $device: $output"
        }
    }
}

# Hand values of four_leaves.spice, at 1/4 A into each port:
# e tree: trunks of 1 and 3 ohm each carry 1/2 A, so ea is at 0.5 V and eb at 1.5 V.
# The ports are at 0.5 + 8/4 = 2.5, 0.5 + 20/4 = 5.5, 1.5 + 8/4 = 3.5 and 3.5 V.
# Their mean is 15/4 = 3.75 ohm, printed as 4 * 3.75 = 15 ohm; the highest is 5.5 ohm at X2.
# b tree: a trunk of 2 ohm carries 1 A, so bs is at 2 V, and the ports are at 2 + 40/4 = 12 V
# three times and 2 + 60/4 = 17 V once. Their mean is 53/4 ohm, printed as 53 ohm; the
# highest is 17 ohm at X8. The reversed netlist swaps the unequal branches, so the figures
# stay and the highest ports move to X1 and X5.
test "common resistance of four unequal leaves matches the hand values" {
    common_check [common_resistance $common_cases/four_leaves.spice hand_tree_u4 --units 4] 15 5.5 53 17 x2 x8
} ok
test "common resistance of the reversed leaves is the same, highest at the other leaf" {
    common_check [common_resistance $common_cases/four_leaves_reversed.spice hand_tree_u4 --units 4] 15 5.5 53 17 x1 x5
} ok

# Fail a netlist that is missing, garbled, without a root or short of a unit
test "common resistance fails without SIGNOFF_NETLIST" {
    common_resistance none hand_tree_u4 --units 4
} error "*no SIGNOFF_NETLIST in the environment*"
test "common resistance fails a missing netlist" {
    common_resistance $common_cases/missing.spice hand_tree_u4 --units 4
} error "*no file *missing.spice*"
test "common resistance fails a netlist without the cell" {
    common_resistance $common_cases/four_leaves.spice other_tree_u4 --units 4
} error "*no subckt other_tree_u4 in *four_leaves.spice*"
test "common resistance fails a resistor value that is not a number" {
    common_resistance $common_cases/garbled_value.spice hand_tree_u4 --units 4
} error "*garbled resistor line 'Rw4 eb pe3 8.0.1'*'8.0.1' is not a number*"
test "common resistance fails a resistor line short of its value" {
    common_resistance $common_cases/garbled_fields.spice hand_tree_u4 --units 4
} error "*garbled resistor line 'Rw10 bs pb2'*3 fields*"
test "common resistance fails a port e on no wire resistor" {
    common_resistance $common_cases/no_root.spice hand_tree_u4 --units 4
} error "*no root: the port e of hand_tree_u4 is on no wire resistor*"
test "common resistance fails three leaves for four units" {
    common_resistance $common_cases/three_leaves.spice hand_tree_u4 --units 4
} error "*the e tree reaches 3 rppd terminals, not the 4 units of hand_tree_u4*rppd x4 has no path*"
test "common resistance fails a cell that is no tree array point" {
    common_resistance $common_cases/four_leaves.spice hand_tree_u4
} error "*hand_tree_u4 is not a tree_array point*--units*"

# Fail without the kit's start-up file, before ngspice runs
test "common resistance fails without the kit's .spiceinit" {
    file mkdir $common_scratch/nokit
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $common_scratch/nokit
    set code [catch {common_resistance $common_cases/four_leaves.spice hand_tree_u4 --units 4} message]
    set env(PDK_ROOT) $saved
    if {$code} {
        error $message
    }
} error "*FAIL, ngspice failed on */four_leaves/common_e.sp: no file */nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit*"

# Hold the extracted netlist of the 4-unit array, kept as a fixture, to the figures
# of the issue for that layout: 36.5 and 27.7 ohm
test "common resistance of the extracted tree_array_u4 matches the issue's figures" {
    set output [common_resistance $root/tests/fixtures/tree_array_u4.spice tree_array_u4]
    near [common_figure $output emitter_common_ohm] 36.5 1.0
    near [common_figure $output base_common_ohm] 27.7 0.8
} ok
