# Kit KLayout LVS of one tile

lassign $argv cell layout netlist folder
if {$folder eq ""} {
    puts stderr "klayout_lvs.tcl: give the cell, its GDS, its CDL netlist and a run folder"
    exit 2
}

# Find the deck and the inputs
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
foreach {what path} [list deck $deck layout $layout netlist $netlist] {
    if {![file readable $path]} {
        puts stderr "klayout_lvs.tcl: $cell: FAIL, no $what at $path"
        exit 1
    }
}

# Run the deck in a fresh folder
file delete -force $folder
file mkdir $folder
set log [file join $folder run_lvs.out]

# Give the deck a temporary folder of its own, since the kit's PCell library writes fixed names there
file mkdir [file join $folder tmp]
set env(TMPDIR) [file normalize [file join $folder tmp]]
puts "klayout_lvs.tcl: $cell: running the kit's LVS deck"
set failed [catch {
    exec $python $deck --layout=$layout --netlist=$netlist --run_dir=$folder --topcell=$cell >& $log
} message]
set text ""
if {[file readable $log]} {
    set channel [open $log]
    set text [read $channel]
    close $channel
}
if {$failed} {
    puts stderr "klayout_lvs.tcl: $cell: FAIL, the deck stopped: [lindex [split $message \n] 0]"
    exit 1
}

# Judge its summary, which it prints with exit status 0 on a mismatch too
if {![regexp {\|\s*Status\s*\|\s*(\w+)\s*\|} $text -> status]} {
    puts stderr "klayout_lvs.tcl: $cell: FAIL, no Status line in $log"
    exit 1
}
if {![regexp {\|\s*Outcome\s*\|\s*([^|]*?)\s*\|} $text -> outcome]} {
    puts stderr "klayout_lvs.tcl: $cell: FAIL, no Outcome line in $log"
    exit 1
}
if {$status ne "PASS" || ![string match "Comparison mode: PASS*" $outcome]} {
    puts stderr "klayout_lvs.tcl: $cell: FAIL, $status: $outcome (see $folder)"
    exit 1
}
puts "klayout_lvs.tcl: $cell: PASS, $outcome"
