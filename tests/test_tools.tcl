# Build scripts and the KLayout LVS check on good and broken inputs

source $root/lib/meltap/unit_hbt.tcl
source $root/lib/meltap/points.tcl

set point unit_hbt_e4_b1400_s1000_c1p25
set scratch $root/build/tests
file delete -force $scratch
file mkdir $scratch

# Run a script and return its output, raising its error with the output when it exits non-zero
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "exit non-zero: $output"
    }
    return $output
}

# Run the KLayout LVS check on one input pair, of the unit point unless a cell is named
proc klayout_lvs {layout netlist folder {cell ""}} {
    global root point
    if {$cell eq ""} {
        set cell $point
    }
    run tclsh $root/scripts/klayout_lvs.tcl $cell $layout $netlist $folder
}

# Pass the built tile
test "klayout lvs passes the built tile" {
    klayout_lvs $root/build/gds/$point.gds $root/build/xschem/$point.cdl $scratch/good
} ok

# Fail a schematic that does not match
test "klayout lvs fails a doubled ballast" {
    klayout_lvs $root/build/gds/$point.gds $root/tests/cases/${point}_long_ballast.cdl $scratch/long_ballast
} error "*FAIL*netlists do not match*"
test "klayout lvs fails a bypass on vss" {
    klayout_lvs $root/build/gds/$point.gds $root/tests/cases/${point}_bypass_to_vss.cdl $scratch/bypass_to_vss
} error "*FAIL*netlists do not match*"

# Fail a layout with the emitter wire cut
test "klayout lvs fails a cut emitter wire" {
    run klayout -zz -rd source=$root/build/gds/$point.gds -rd output=$scratch/cut_emitter.gds -r $root/tests/cases/cut_emitter.py
    klayout_lvs $scratch/cut_emitter.gds $root/build/xschem/$point.cdl $scratch/cut_emitter
} error "*FAIL*netlists do not match*"

# Pass the smallest guard ring as one ptap1, and fail it with the tap's area doubled or its text gone
set ring_point guard_ring_0p56x0p56_r0p3
test "klayout lvs passes the built guard ring" {
    klayout_lvs $root/build/gds/$ring_point.gds $root/build/xschem/$ring_point.cdl $scratch/ring_good $ring_point
} ok
test "klayout lvs fails a ring tap of twice the area" {
    klayout_lvs $root/build/gds/$ring_point.gds $root/tests/cases/${ring_point}_double_tap.cdl $scratch/ring_double $ring_point
} error "*FAIL*netlists do not match*"
test "klayout lvs fails a ring without its sub! text" {
    run klayout -zz -rd source=$root/build/gds/$ring_point.gds -rd output=$scratch/ring_no_text.gds -r $root/tests/cases/drop_tap_text.py
    klayout_lvs $scratch/ring_no_text.gds $root/build/xschem/$ring_point.cdl $scratch/ring_no_text $ring_point
} error "*FAIL*netlists do not match*"

# Fail missing and garbled inputs
test "klayout lvs fails a missing layout" {
    klayout_lvs $scratch/none.gds $root/build/xschem/$point.cdl $scratch/missing
} error "*FAIL, no layout*"
test "klayout lvs fails a missing netlist" {
    klayout_lvs $root/build/gds/$point.gds $scratch/none.cdl $scratch/missing
} error "*FAIL, no netlist*"
test "klayout lvs fails a garbled netlist" {
    klayout_lvs $root/build/gds/$point.gds $root/tests/cases/garbled.cdl $scratch/garbled
} error "*FAIL*"
test "klayout lvs fails a deck that prints no summary" {
    set saved $env(PYTHON_EXE)
    set env(PYTHON_EXE) $root/tests/cases/fake_tools/python3
    set code [catch {klayout_lvs $root/build/gds/$point.gds $root/build/xschem/$point.cdl $scratch/silent} message]
    set env(PYTHON_EXE) $saved
    if {$code} {
        error $message
    }
} error "*FAIL, no Status line*"

# Refuse a point that is not in the swept set, an unknown tile, and a point of another tile
test "schematic script refuses an unknown point" {
    run tclsh $root/scripts/tile_schematic.tcl unit_hbt unit_hbt_nosuch $scratch/nosuch.spice
} error "*'unit_hbt_nosuch' is not a point*"
test "schematic script refuses an unknown tile" {
    run tclsh $root/scripts/tile_schematic.tcl nosuch_tile $point $scratch/nosuch.spice
} error "*'nosuch_tile' is not a tile*"
test "schematic script refuses a point of another tile" {
    run tclsh $root/scripts/tile_schematic.tcl resistor_pair $point $scratch/other.spice
} error "*is a point of unit_hbt, not of resistor_pair*"
test "device script refuses an unknown point" {
    run tclsh $root/scripts/tile_devices.tcl unit_hbt unit_hbt_nosuch $scratch/nosuch.devices
} error "*'unit_hbt_nosuch' is not a point*"
test "device script refuses an unknown tile" {
    run tclsh $root/scripts/tile_devices.tcl nosuch_tile $point $scratch/nosuch.devices
} error "*give a tile*"
test "bench script refuses a tile without a bench" {
    run tclsh $root/scripts/tile_bench.tcl guard_ring $scratch/ring.sp
} error "*the tile guard_ring has no bench*"

