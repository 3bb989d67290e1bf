# Studies of the driver's candidates: netlist forms, runs, figures and the shortlist

package require csv
source [file join [file dirname [info script]] sizing.tcl]

namespace eval meltap::study {
    # Least margins closer than this are alike, and rppd shunts are this wide, in um
    variable alike 0.01
    variable shunt_width 10.0

    # Binding rows of the study and their limits, each with the side it bounds
    variable rows {
        gain             {min 12}
        stability_k      {min 1}
        stability_mu     {min 1}
        iq               {max 25}
        mismatch         {min -3 max 3}
        mismatch_corners {min -3 max 3}
    }

    # The plan's targets on the schematic, which the stability network is chosen on: the rows'
    # limits with the gain, K and mu raised
    variable targets [dict merge $rows {gain {min 13.5} stability_k {min 1.1} stability_mu {min 1.05}}]

    # Corners of the band check on the best few: the three P1dB corners and fast_cold, where the
    # gain-change stretch row binds
    variable band_corners {slow_hot slow_cold_low fast_hot_low fast_cold}
    variable p1db_goal 5.0

    # The gain-change row needs the output at -10 dBm of input about 1.5 dB under P1dB
    variable drive_dbm -10.0
    variable headroom_db 1.5
}

# Add a resistive shunt on each node given, an rppd to vss or vcc with a cap_cmim in series
# where a capacitance is given, split into equal pieces of at most the largest cap_cmim
proc meltap::study::shunts {lines shunts} {
    variable shunt_width
    set added {}
    foreach {node to ohms farads} $shunts {
        set name [string toupper $node]
        set length [meltap::unit_hbt::rppd_length shunt $ohms $shunt_width]
        if {$farads == 0} {
            lappend added [format "XRS_%s %s %s vss rppd w=%gu l=%gu m=1 b=0" $name $node $to $shunt_width $length]
            continue
        }
        lappend added [format "XRS_%s %s s_%s vss rppd w=%gu l=%gu m=1 b=0" $name $node $name $shunt_width $length]
        set count [expr {int(ceil($farads / $meltap::unit_hbt::cmim_max))}]
        set side [meltap::unit_hbt::cmim_side [expr {$farads / $count}]]
        for {set index 0} {$index < $count} {incr index} {
            lappend added [format "XCS_%s_%d s_%s %s cap_cmim w=%gu l=%gu m=1" $name $index $name $to $side $side]
        }
    }
    set result {}
    set inside 0
    set done 0
    foreach line $lines {
        if {[string match ".subckt driver *" $line]} {
            set inside 1
        }
        if {$inside && !$done && [string tolower $line] eq ".ends"} {
            lappend result {*}$added
            set done 1
        }
        lappend result $line
    }
    if {!$done} {
        error "study: the netlist holds no driver to add shunts to"
    }
    return $result
}

# Choose each candidate's bypass form on K and gain alone: of two forms alike in everything
# else, the one with the greater least margin over the rows, and the differential bypass, which
# takes a quarter of the MIM, where the margins are alike
proc meltap::study::choose_forms {table} {
    variable alike
    set chosen [dict create]
    dict for {name found} $table {
        if {![regexp {^(.*)_(ground|differential)$} $name -> stem form]} {
            dict set chosen $name $found
            continue
        }
        set other ${stem}_[expr {$form eq "ground" ? "differential" : "ground"}]
        if {![dict exists $table $other]} {
            dict set chosen $name $found
            continue
        }
        set mine [lindex [least_margin $found] 0]
        set theirs [lindex [least_margin [dict get $table $other]] 0]
        if {$mine > $theirs + $alike || (abs($mine - $theirs) <= $alike && $form eq "differential")} {
            dict set chosen $name $found
        }
    }
    return $chosen
}

# Expected area of a candidate from the built tiles' bounding boxes: both arrays, the mirror,
# Q2 and the diode unit of each half, the enable switch and every cap_cmim outside the units.
# A bypass other than the built arrays' changes each unit's plate by the difference of the squares.
# The differential bypass takes each array unit's own plate out and adds one pair cap a unit.
proc meltap::study::area {tiles units replicas form bypass capacitors} {
    set array [dict get $tiles array_$units]
    set mirror [dict get $tiles mirror_$replicas]
    set total [expr {2.0 * $array + $mirror + 4.0 * [dict get $tiles unit] + [dict get $tiles enable]}]
    if {$form eq "ground" && [dict exists $tiles bypass]} {
        set plate [meltap::unit_hbt::cmim_side $bypass]
        set built [meltap::unit_hbt::cmim_side [dict get $tiles bypass]]
        set total [expr {$total + 2.0 * $units * ($plate * $plate - $built * $built)}]
    }
    foreach farads $capacitors {
        set side [meltap::unit_hbt::cmim_side $farads]
        set total [expr {$total + $side * $side}]
    }
    if {$form eq "differential"} {
        set plate [meltap::unit_hbt::cmim_side $bypass]
        set pair [meltap::unit_hbt::cmim_side [expr {$bypass / 2.0}]]
        set total [expr {$total - 2.0 * $units * $plate * $plate + $units * $pair * $pair}]
    }
    return $total
}

