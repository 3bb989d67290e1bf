# Schematic netlist of one tile point

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/points.tcl
source $root/lib/meltap/xschem.tcl

# Stop with a message
proc fail {message} {
    puts stderr "tile_schematic.tcl: $message"
    exit 1
}

# Convert a SPICE number such as 7.445u to a plain number
proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.e]+)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        return ""
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

# Read the tile and the point
if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/tile_schematic.tcl TILE POINT OUTPUT.spice|OUTPUT.cdl"
}
lassign $argv tile point output
if {$tile ni $meltap::points::tiles} {
    fail "'$tile' is not a tile ([join $meltap::points::tiles {, }])"
}
source $root/lib/meltap/$tile.tcl
if {[catch {
    set values [meltap::${tile}::check [meltap::points::dict_of $point $tile]]

    # List the devices the netlist must hold, in SPICE for simulation or in CDL for the kit's KLayout LVS deck
    set lvs [string equal [file extension $output] .cdl]
    set description [meltap::${tile}::netlist $values $lvs]
} message]} {
    fail $message
}
set ports [dict get $description ports]
set inner [expr {[dict exists $description inner] ? [dict get $description inner] : {}}]
set expected [dict get $description devices]
set sizes [dict get $description sizes]

# Netlist the tile's schematic
if {[catch {
    meltap::xschem::netlist $root $tile $sizes $lvs $root/build/xschem/scratch [file tail $output]
} lines]} {
    fail "$point: $lines"
}

# Name the unit's subckt after the point, as the layout names its unit cell, so that no two
# points define one subckt with different devices
if {[lsearch -index 1 [dict values $expected] unit_hbt] >= 0} {
    set unit_cell [meltap::unit_hbt::cell_name $point]
    if {[catch {meltap::xschem::rename $lines unit_hbt $unit_cell} lines]} {
        fail "$point: $lines"
    }
    set expected [dict map {name device} $expected {
        if {[lindex $device 1] eq "unit_hbt"} {
            lset device 1 $unit_cell
        }
        set device
    }]
}

# Rename the top subckt and collect its devices; the subckts of its tiles follow it unchanged
set text {}
set found [dict create]
set header 0
set top 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {
            incr header
            if {$header > 1} {
                lappend text $line
                continue
            }
            set symbol_ports [lrange $words 2 end]
            set kept [lmap port $symbol_ports {expr {$port in $ports ? $port : [continue]}}]
            if {$kept ne $ports} {
                fail "the subckt ports are '$symbol_ports', which do not hold '$ports' in that order"
            }
            lappend text ".subckt $point $ports"
            set top 1
        }
        .ends {
            set top 0
            lappend text $line
        }
        *.pininfo {
        }
        x* - m* - q* - r* - c* {
            if {$top} {
                dict set found [lindex $words 0] $words
            }
            lappend text $line
        }
        * {
            lappend text $line
        }
    }
}
if {$header < 1} {
    fail "the netlist holds no subckt header"
}

# Drop a port of the symbol that the point leaves out, once no device uses it, unless it is an inner net of the point
foreach port $symbol_ports {
    if {$port ni $ports && $port ni $inner} {
        dict for {name words} $found {
            if {$port in [lrange $words 1 end]} {
                fail "$name uses the port $port, which $point leaves out"
            }
        }
    }
}

# Compare the devices with the geometry
foreach name [dict keys $found] {
    if {![dict exists $expected $name]} {
        fail "the netlist holds $name, which the point does not have"
    }
}
dict for {name device} $expected {
    lassign $device nodes model parameters
    if {![dict exists $found $name]} {
        fail "the netlist lacks $name $model"
    }
    set words [dict get $found $name]
    set count [llength $nodes]
    set matched [expr {[lindex $words $count+1] eq $model}]
    foreach node $nodes word [lrange $words 1 $count] {
        if {$node ne "*" && $node ne $word} {
            set matched 0
        }
    }
    if {!$matched} {
        fail "$name is '[join $words]', expected nodes '$nodes' and model $model"
    }
    set given [dict create]
    foreach word [lrange $words $count+2 end] {
        lassign [split $word =] key value
        dict set given [string tolower $key] $value
    }
    if {[lsort [dict keys $given]] ne [lsort [string tolower [dict keys $parameters]]]} {
        fail "$name has parameters '[dict keys $given]', expected '[dict keys $parameters]'"
    }
    dict for {key value} $parameters {
        set number [spice_number [dict get $given [string tolower $key]]]
        if {$number eq "" || abs($number - $value) > 1e-4 * abs($value) + 1e-18} {
            fail "$name has $key=[dict get $given [string tolower $key]], expected $value"
        }
    }
}

# Write the netlist
set channel [open $output w]
puts $channel [join $text \n]
close $channel
puts "tile_schematic.tcl: $point -> $output ([join [dict keys $found]])"
