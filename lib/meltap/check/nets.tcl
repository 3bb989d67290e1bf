# Nets of a layout of metal alone in the layout check

# Tell whether a layout holds metal and vias alone, and so no device
proc layout_check::wire_only {instances shapes} {
    if {[llength $instances]} {
        return 0
    }
    set wires {metal1 metal2 metal3 metal4 metal5 metal6 metal7 via1 via2 via3 via4 via5 via6}
    foreach kind {rects triangles} {
        foreach type [dict keys [dict get $shapes $kind]] {
            if {$type ni $wires} {
                return 0
            }
        }
    }
    expr {[dict size [dict get $shapes rects]] > 0}
}

# Read the ports of a cell's subckt from its schematic netlist, refusing one that holds a device
proc layout_check::schematic_ports {netlist} {
    variable cell
    if {![file readable $netlist]} {
        error "no schematic netlist at $netlist, which a layout of metal alone is compared with"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set ports ""
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lmap word [lrange $words 2 end] {expr {[string first = $word] < 0 ? $word : [break]}}]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first ne "" && ![string match {[*$]*} $first]} {
            error "the schematic of $cell holds '[string trim $line]', but its layout is metal alone"
        }
    }
    if {$ports eq ""} {
        error "$netlist holds no subckt $cell with ports"
    }
    return $ports
}

# Check a layout of metal alone against its schematic's ports: every piece of metal lies on a
# labelled net, each port's label on one net, and no net carries two ports; give the problems found
proc layout_check::check_nets {shapes ports} {
    variable cell
    variable parent
    variable piece
    variable piece_layers
    variable type_layers
    variable nets 0
    set count [index_conductors $shapes]
    say "metal alone: $count conductor pieces, against the schematic's ports [join $ports {, }]"

    # Join the pieces that touch on a metal
    array unset parent
    for {set number 0} {$number < $count} {incr number} {
        set parent($number) $number
    }
    for {set number 0} {$number < $count} {incr number} {
        foreach other [touching $piece($number) $piece_layers($number) touch $number] {
            unite $number $other
        }
    }

    # Place each label on the pieces that its box meets
    set problems {}
    set named [dict create]
    foreach label [dict get $shapes labels] {
        lassign $label text layer box
        set found {}
        if {[dict exists $type_layers $layer]} {
            set found [touching $box [dict get $type_layers $layer] meet]
        }
        if {![llength $found]} {
            lappend problems "label off metal: the label $text at [point {*}[lrange $box 0 1]] in $cell lies on no metal"
            continue
        }
        foreach number $found {
            dict set named [root_of $number] $text 1
        }
    }

    # Gather the nets and the ports that each carries
    set members [dict create]
    for {set number 0} {$number < $count} {incr number} {
        dict lappend members [root_of $number] $number
    }
    set nets [dict size $members]
    set placed [dict create]
    dict for {root numbers} $members {
        lassign $piece([lindex $numbers 0]) x1 y1
        set texts [expr {[dict exists $named $root] ? [lsort [dict keys [dict get $named $root]]] : {}}]
        if {![llength $texts]} {
            set one [expr {[llength $numbers] == 1}]
            lappend problems "unlabelled net: [llength $numbers] [expr {$one ? "piece" : "pieces"}] of metal near [point $x1 $y1] in $cell [expr {$one ? "carries" : "carry"}] no label"
        } elseif {[llength $texts] > 1} {
            lappend problems "short: the labels [join $texts { and }] lie on one net near [point $x1 $y1] in $cell"
        }
        foreach text $texts {
            dict lappend placed $text [point $x1 $y1]
        }
    }
    dict for {text where} $placed {
        if {[llength $where] > 1} {
            lappend problems "open: the label $text lies on [llength $where] nets in $cell, near [join $where {, }]"
        }
        if {$text ni $ports} {
            lappend problems "extra label: $text in $cell is not a port of the schematic ([join $ports {, }])"
        }
    }
    foreach port $ports {
        if {![dict exists $placed $port]} {
            lappend problems "missing port: the schematic's port $port has no label on the metal of $cell"
        }
    }
    return $problems
}
