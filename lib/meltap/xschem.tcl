# Batch netlist of an xschem schematic with the project's sizes

namespace eval meltap::xschem {}

# Netlist a schematic of xschem/ in SPICE or in CDL, with the sizes in the Tcl dict meltap_sizes,
# and give its lines. The scratch folder keeps the netlist and xschem's log.
proc meltap::xschem::netlist {root schematic sizes lvs scratch name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set home $scratch/home
    file mkdir $scratch $home/.xschem
    set netlist $scratch/$name
    set log $scratch/[file rootname $name].log
    file delete $netlist

    # Run xschem in batch mode
    # Several runs may start together, so each keeps its undo buffer in memory
    # and the scratch HOME keeps them out of the user's own .xschem folder.
    # xschem exits 0 after most errors, so the netlist itself is checked below. Its -q exit gives
    # status 10 on a sound netlist that holds three instance vectors of one symbol, so the run
    # ends with its own exit instead.
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
    set setup [join [list \
        {set undo_type memory} \
        {set top_is_subckt 1} \
        [list set lvs_ignore $lvs] \
        [list set lvs_netlist $lvs] \
        [list set meltap_sizes $sizes]] {; }]
    # Put back only the two variables that the run sets: unsetting the whole env array would cut
    # its link to the process's environment, so that no later change reached a child process
    set changed {HOME XSCHEM_USER_LIBRARY_PATH}
    set saved [array get env]
    set env(HOME) $home
    set env(XSCHEM_USER_LIBRARY_PATH) $root/xschem
    try {
        exec xschem -n -s -x --rcfile $kit/xschemrc --tcl $setup --command {exit 0} \
            -o $scratch -N $name $root/xschem/$schematic.sch < /dev/null >& $log
    } trap CHILDSTATUS {message options} {
        error "xschem failed on $schematic (exit status [lindex [dict get $options -errorcode] 2]), see $log"
    } on error message {
        error "xschem failed on $schematic ($message), see $log"
    } finally {
        foreach variable $changed {
            if {[dict exists $saved $variable]} {
                set env($variable) [dict get $saved $variable]
            } else {
                unset -nocomplain env($variable)
            }
        }
    }
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "xschem wrote no netlist for $schematic, see $log"
    }
    set channel [open $netlist]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# Rename a subckt of a netlist's lines, at its header and at every instance of it. xschem names
# a schematic's subckt after its symbol, so every tile that places the unit symbol would
# otherwise define one subckt unit_hbt with its own devices.
proc meltap::xschem::rename {lines old new} {
    set renamed {}
    set headers 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $old} {
            set line [join [lreplace $words 1 1 $new]]
            incr headers
        } elseif {[string match x* $first] && [lindex $words end] eq $old} {
            set line [join [lreplace $words end end $new]]
        }
        lappend renamed $line
    }
    if {$headers != 1} {
        error "the netlist holds $headers subckts named $old, not one"
    }
    return $renamed
}

package provide meltap::xschem 0.1
