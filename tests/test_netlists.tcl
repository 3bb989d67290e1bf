# Subckt names across the driver's and the tile points' netlists

source $root/lib/meltap/points.tcl
source $root/lib/meltap/xschem.tcl
source $root/lib/meltap/unit_hbt.tcl
set netlist_cases $root/tests/cases/netlists

# Read each subckt of some netlists, as its lower-case name to a list of file and lines. Case
# and spacing are dropped and comments skipped, as ngspice reads them.
proc subckt_definitions {paths} {
    set definitions [dict create]
    foreach path $paths {
        if {[catch {open $path} channel]} {
            error "cannot read $path"
        }
        set lines [split [read $channel] \n]
        close $channel
        set name ""
        set count 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                if {$name ne ""} {
                    error "$path: .subckt [lindex $words 1] opens inside $name"
                }
                if {[llength $words] < 2} {
                    error "$path: a .subckt line without a name"
                }
                set name [lindex $words 1]
                set body [list [lrange $words 2 end]]
                incr count
            } elseif {$first eq ".ends"} {
                if {$name eq ""} {
                    error "$path: .ends outside a subckt"
                }
                dict lappend definitions $name [list $path $body]
                set name ""
            } elseif {$name ne "" && $first ne "" && ![string match {[*]*} $first]} {
                lappend body $words
            }
        }
        if {$name ne ""} {
            error "$path: subckt $name has no .ends"
        }
        if {$count == 0} {
            error "$path holds no subckt"
        }
    }
    return $definitions
}

# Give each subckt name that two of the netlists define with different lines
proc subckt_clashes {paths} {
    set clashes {}
    dict for {name definitions} [subckt_definitions $paths] {
        lassign [lindex $definitions 0] first_path first_body
        foreach definition [lrange $definitions 1 end] {
            lassign $definition path body
            if {$body ne $first_body} {
                lappend clashes "$name in [file tail $first_path] and [file tail $path]"
                break
            }
        }
    }
    return $clashes
}

# Find a unit 10 nm longer in either order, take one written in other case and spacing
test "finds a subckt defined two ways" {
    set clashes [subckt_clashes [list $netlist_cases/first.spice $netlist_cases/second.spice]]
    expr {$clashes eq {{unit in first.spice and second.spice}} ? 1 : [error $clashes]}
} ok
test "finds a subckt defined two ways in the other order" {
    set clashes [subckt_clashes [list $netlist_cases/second.spice $netlist_cases/first.spice]]
    expr {$clashes eq {{unit in second.spice and first.spice}} ? 1 : [error $clashes]}
} ok
test "takes one subckt written twice in other case and spacing" {
    set clashes [subckt_clashes [list $netlist_cases/first.spice $netlist_cases/same.spice]]
    expr {$clashes eq "" ? 1 : [error $clashes]}
} ok

# Refuse a netlist that is missing, garbled or without a subckt
test "refuses a missing netlist" {
    subckt_clashes [list $netlist_cases/first.spice $netlist_cases/none.spice]
} error "*cannot read*none.spice*"
test "refuses a subckt without .ends" {
    subckt_clashes [list $netlist_cases/unclosed.spice]
} error "*subckt unit has no .ends*"
test "refuses a subckt opened inside another" {
    subckt_clashes [list $netlist_cases/nested.spice]
} error "*.subckt unit opens inside outer*"
test "refuses a netlist without a subckt" {
    subckt_clashes [list $netlist_cases/empty.spice]
} error "*empty.spice holds no subckt*"

# Hold every subckt name to one definition across the netlists that make wrote, so that any
# of them can stand in one deck. ngspice keeps a name's first definition and ignores the rest.
set spice_netlists [list $root/build/xschem/driver.spice]
set cdl_netlists {}
foreach point [meltap::points::names] {
    lappend spice_netlists $root/build/xschem/$point.spice
    lappend cdl_netlists $root/build/xschem/$point.cdl
}
foreach {kind netlist_paths} [list SPICE $spice_netlists CDL $cdl_netlists] {
    test "defines each subckt once across the driver's and the tile points' $kind netlists" {
        set clashes [subckt_clashes $netlist_paths]
        expr {$clashes eq "" ? 1 : [error "defined two ways: [join $clashes {, }]"]}
    } ok
}

# Rename the unit's subckt at its header and instances only, and refuse a netlist without one or with two
set unit_lines {
    {.subckt top c b e vss}
    {XU1 c b e vss sub unit_hbt}
    {XR1 unit_hbt b vss rppd w=1.0u l=5.0u}
    {.ends}
    {.subckt unit_hbt c b e vss sub}
    {XQ1 c b e sub npn13G2 Nx=1}
    {.ends}
}
test "renames the unit's header and instance, and no net" {
    set renamed [meltap::xschem::rename $unit_lines unit_hbt top_unit]
    set expected [lreplace [lreplace $unit_lines 1 1 {XU1 c b e vss sub top_unit}] 4 4 {.subckt top_unit c b e vss sub}]
    expr {$renamed eq $expected ? 1 : [error $renamed]}
} ok
test "refuses to rename a subckt that the netlist lacks" {
    meltap::xschem::rename [lrange $unit_lines 0 3] unit_hbt top_unit
} error "*0 subckts named unit_hbt, not one*"
test "refuses to rename a subckt defined twice" {
    meltap::xschem::rename [concat $unit_lines [lrange $unit_lines 4 end]] unit_hbt top_unit
} error "*2 subckts named unit_hbt, not one*"

# Name each array's and mirror's unit subckt after the unit cell of its layout
foreach point [meltap::points::names] {
    if {![string match tree_array_* $point] && ![string match cc_mirror_* $point]} {
        continue
    }
    test "names $point's unit subckt after its layout's unit cell" {
        set unit_cell [meltap::unit_hbt::cell_name $point]
        set cells [exec $env(PYTHON_EXE) -c {
import sys
import klayout.db
layout = klayout.db.Layout()
layout.read(sys.argv[1])
print(" ".join(cell.name for cell in layout.each_cell()))
} $root/build/gds/$point.gds]
        if {$unit_cell ni $cells} {
            error "the layout holds no cell $unit_cell"
        }
        foreach kind {spice cdl} {
            set definitions [subckt_definitions [list $root/build/xschem/$point.$kind]]
            if {[dict keys $definitions] ne [list $point $unit_cell]} {
                error "$point.$kind defines [dict keys $definitions], not $point and $unit_cell"
            }
        }
    } ok
}
