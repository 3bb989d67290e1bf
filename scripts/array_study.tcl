# Study of the tree-fed arrays: hand values of the trees and simulations of the extracted arrays

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/script.tcl
source $root/lib/meltap/points.tcl
source $root/lib/meltap/magic.tcl
source $root/lib/meltap/tree_array.tcl
source $root/lib/meltap/tree_array_layout.tcl
source $root/lib/meltap/cc_mirror.tcl
source $root/lib/meltap/ngspice.tcl
namespace import meltap::script::*
set meltap::script::name array_study.tcl

namespace eval study {
    # Magic's wiring values of the kit, nominal and hrhc: ohm a square and ohm a cut
    variable sheets {
        nominal {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
        hrhc {metal1 0.135 metal2 0.103 metal3 0.103 metal4 0.103 metal5 0.103 metal6 0.021 metal7 0.015}
    }
    variable cuts {
        nominal {contact 15.0 via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
        hrhc {contact 20.0 via1 20.0 via2 20.0 via3 20.0 via4 20.0 via5 4.0 via6 2.2}
    }

    # Cut rules of Magic's GDS output as border, size and spacing in um. Via1 to Via4 boxes of
    # 1.42 um and more take the wider spacing of large arrays.
    variable squares {
        contact {0.0 0.16 0.18} via {0.005 0.19 0.22} via_large {0.005 0.19 0.29}
        via5 {0.1 0.42 0.42} via6 {0.5 0.9 1.06}
    }

    # Area and edge capacitance to the substrate in aF/um2 and aF/um, and TopMetal2 over TopMetal1
    variable area_cap {metal2 18.180 metal3 11.994 metal4 8.948 metal5 7.136 metal6 5.649 metal7 3.233}
    variable edge_cap {metal2 34.798 metal3 31.352 metal4 29.083 metal5 27.527 metal6 37.383 metal7 31.175}
    variable over_emitter 12.965

    # Length of the rppd heads' contact bars, and the bench's base voltage and frequencies
    variable contact_bars {ballast 0.86 stopper 1.86}
    variable base_voltage 1.046
}

# Print one figure of the study
proc figure {name value} {
    puts [format "%s = %.4g" $name $value]
}

# Give the cuts that Magic puts in a via box
proc study::cut_count {kind width height} {
    variable squares
    if {[regexp {^via[1-4]$} $kind]} {
        set kind [expr {min($width, $height) >= 1.42 ? "via_large" : "via"}]
    }
    lassign [dict get $squares $kind] border size spacing
    set across [expr {int(floor(($width - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    set along [expr {int(floor(($height - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    expr {max($across, 0) * max($along, 0)}
}

# Give the resistance of a via box of one level
proc study::via_box {corner level width height} {
    variable cuts
    set count [cut_count $level $width $height]
    if {$count == 0} {
        fail "a $level box of $width by $height um holds no cut"
    }
    expr {[dict get $cuts $corner $level] / $count}
}

# Give the resistance of a wire
proc study::wire {corner layer length width} {
    variable sheets
    expr {[dict get $sheets $corner $layer] * $length / $width}
}

# Give each tree's pieces along one unit's path from its root, each as resistance and units served
proc study::path_pieces {array corner tree} {
    variable cuts
    variable contact_bars
    set unit [meltap::unit_hbt::unit_of $array]
    set places [meltap::unit_hbt::places $unit]
    set units [dict get $array units]
    lassign [meltap::tree_array::shape $array] columns rows
    set leaves [meltap::tree_array::leaves $array]
    lassign [dict get $leaves points $tree] lx ly
    set points [lmap origin [meltap::tree_array::origins $array] {meltap::tree_array::placed $origin $lx $ly}]
    set layer [meltap::tree_array::layer $tree]

    # Take half of each branch on the path of the first unit, from the root down, as the
    # branches split the array
    set pieces {}
    set group [list 0 0 $columns $rows]
    while {[lindex $group 2] * [lindex $group 3] > 1} {
        set halves [meltap::tree_array::halves $group [dict get $meltap::tree_array::first_split $tree]]
        lassign [lmap half $halves {meltap::tree_array::centre $points $columns {*}$half}] from to
        set served [expr {[lindex $halves 0 2] * [lindex $halves 0 3]}]
        set length [expr {hypot([lindex $to 0] - [lindex $from 0], [lindex $to 1] - [lindex $from 1]) / 2.0}]
        lappend pieces [list [wire $corner $layer $length [meltap::tree_array::width $tree $served]] $served "$layer branch to $served units"]
        set group [lindex $halves 0]
    }

    # Add the unit's own stack and its rppd head, which the figure counts
    switch -- $tree {
        b {
            set side $meltap::tree_array::base_via
            lappend pieces [list [via_box $corner via3 $meltap::tree_array::root_via $meltap::tree_array::root_via] $units "Via3 box at the root"]
            set rise [expr {abs([dict get $places stopper_y] - $meltap::unit_hbt::rppd_head - $side / 2.0)}]
            lappend pieces [list [expr {[wire $corner metal3 $rise 0.6] + [wire $corner metal3 $meltap::tree_array::base_offset 0.6]}] 1 "metal3 leaf"]
            lappend pieces [list [expr {[via_box $corner via1 $side $side] + [via_box $corner via2 $side $side]}] 1 "Via1 and Via2 boxes"]
            set bar stopper
        }
        e {
            set width $meltap::unit_hbt::tree_via
            set height [expr {$width / 2.0 - [dict get $places e_y] - $meltap::unit_hbt::tree_via_rise - 0.3}]
            set stack 0.0
            foreach level {via1 via2 via3 via4} {
                set stack [expr {$stack + [via_box $corner $level $width $height]}]
            }
            set top [via_box $corner via5 [expr {$width - 1.0}] [expr {2.0 * $meltap::unit_hbt::tree_via_rise}]]
            lappend pieces [list [expr {$stack + $top}] 1 "Via1 to Via4 boxes and TopVia1 box"]
            lappend pieces [list [wire $corner metal5 [expr {$meltap::unit_hbt::tree_via_rise + 0.3}] 1.45] 1 "metal5 strip"]
            set bar ballast
        }
        c {
            set stack 0.0
            foreach level {via1 via2 via3 via4 via5 via6} {
                set stack [expr {$stack + [via_box $corner $level 3.86 2.0]}]
            }
            lappend pieces [list $stack 1 "Via1 to TopVia2 box"]
            return $pieces
        }
    }
    set count [cut_count contact [dict get $contact_bars $bar] 0.16]
    lappend pieces [list [expr {[dict get $cuts $corner contact] / $count}] 1 "$bar head, $count cuts"]
    return $pieces
}

# Give the common resistance of a tree times the units: each piece times the units it serves
proc study::common_times_units {array corner tree} {
    set sum 0.0
    foreach piece [path_pieces $array $corner $tree] {
        lassign $piece resistance served
        set sum [expr {$sum + $resistance * $served}]
    }
    return $sum
}

# Give the collector tree's and stacks' capacitance to the substrate by hand, in fF
proc study::collector_capacitance {array} {
    variable area_cap
    variable edge_cap
    variable over_emitter
    lassign [meltap::tree_array::shape $array] columns rows
    set leaves [meltap::tree_array::leaves $array]
    set origins [meltap::tree_array::origins $array]
    foreach tree {c e} {
        lassign [dict get $leaves points $tree] lx ly
        set points [lmap origin $origins {meltap::tree_array::placed $origin $lx $ly}]
        set shapes($tree) [lmap shape [meltap::tree_array::tree_shapes $tree $points $columns $rows] {lrange $shape 2 end}]
    }

    # Take the tree's area, its long edges and the part that lies over the emitter return
    set area 0.0
    set edge 0.0
    set over 0.0
    foreach box $shapes(c) {
        lassign $box x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
        set edge [expr {$edge + 2.0 * max($x2 - $x1, $y2 - $y1)}]
        foreach other $shapes(e) {
            lassign $other ox1 oy1 ox2 oy2
            set dx [expr {min($x2, $ox2) - max($x1, $ox1)}]
            set dy [expr {min($y2, $oy2) - max($y1, $oy1)}]
            if {$dx > 0 && $dy > 0} {
                set over [expr {$over + $dx * $dy}]
            }
        }
    }
    set tree [expr {(($area - $over) * [dict get $area_cap metal7] + $over * $over_emitter + $edge * [dict get $edge_cap metal7]) / 1000.0}]

    # Add each unit's stack: Metal2 to Metal5 pads of 3.86 by 2 um and the TopMetal1 pad
    set stack 0.0
    foreach layer {metal2 metal3 metal4 metal5} {
        set stack [expr {$stack + 3.86 * 2.0 * [dict get $area_cap $layer] + 2.0 * (3.86 + 2.0) * [dict get $edge_cap $layer]}]
    }
    set stack [expr {$stack + 4.5 * 2.64 * [dict get $area_cap metal6] + 2.0 * (4.5 + 2.64) * [dict get $edge_cap metal6]}]
    set stacks [expr {[dict get $array units] * $stack / 1000.0}]
    list $tree $stacks $area $over $edge
}

# Run one deck of the study in the output folder and give its figures in order
proc study::simulate {folder name text figures} {
    if {[catch {meltap::ngspice::run $folder $name $text $figures} values]} {
        fail $values
    }
    lmap figure $figures {dict get $values $figure}
}

# Give the collector's capacitance of a netlist's array at 2.4 GHz, b and e at AC ground, in fF
proc study::collector_cap {folder tag header netlist cell} {
    variable base_voltage
    set farads [study::simulate $folder cap_$tag [join [list \
        "* Collector capacitance of $cell ($tag)" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "Vbase b 0 $base_voltage" "Vcollector c 0 dc {vdd} ac 1" \
        "Xarray c b 0 0 $cell" \
        ".control" "set num_threads=1" "ac lin 1 2.4G 2.4G" \
        "let farads = -imag(i(vcollector)) / (2 * pi * 2.4e9)" \
        "print farads" ".endc" ".end"] \n] farads]
    expr {$farads * 1e15}
}

# Give the collector current a unit of an array, or of a mirror's A side, at one base voltage, in uA
proc study::unit_current {folder tag header netlist cell units} {
    variable base_voltage
    if {[string match cc_mirror_* $cell]} {
        set circuit [list "Vother mb 0 {vdd}" "Xcell ma base 0 mb base 0 0 $cell"]
    } else {
        set circuit [list "Xcell ma base 0 0 $cell"]
    }
    study::simulate $folder dc_$tag [join [list \
        "* Collector current a unit of $cell ($tag)" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "Vbase base 0 $base_voltage" "Vcollector ma 0 {vdd}" {*}$circuit \
        ".control" "set num_threads=1" "op" \
        "let unit = -i(vcollector) / $units * 1e6" \
        "print unit" ".endc" ".end"] \n] unit
}

# Give one half's gain at 0.8, 1.6 and 2.4 GHz with lumped base and emitter resistance and collector capacitance
proc study::half_gains {folder tag header netlist cell base emitter collector} {
    study::simulate $folder gain_$tag [join [list \
        "* Gain of one half on $cell ($tag)" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "Vsource source 0 dc 0 ac 1" "Rsource source source_in 10" "Cblock_base source_in base_outer 1n" \
        "Vbias bias 0 1.046" "Lbase bias base_outer 1u" \
        "Vcc vcc 0 {vdd}" "Lcollector vcc c 1u" \
        "Rbase base_outer base [expr {max($base, 1e-6)}]" \
        "Remitter emitter 0 [expr {max($emitter, 1e-6)}]" \
        "Ccollector c 0 [expr {max($collector, 1e-6) * 1e-15}]" \
        "Xarray c base emitter 0 $cell" \
        "Cblock_load c load 1n" "Rload load 0 90" \
        ".control" "set num_threads=1" "ac lin 3 0.8G 2.4G" \
        "let gain = db(v(load))" "print gain\[0\] gain\[1\] gain\[2\]" ".endc" ".end"] \n] {gain[0] gain[1] gain[2]}
}

# Read the common-resistance figures of an extracted netlist through the project's script
proc study::common_figures {folder netlist cell} {
    global root env
    file mkdir $folder/common_$cell
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) $folder/common_$cell
    if {[catch {exec tclsh $root/scripts/common_resistance.tcl $cell 2>@ stderr} output]} {
        fail "common_resistance.tcl failed on $netlist: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Check the inputs: signoff's extracted netlists and a typical model header
if {[llength $argv] != 3} {
    fail "give the folder of extracted netlists, a typical model header and the output folder"
}
lassign $argv netlists header folder
set netlists [file normalize $netlists]
set header [file normalize $header]
set folder [file normalize $folder]
foreach path [list $header $netlists/tree_array_u64.spice $netlists/cc_mirror_n8.spice $root/build/xschem/tree_array_u64.spice $root/build/xschem/cc_mirror_n8.spice] {
    if {![file readable $path]} {
        fail "no file $path"
    }
}
if {![string match -nocase "*typical*" [slurp $header]]} {
    fail "$header names no typical corner"
}
file mkdir $folder

# Work out each tree's common resistance by hand
foreach cell {tree_array_u4 tree_array_u16 tree_array_u64} {
    set array [meltap::points::dict_of $cell tree_array]
    foreach corner {nominal hrhc} {
        foreach tree {e b c} {
            set value [study::common_times_units $array $corner $tree]
            say "$cell $tree tree at $corner, by hand: [format %.3g $value] ohm times the units"
            foreach piece [study::path_pieces $array $corner $tree] {
                lassign $piece resistance served what
                say [format "    %-40s %8.4f ohm, %3d units, %8.3f ohm" $what $resistance $served [expr {$resistance * $served}]]
            }
            figure ${cell}_${tree}_hand_${corner}_ohm $value
        }
        figure ${cell}_c_common_hand_${corner}_ohm [expr {[study::common_times_units $array $corner c] / [dict get $array units]}]
    }
}

# Work out the collector tree's capacitance by hand
set array [meltap::points::dict_of tree_array_u64 tree_array]
lassign [study::collector_capacitance $array] tree_ff stacks_ff area over edge
say [format "tree_array_u64 collector tree: %.0f um2 of TopMetal2, %.0f um2 of it over the emitter return, %.0f um of edge" $area $over $edge]
figure tree_array_u64_collector_tree_hand_ff $tree_ff
figure tree_array_u64_collector_stacks_hand_ff $stacks_ff

# Measure the collector's capacitance of the extracted and the schematic array
set extracted $netlists/tree_array_u64.spice
set schematic $root/build/xschem/tree_array_u64.spice
set cap_extracted [study::collector_cap $folder extracted $header $extracted tree_array_u64]
set cap_schematic [study::collector_cap $folder schematic $header $schematic tree_array_u64]
figure tree_array_u64_collector_extracted_ff $cap_extracted
figure tree_array_u64_collector_schematic_ff $cap_schematic
figure tree_array_u64_collector_wiring_ff [expr {$cap_extracted - $cap_schematic}]

# Compare the collector current a unit of the array and the mirror, extracted and in the schematic
set mirror [meltap::points::dict_of cc_mirror_n8 cc_mirror]
set replicas [meltap::cc_mirror::replicas $mirror]
foreach {cell units} [list tree_array_u64 64 cc_mirror_n8 $replicas] {
    foreach {tag netlist} [list extracted $netlists/$cell.spice schematic $root/build/xschem/$cell.spice] {
        set current($cell,$tag) [study::unit_current $folder ${cell}_$tag $header $netlist $cell $units]
        figure ${cell}_unit_current_${tag}_ua $current($cell,$tag)
    }
}
figure unit_current_difference_extracted_percent [expr {100.0 * ($current(tree_array_u64,extracted) - $current(cc_mirror_n8,extracted)) / $current(cc_mirror_n8,extracted)}]
figure unit_current_difference_schematic_percent [expr {100.0 * ($current(tree_array_u64,schematic) - $current(cc_mirror_n8,schematic)) / $current(cc_mirror_n8,schematic)}]

# Compare the extracted gain with the schematic's, with the common resistances lumped, and with the
# collector's wiring capacitance added
set common [study::common_figures $folder $extracted tree_array_u64]
set base_ohm [expr {[dict get $common base_common_ohm] / 64.0}]
set emitter_ohm [expr {[dict get $common emitter_common_ohm] / 64.0}]
figure tree_array_u64_base_lumped_ohm $base_ohm
figure tree_array_u64_emitter_lumped_ohm $emitter_ohm
set wiring [expr {$cap_extracted - $cap_schematic}]
set plain [study::half_gains $folder schematic $header $schematic tree_array_u64 0 0 0]
foreach {tag netlist base emitter collector} [list \
        extracted $extracted 0 0 0 \
        lumped $schematic $base_ohm $emitter_ohm 0 \
        lumped_capacitance $schematic $base_ohm $emitter_ohm $wiring] {
    set gains [study::half_gains $folder $tag $header $netlist tree_array_u64 $base $emitter $collector]
    foreach gain $gains reference $plain label {0p8 1p6 2p4} {
        figure tree_array_u64_loss_${tag}_${label}_db [expr {$gain - $reference}]
    }
}
say "done, decks and logs in $folder"