# Split a netlist into the lines of each subckt, by name
proc meltap::study::subckts {lines} {
    set found [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set name [lindex $words 1]
        }
        if {$name ne ""} {
            dict lappend found $name $line
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            set name ""
        }
    }
    return $found
}

# Give a copy of the unit's subckt under a new name, with its bypass line replaced
proc meltap::study::unit_copy {lines name ports replacement} {
    set copy {}
    set replaced 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                lappend copy [join [concat .subckt $name [lrange $words 2 end] $ports]]
            }
            xcb {
                incr replaced
                if {$replacement ne ""} {
                    lappend copy $replacement
                }
            }
            default {
                lappend copy $line
            }
        }
    }
    if {$replaced != 1} {
        error "study: the unit's subckt holds $replaced bypass lines XCB, not one"
    }
    return $copy
}

# Turn the driver's netlist to the differential bypass: each Q0 unit of A and its unit of B
# lose their bypass to ground and share one cap_cmim between their emitters, of half the
# capacitance, which gives the differential signal the same emitter impedance
proc meltap::study::differential {lines bypass} {
    set unit [meltap::unit_hbt::cell_name driver]
    set units [dict get [subckts $lines] $unit]
    set open [unit_copy $units ${unit}_open ei ""]
    set side [meltap::unit_hbt::cmim_side [expr {$bypass / 2.0}]]
    set result {}
    set pairs [dict create]
    set closed 0
    foreach line $lines {
        if {[regexp [format {^(XQ0([AB])\d+\[(\d+)\])(\s.*\s)%s$} $unit] $line -> name half index nodes]} {
            set node e[string tolower $half]_$index
            lappend result "$name$nodes$node ${unit}_open"
            dict incr pairs $index
            continue
        }
        if {[string tolower $line] eq ".ends" && [dict size $pairs] > 0 && !$closed} {
            dict for {index count} $pairs {
                if {$count != 2} {
                    error "study: Q0 unit $index has $count halves, not two"
                }
                lappend result "XCP\[$index\] ea_$index eb_$index cap_cmim w=${side}u l=${side}u m=1"
            }
            set closed 1
        }
        lappend result $line
    }
    if {[dict size $pairs] == 0} {
        error "study: the netlist holds no Q0 unit to pair"
    }
    concat $result $open
}

# Short one cap_cmim of the bypass in half A, as the bypass fault does: the first Q0 unit's
# own bypass for the bypass to ground, or the first pair's for the differential one
proc meltap::study::shorted {lines} {
    set result {}
    set done 0
    foreach line $lines {
        if {!$done && [regexp {^XCP\[(\d+)\] (\S+) (\S+) cap_cmim} $line -> index a b]} {
            lappend result "Vshort $a $b 0"
            set done 1
            continue
        }
        lappend result $line
    }
    if {$done} {
        return $result
    }
    set unit [meltap::unit_hbt::cell_name driver]
    set units [dict get [subckts $lines] $unit]
    set short [unit_copy $units ${unit}_shorted "" "Vshort e ei 0"]
    set result {}
    foreach line $lines {
        if {!$done && [regexp [format {^(XQ0A\d+\[\d+\]\s.*\s)%s$} $unit] $line -> head]} {
            lappend result "$head${unit}_shorted"
            set done 1
            continue
        }
        lappend result $line
    }
    if {!$done} {
        error "study: the netlist holds no bypass of half A to short"
    }
    concat $result $short
}

# Read the values that signoff sim wrote, as row to a list of where and value
proc meltap::study::values {file} {
    if {[catch {open $file} channel]} {
        error "study: cannot read $file"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "study: $file does not begin with the header of signoff's values"
    }
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        lassign $fields row where value
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "study: cannot read the line '$line' of $file"
        }
        dict lappend found $row [list $where $value]
    }
    return $found
}

