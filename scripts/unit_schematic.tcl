# Schematic netlist of one unit point

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/unit_hbt.tcl
source $root/lib/meltap/points.tcl

# Stop with a message
proc fail {message} {
    puts stderr "unit_schematic.tcl: $message"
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

# Read the point
if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/unit_schematic.tcl POINT OUTPUT.spice|OUTPUT.cdl"
}
lassign $argv point output
if {![dict exists $meltap::points::unit_hbt $point]} {
    fail "'$point' is not a point of meltap::points::unit_hbt ([join [dict keys $meltap::points::unit_hbt] {, }])"
}
if {[catch {
    set unit [meltap::unit_hbt::check [dict get $meltap::points::unit_hbt $point]]
    set sizes [meltap::unit_hbt::geometry $unit]
} message]} {
    fail $message
}

# List the devices the netlist must hold, in SPICE for simulation or in CDL for the kit's KLayout LVS deck
set lvs [string equal [file extension $output] .cdl]
set side [dict get $sizes bypass_side]
set tap_w [expr {[dict get $sizes tap_w] * 1e-6}]
set tap_l [expr {[dict get $sizes tap_l] * 1e-6}]
foreach role {stopper ballast} {
    set $role [list w [dict get $sizes ${role}_w]e-6 l [dict get $sizes ${role}_l]e-6 b 0 m 1]
}
set emitters [dict get $sizes emitters]
if {$lvs} {
    set expected [dict create \
        QQ1 [list {c bi ei sub} npn13G2 [list le 900e-9 we 70e-9 Nx $emitters]] \
        RRS [list {b bi sub} rppd $stopper] \
        RRE [list {ei e sub} rppd $ballast] \
        RRT [list {vss sub} ptap1 [list A [expr {$tap_w * $tap_l}] P [expr {2 * ($tap_w + $tap_l)}]]]]
    set bypass CCB
} else {
    set tap_ohms [expr {1.0 / (1.0 / (9.8e-10 / ($tap_w * $tap_l)) + 1.0 / (9.8e-4 / (2.0 * ($tap_w + $tap_l))))}]
    set expected [dict create \
        XQ1 [list {c bi ei sub} npn13G2 [list Nx $emitters]] \
        XRS [list {b bi sub} rppd $stopper] \
        XRE [list {ei e sub} rppd $ballast] \
        XRT [list {vss sub} ptap1 [list R $tap_ohms w $tap_w l $tap_l]]]
    set bypass XCB
}
if {$side > 0} {
    dict set expected $bypass [list {ei e} cap_cmim [list w ${side}e-6 l ${side}e-6 m 1]]
}

# Prepare the scratch folders
set scratch $root/build/xschem/scratch
set home $root/build/xschem/home
file mkdir $scratch $home/.xschem
set netlist $scratch/[file tail $output]
set log $scratch/[file rootname [file tail $output]].log
file delete $netlist

# Run xschem in batch mode
# Several runs may start together, so each keeps its undo buffer in memory
# and the scratch HOME keeps them out of the user's own .xschem folder.
# xschem exits 0 after most errors, so the netlist itself is checked below.
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
set setup [join [list \
    {set undo_type memory} \
    {set top_is_subckt 1} \
    [list set lvs_netlist $lvs] \
    [list set meltap_sizes $sizes]] {; }]
set env(HOME) $home
if {[catch {
    exec xschem -n -s -q -x --rcfile $kit/xschemrc --tcl $setup \
        -o $scratch -N [file tail $output] $root/xschem/unit_hbt.sch >& $log
} message]} {
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        set message "exit status [lindex $::errorCode 2]"
    }
    fail "xschem failed on $point ($message), see $log"
}
if {![file exists $netlist] || [file size $netlist] == 0} {
    fail "xschem wrote no netlist for $point, see $log"
}

# Rename the subckt and collect its devices
set channel [open $netlist]
set lines [split [string trim [read $channel]] \n]
close $channel
set text {}
set found [dict create]
set header 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {
            if {[lrange $words 2 end] ne {c b e vss}} {
                fail "the subckt ports are '[lrange $words 2 end]', not 'c b e vss'"
            }
            lappend text ".subckt $point c b e vss"
            incr header
        }
        x* - q* - r* - c* {
            dict set found [lindex $words 0] $words
            lappend text $line
        }
        * {
            lappend text $line
        }
    }
}
if {$header != 1} {
    fail "the netlist holds $header subckt headers, not one"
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
    if {[lrange $words 1 $count] ne $nodes || [lindex $words $count+1] ne $model} {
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
puts "unit_schematic.tcl: $point -> $output ([join [dict keys $found]])"