# Fail an xschem run that writes no netlist
test "schematic script fails when xschem writes nothing" {
    set saved $env(PATH)
    set env(PATH) $root/tests/cases/fake_tools:$saved
    set code [catch {run tclsh $root/scripts/tile_schematic.tcl unit_hbt $point $scratch/empty.spice} message]
    set env(PATH) $saved
    if {$code} {
        error $message
    }
} error "*wrote no netlist*"

# Fail a Magic build of an unknown point or without its device GDS
# Magic exits 0 when its script is missing, so each case also asks for the script's last line.
proc magic_build {tile name devices} {
    global root env scratch
    set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set env(MELTAP_TILE) $tile
    set env(MELTAP_POINT) $name
    set env(MELTAP_DEVICES) $devices
    set env(MELTAP_OUTPUT) $scratch/$name.gds
    set code [catch {exec sh -c "cd $scratch && magic -dnull -noconsole -rcfile $magicrc $root/scripts/tile_layout.tcl </dev/null" 2>@1} output]
    unset env(MELTAP_TILE) env(MELTAP_POINT) env(MELTAP_DEVICES) env(MELTAP_OUTPUT)
    if {$code} {
        error "exit non-zero: [lindex [regexp -all -inline {tile_layout.tcl: [^\n]*} $output] end]"
    }
    if {![string match "*tile_layout.tcl: wrote*" $output]} {
        error "exit 0 without a layout: [string range $output end-300 end]"
    }
    return $output
}
test "magic build draws a point" {
    magic_build unit_hbt $point $root/build/devices/$point.gds
} ok
test "magic build refuses an unknown point" {
    magic_build unit_hbt unit_hbt_nosuch $root/build/devices/$point.gds
} error "*exit non-zero*unit_hbt_nosuch*"
test "magic build refuses an unknown tile" {
    magic_build nosuch_tile $point $root/build/devices/$point.gds
} error "*exit non-zero*'nosuch_tile' is not a tile*"
test "magic build fails without its device GDS" {
    magic_build unit_hbt $point $scratch/none.gds
} error "*exit non-zero*no device GDS*"

# Keep the sign-off cells equal to the swept set
test "tiles.toml lists the swept set" {
    set channel [open $root/signoff/tiles.toml]
    set text [read $channel]
    close $channel
    regexp {cells = \[([^\]]*)\]} $text -> listed
    set listed [lsort [regexp -all -inline {\w+} $listed]]
    set swept [lsort [meltap::points::names]]
    if {$listed ne $swept} {
        error "tiles.toml lists '$listed', the swept set is '$swept'"
    }
} ok

# Fail the device GDS on an unknown PCell and a garbled list, since KLayout exits 0 on a bare sys.exit
test "devices.py fails a list with a PCell that SG13_dev lacks" {
    run env KLAYOUT_PATH=$env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd devices=$root/tests/cases/devices/unknown_pcell.txt -rd output=$scratch/unknown.gds -r $root/scripts/devices.py
} error "*exit non-zero*SG13_dev has no PCell nokit_rppd*"
test "devices.py fails a garbled list" {
    run env KLAYOUT_PATH=$env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd devices=$root/tests/cases/devices/garbled.txt -rd output=$scratch/garbled.gds -r $root/scripts/devices.py
} error "*exit non-zero*garbled.txt:2: expected NAME PCELL KEY=VALUE*"

# Flatten a point for the extraction outside signoff, and fail a cell that the layout lacks
test "flat_layout.py flattens a point with its top cell's labels alone" {
    run klayout -zz -rd source=$root/build/gds/tree_array_u4.gds -rd cell=tree_array_u4 -rd output=$scratch/flat.gds -r $root/scripts/flat_layout.py
    set listing [run klayout -zz -rd source=$scratch/flat.gds -r $root/tests/cases/list_texts.py]
    set cells [regexp -all -inline -line {^cell .*$} $listing]
    if {[llength $cells] != 1 || ![string match "cell tree_array_u4_flat: b c e vss" [lindex $cells 0]]} {
        error "the flat copy is not one cell with the top cell's four labels: $listing"
    }
} ok
test "flat_layout.py fails a cell that the layout lacks" {
    run klayout -zz -rd source=$root/build/gds/tree_array_u4.gds -rd cell=tree_array_nosuch -rd output=$scratch/none.gds -r $root/scripts/flat_layout.py
} error "*exit non-zero*no cell tree_array_nosuch*"