# Read every figure that a bench's log prints as "name = value", refusing a log that prints none
# and a figure printed twice
proc meltap::study::printed {log} {
    if {[catch {open $log} channel]} {
        error "study: cannot read $log"
    }
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    foreach line $lines {
        if {![regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        # Refuse nan and inf as well, which Tcl takes for doubles
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "study: the figure $name in $log is '$value', not a number"
        }
        if {[dict exists $figures $name]} {
            error "study: $log prints $name twice"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "study: $log prints no figure"
    }
    return $figures
}

# Read one figure that a bench's log prints as "name = value"
proc meltap::study::figure {log name} {
    if {[catch {open $log} channel]} {
        error "study: cannot read $log"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "study: no figure $name in $log"
    }
    return $value
}

# Give the worst value of a row over its corners, with where it stands: the least for a lower
# limit, the greatest for an upper one, and for a band the one nearer its edge
proc meltap::study::worst {row found {bounds ""}} {
    variable rows
    if {$bounds eq ""} {
        set bounds $rows
    }
    set limits [dict get $bounds $row]
    if {![dict exists $found $row] || [llength [dict get $found $row]] == 0} {
        error "study: no value of the row $row"
    }
    set best {}
    foreach pair [dict get $found $row] {
        lassign $pair where value
        set margin [margin $limits $value]
        if {$best eq "" || $margin < [lindex $best 2]} {
            set best [list $value $where $margin]
        }
    }
    return $best
}

# Give a value's margin to its limits over the size of the limit, negative when it misses
proc meltap::study::margin {limits value} {
    set margins {}
    if {[dict exists $limits min]} {
        set limit [dict get $limits min]
        lappend margins [expr {($value - $limit) / max(abs($limit), 1.0)}]
    }
    if {[dict exists $limits max]} {
        set limit [dict get $limits max]
        lappend margins [expr {($limit - $value) / max(abs($limit), 1.0)}]
    }
    tcl::mathfunc::min {*}$margins
}

# Give each candidate's least margin over the rows at their worst corners, with the row that sets it
proc meltap::study::least_margin {found {bounds ""}} {
    variable rows
    if {$bounds eq ""} {
        set bounds $rows
    }
    set least {}
    foreach row [dict keys $bounds] {
        lassign [worst $row $found $bounds] value where margin
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $row $where $value]
        }
    }
    return $least
}

# Shortlist the candidates with the most margin at their worst corner, the greatest least margin first
proc meltap::study::shortlist {table count {bounds ""}} {
    set ranked {}
    dict for {name found} $table {
        lappend ranked [list $name [lindex [least_margin $found $bounds] 0]]
    }
    lrange [lmap pair [lsort -real -decreasing -index 1 $ranked] {lindex $pair 0}] 0 $count-1
}

# Pick the candidates that the screen passes on the specification's K and mu at its corners, the
# greatest of a gain figure first, or where too few pass, those with the greatest least margin on them
proc meltap::study::screened {table gains count} {
    variable rows
    set bounds [dict filter $rows key stability_k stability_mu]
    set passed {}
    set others {}
    dict for {name found} $table {
        lassign [least_margin $found $bounds] margin
        if {$margin >= 0} {
            if {![dict exists $gains $name]} {
                error "study: no gain figure of the candidate $name"
            }
            lappend passed [list $name [dict get $gains $name]]
        } else {
            lappend others [list $name $margin]
        }
    }
    set chosen [lmap pair [lsort -real -decreasing -index 1 $passed] {lindex $pair 0}]
    if {[llength $chosen] < $count} {
        lappend chosen {*}[lmap pair [lsort -real -decreasing -index 1 $others] {lindex $pair 0}]
    }
    lrange $chosen 0 $count-1
}

# Estimate of the gain-change stretch row at one corner: the output at the drive of -10 dBm
# against P1dB, as the headroom in dB, least over the frequencies held in both
proc meltap::study::headroom {p1db gains} {
    variable drive_dbm
    set least {}
    dict for {frequency value} $p1db {
        if {![dict exists $gains $frequency]} {
            error "study: no gain at [expr {$frequency / 1e9}] GHz for the headroom"
        }
        set room [expr {$value - ($drive_dbm + [dict get $gains $frequency])}]
        if {$least eq "" || $room < [lindex $least 0]} {
            set least [list $room $frequency]
        }
    }
    if {$least eq ""} {
        error "study: no P1dB for the headroom"
    }
    return $least
}

# Run shell commands jobs at a time, each from its own script in the folder, and give the CPU
# seconds of all
proc meltap::study::run_all {commands title scripts jobs} {
    if {$commands eq ""} {
        return 0.0
    }
    file delete -force $scripts
    file mkdir $scripts
    set index 0
    foreach command $commands {
        set channel [open $scripts/[incr index].sh w]
        puts $channel $command
        close $channel
    }
    puts "study: $title, [llength $commands] runs, $jobs at a time"
    set script "TIMEFORMAT='%3U %3S'; time (ls [list $scripts]/*.sh | xargs -P $jobs -n 1 bash)"
    catch {exec bash -c $script 2>@1} times
    if {![regexp -line {^(\d+\.\d+) (\d+\.\d+)$} $times -> user system]} {
        error "study: $title gave no CPU times: $times"
    }
    expr {$user + $system}
}

# Give the command that runs signoff sim on a candidate from the project's root. signoff sim exits 1
# when a row is missed, so only the values that it writes decide.
proc meltap::study::simulate_command {root config benches candidate out args} {
    set command [list signoff sim $config {*}$benches --schematic -j 1 --out $out \
        -D netlists=$candidate -D benches=$candidate/benches {*}$args]
    return "cd [list $root] && [join $command] > [list $out.log] 2>&1; test -f [list $out/spec/values.csv]"
}

package provide meltap::study 0.1
