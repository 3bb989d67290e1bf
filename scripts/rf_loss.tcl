# RF loss of an extracted tree-fed array against its schematic

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/script.tcl
source $root/lib/meltap/points.tcl
source $root/lib/meltap/tree_array.tcl
source $root/lib/meltap/ngspice.tcl
namespace import meltap::script::*
set meltap::script::name rf_loss.tcl

# Give the names and ports of a netlist's subckts, in lower case as ngspice takes them
proc subckts {text} {
    set found [dict create]
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set ports [lmap word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} break
                string tolower $word
            }]
            dict set found [string tolower $name] $ports
        }
    }
    return $found
}

# Rename every subckt of a netlist, in its definitions and in the instances that place it
proc rename_subckts {text names prefix} {
    set renamed {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.(subckt|ends)$} [lindex $words 0]] && [llength $words] > 1} {
            set name [string tolower [lindex $words 1]]
            if {$name in $names} {
                set line [join [lreplace $words 1 1 $prefix$name]]
            }
        } elseif {[regexp -nocase {^x} [lindex $words 0]]} {
            for {set index [expr {[llength $words] - 1}]} {$index > 0} {incr index -1} {
                if {[string first = [lindex $words $index]] < 0} {
                    break
                }
            }
            set name [string tolower [lindex $words $index]]
            if {$index > 0 && $name in $names} {
                set line [join [lreplace $words $index $index $prefix$name]]
            }
        }
        lappend renamed $line
    }
    return [join $renamed \n]
}

# Give the deck: one half's AC bench on the extracted array and on the schematic
proc deck {cell header netlist schematic} {
    set bench {}
    foreach {copy array} [list extracted $cell schematic schematic_$cell] {
        lappend bench "" "* Half on the $copy array" \
            "Rsource_$copy source source_$copy 10" \
            "Cblock_base_$copy source_$copy base_$copy 1n" \
            "Xfeed_$copy collector_$copy base_$copy feed" \
            "Xarray_$copy collector_$copy base_$copy 0 0 $array" \
            "Cblock_load_$copy collector_$copy load_$copy 1n" \
            "Rload_$copy load_$copy 0 90"
    }
    join [list \
        "* RF loss of $cell, extracted against schematic" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$schematic\"" \
        "" \
        "* Base and collector feeds of one half, through their chokes" \
        ".subckt feed collector base" \
        "Vbias bias 0 1.046" \
        "Lbase bias base 1u" \
        "Vcc vcc 0 {vdd}" \
        "Lcollector vcc collector 1u" \
        ".ends feed" \
        "" \
        "Vsource source 0 dc 0 ac 1" \
        {*}$bench \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=10" \
        "ac lin 3 0.8G 2.4G" \
        "let gain_extracted = db(v(load_extracted))" \
        "let gain_schematic = db(v(load_schematic))" \
        "wrdata rf_loss_gains.txt gain_extracted gain_schematic" \
        ".endc" \
        ".end"] \n
}

# Read the gains that the deck wrote, one row for each frequency
proc read_gains {path} {
    set lines [split [string trim [slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne {frequency gain_extracted gain_schematic}} {
        fail "$path names its columns '$names', not 'frequency gain_extracted gain_schematic'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 2]]} {
            fail "$path: unparsed line '$line'"
        }
        lappend rows $words
    }
    set expected {0.8e9 1.6e9 2.4e9}
    if {[llength $rows] != [llength $expected]} {
        fail "$path holds [llength $rows] frequencies, not the 3 of 0.8, 1.6 and 2.4 GHz"
    }
    foreach row $rows frequency $expected {
        if {abs([lindex $row 0] - $frequency) > 1.0} {
            fail "$path holds [lindex $row 0] Hz where 0.8, 1.6 and 2.4 GHz are expected"
        }
    }
    return $rows
}

# Check the cell and the inputs that signoff gives
if {[llength $argv] != 1} {
    fail "give the cell, a tree_array point such as tree_array_u64"
}
set cell [lindex $argv 0]
if {[catch {meltap::points::dict_of $cell tree_array} message]} {
    fail $message
}
foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set header [file normalize $env(SIGNOFF_HEADER)]
set schematic_path $root/build/xschem/$cell.spice
foreach path [list $netlist $header] {
    if {![file readable $path]} {
        fail "no file $path"
    }
}
if {![file readable $schematic_path]} {
    fail "no file $schematic_path, which make tiles writes"
}
file mkdir $folder

# Require the cell's subckt with its ports in both netlists
set ports {c b e vss}
set extracted_subckts [subckts [slurp $netlist]]
if {![dict exists $extracted_subckts $cell]} {
    fail "$netlist holds no subckt $cell, only '[join [dict keys $extracted_subckts] {, }]'"
}
if {[dict get $extracted_subckts $cell] ne $ports} {
    fail "the subckt $cell of $netlist has the ports '[dict get $extracted_subckts $cell]', not '$ports'"
}
set schematic [slurp $schematic_path]
set schematic_subckts [subckts $schematic]
if {![dict exists $schematic_subckts $cell] || [dict get $schematic_subckts $cell] ne $ports} {
    fail "$schematic_path holds no subckt $cell with the ports '$ports'"
}

# Rename the schematic's subckts apart from the extracted one
say "$cell: renaming the schematic's subckts [join [dict keys $schematic_subckts] {, }] with the prefix schematic_"
write_text $folder/schematic.spice [rename_subckts $schematic [dict keys $schematic_subckts] schematic_]\n

# Run the deck in its folder
say "$cell: running ngspice on $folder/rf_loss.sp"
file delete $folder/rf_loss_gains.txt
if {[catch {meltap::ngspice::run $folder rf_loss [deck $cell $header $netlist $folder/schematic.spice]} message]} {
    fail $message
}

# Print the gains and the loss at each frequency
foreach row [read_gains $folder/rf_loss_gains.txt] {
    lassign $row frequency extracted schematic
    set gigahertz [format %.1f [expr {$frequency / 1e9}]]
    set label [string map {. p} $gigahertz]
    set loss [expr {$extracted - $schematic}]
    say "$cell at $gigahertz GHz: gain [format %.2f $extracted] dB extracted, [format %.2f $schematic] dB schematic, loss [format %.2f $loss] dB"
    puts "gain_extracted_${label}_db = [format %.4f $extracted]"
    puts "gain_schematic_${label}_db = [format %.4f $schematic]"
    puts "rf_loss_${label}_db = [format %.4f $loss]"
    puts "rf_loss_db = [format %.4f $loss]"
}
