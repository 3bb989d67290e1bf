# Ideal low-pass ladder: impedance, node Q and the coordinate search

package require math::complexnumbers
package require math::optimize

namespace eval meltap::ladder {
    # Resolve +, *, /, real, imag, mod and conj to the complex numbers of tcllib
    namespace path ::math::complexnumbers

    # Exponent of the load cost's norm, near enough the worst case yet smooth for the search
    variable norm 16

    # Weight of the node Q and floor penalties, and the search's bracket and resolution in log of a value
    variable weight 10.0
    variable reach 0.5
    variable resolution 1e-4

    # Least element values of a step down's leading L and trailing C, far under the band's reactances
    variable least_l 1e-12
    variable least_c 1e-15
}

# Refuse anything but a finite positive number, and give it as a double
# A double keeps a ratio of whole numbers such as 60/120 from dividing as integers.
proc meltap::ladder::positive {name value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} good] || !$good} {
        error "ladder: $name is '$value', not a finite positive number"
    }
    expr {double($value)}
}

# Refuse anything but a complex value
proc meltap::ladder::complex_value {name z} {
    if {[catch {llength $z} length] || $length != 2} {
        error "ladder: $name is '$z', not a complex value of two numbers"
    }
    set result {}
    foreach part $z {
        if {![string is double -strict $part] || [catch {expr {abs($part) < Inf}} good] || !$good} {
            error "ladder: $name is '$z', not a complex value of two finite numbers"
        }
        lappend result [expr {double($part)}]
    }
    return $result
}

# Refuse a list that is not L, C, L, C ... ending with a C
proc meltap::ladder::check {elements} {
    if {[catch {llength $elements} count]} {
        error "ladder: the element list is not a list: $elements"
    }
    if {$count == 0} {
        error "ladder: the element list is empty"
    }
    set index 0
    foreach element $elements {
        set kind [expr {$index % 2 ? "C" : "L"}]
        incr index
        if {[catch {llength $element} length] || $length != 2 || [lindex $element 0] ne $kind} {
            error "ladder: element $index is '$element', where {$kind value} belongs"
        }
        positive "the value of element $index" [lindex $element 1]
    }
    if {$count % 2} {
        error "ladder: the element list ends with a series L, not with the shunt C at the device"
    }
    return $elements
}

# Impedances after each element, walking from the port to the device
proc meltap::ladder::walk {elements port frequency} {
    check $elements
    set port [positive "the port" $port]
    set frequency [positive "the frequency" $frequency]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set z [complex $port 0.0]
    set walk {}
    foreach element $elements {
        lassign $element kind value
        set reactance [complex 0.0 [expr {$omega * $value}]]
        if {$kind eq "L"} {
            set z [+ $z $reactance]
        } else {
            set z [/ $z [+ {1.0 0.0} [* $reactance $z]]]
        }
        lappend walk $z
    }
    return $walk
}

# Impedance that the device sees, looking toward the port
proc meltap::ladder::impedance {elements port frequency} {
    lindex [walk $elements $port $frequency] end
}

# Greatest |X|/R over the nodes of the walk, or over its inner nodes, leaving out the device's own
proc meltap::ladder::node_q {elements port frequency {inner 0}} {
    set q 0.0
    set walk [walk $elements $port $frequency]
    if {$inner} {
        set walk [lrange $walk 0 end-2]
    }
    foreach z $walk {
        set q [expr {max($q, abs([imag $z]) / [real $z])}]
    }
    return $q
}

# Fewest equal low-pass L sections under the Q limit, or the count given
proc meltap::ladder::equal {from to q_max centre {count {}}} {
    set from [positive "the port end's resistance" $from]
    set to [positive "the device end's resistance" $to]
    set q_max [positive "the Q limit" $q_max]
    set centre [positive "the centre" $centre]
    if {$from >= $to} {
        error "ladder: a low-pass ladder steps up from $from ohm, so it needs more than $from ohm at the device, not $to ohm"
    }

    # Count the sections
    set fewest [expr {max(1, int(ceil(log($to / $from) / log(1.0 + $q_max * $q_max) - 1e-9)))}]
    if {$count eq ""} {
        set count $fewest
    } elseif {![string is integer -strict $count] || $count < 1} {
        error "ladder: the count is '$count', not a whole number of sections"
    }
    set step [expr {pow($to / $from, 1.0 / $count)}]
    set q [expr {sqrt($step - 1.0)}]
    if {$q > $q_max * (1.0 + 1e-12)} {
        error [format "ladder: %d sections give a Q of %.4f, over the limit of %g; %d is the fewest" $count $q $q_max $fewest]
    }

    # Build each section, the series L on its low side and the shunt C on its high side
    set omega [expr {2.0 * acos(-1) * $centre}]
    set elements {}
    set r $from
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {$r * $step}]
        lappend elements [list L [expr {$q * $r / $omega}]] [list C [expr {$q / ($omega * $next)}]]
        set r $next
    }
    return $elements
}

# Equal low-pass sections stepping down from the port, each a shunt C on its high side and a series
# L on its low side, between a leading series L and a trailing shunt C at the device, both of the
# least value, which the search grows. A low-pass ladder that begins with a series L and ends with the
# device's shunt C so starts a step down to a device under the port's resistance.
proc meltap::ladder::step_down {from to q_max centre count} {
    variable least_l
    variable least_c
    set from [positive "the port end's resistance" $from]
    set to [positive "the device end's resistance" $to]
    set q_max [positive "the Q limit" $q_max]
    set centre [positive "the centre" $centre]
    if {$from <= $to} {
        error "ladder: a step down from $from ohm needs less than $from ohm at the device, not $to ohm"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "ladder: the count is '$count', not a whole number of sections"
    }
    set step [expr {pow($from / $to, 1.0 / $count)}]
    set q [expr {sqrt($step - 1.0)}]
    if {$q > $q_max * (1.0 + 1e-12)} {
        error [format "ladder: %d sections down give a Q of %.4f, over the limit of %g" $count $q $q_max]
    }

    # Build each section from the port's side
    set omega [expr {2.0 * acos(-1) * $centre}]
    set elements [list [list L $least_l]]
    set r $from
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {$r / $step}]
        lappend elements [list C [expr {$q / ($omega * $r)}]] [list L [expr {$q * $next / $omega}]]
        set r $next
    }
    lappend elements [list C $least_c]
    return $elements
}

# Series and parallel resistance of a load
proc meltap::ladder::series_parallel {z} {
    set z [complex_value "the load" $z]
    set series [real $z]
    if {$series <= 0} {
        error "ladder: the load [format {%.4g%+.4gj} {*}$z] ohm has no positive real part"
    }
    list $series [expr {[mod $z] ** 2 / $series}]
}

# Greater log distance of the series and parallel resistance from the target
proc meltap::ladder::deviation {z target} {
    set target [positive "the target" $target]
    lassign [series_parallel $z] series parallel
    expr {max(abs(log($series / $target)), abs(log($parallel / $target)))}
}

# Whether the series resistance clears the low edge and the parallel resistance the high edge
proc meltap::ladder::in_window {z low high} {
    foreach name {low high} {
        set edge [set $name]
        if {![string is double -strict $edge] || [catch {expr {$edge >= 0}} good] || !$good} {
            error "ladder: the $name edge is '$edge', not 0, Inf or a positive number"
        }
    }
    lassign [series_parallel $z] series parallel
    set open_low [expr {$low == 0 || $low == Inf}]
    set open_high [expr {$high == 0 || $high == Inf}]
    if {!$open_low && !$open_high && $low > $high} {
        error "ladder: the window's low edge of $low ohm is above its high edge of $high ohm"
    }
    expr {($open_low || $series >= $low) && ($open_high || $parallel <= $high)}
}

# Power-wave reflection between the device and the ladder
proc meltap::ladder::mismatch {z_device z_ladder} {
    set z_device [complex_value "the device" $z_device]
    set z_ladder [complex_value "the ladder" $z_ladder]
    set sum [mod [+ $z_device $z_ladder]]
    if {$sum == 0} {
        error "ladder: the device and the ladder sum to zero, so the reflection has no value"
    }
    expr {[mod [- $z_device [conj $z_ladder]]] / $sum}
}

# Return loss in dB, infinite at a conjugate match
proc meltap::ladder::return_loss {z_device z_ladder} {
    set reflection [mismatch $z_device $z_ladder]
    if {$reflection == 0} {
        return Inf
    }
    expr {-20.0 * log10($reflection)}
}

# Deviations of the ladder's load over the frequencies
proc meltap::ladder::deviations {elements port target frequencies} {
    if {[catch {llength $frequencies} count] || $count == 0} {
        error "ladder: the frequencies '$frequencies' are not a list of at least one"
    }
    set result {}
    foreach frequency $frequencies {
        lappend result [deviation [impedance $elements $port $frequency] $target]
    }
    return $result
}

# P-norm of a list of values, the mean of their powers
proc meltap::ladder::norm {values} {
    variable norm
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** $norm}]
    }
    expr {($sum / [llength $values]) ** (1.0 / $norm)}
}

# Output ladder's cost, the p-norm of the deviations
proc meltap::ladder::load_cost {elements port target frequencies} {
    norm [deviations $elements $port $target $frequencies]
}

# Worst deviation over the frequencies
proc meltap::ladder::worst_deviation {elements port target frequencies} {
    tcl::mathfunc::max {*}[deviations $elements $port $target $frequencies]
}

# Cost of a ladder from the caller's command, refused unless a finite number
proc meltap::ladder::call_cost {cost elements} {
    set value [{*}$cost $elements]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} good] || !$good} {
        error "ladder: the cost command gave '$value', not a finite number"
    }
    return $value
}

# Cost plus the node Q and floor penalties
proc meltap::ladder::total {elements cost port centre q_max floor inner} {
    variable weight
    set total [expr {[call_cost $cost $elements] + $weight * max(0.0, [node_q $elements $port $centre $inner] - $q_max)}]
    if {$floor > 0} {
        set last [lindex $elements end 1]
        set total [expr {$total + $weight * max(0.0, ($floor - $last) / $floor)}]
    }
    return $total
}

# Whether the ladder meets the node Q limit and the floor
proc meltap::ladder::met {elements port centre q_max floor inner} {
    expr {[node_q $elements $port $centre $inner] <= $q_max && [lindex $elements end 1] >= $floor}
}

# Total with one element scaled by e to the shift
proc meltap::ladder::trial {elements index cost port centre q_max floor inner shift} {
    lset elements $index 1 [expr {[lindex $elements $index 1] * exp($shift)}]
    total $elements $cost $port $centre $q_max $floor $inner
}

# Coordinate search in log of each value from the given start, at most the given passes
# With inner set, the Q limit holds on the ladder's inner nodes only, for a device whose own Q passes it.
proc meltap::ladder::search {elements cost port centre q_max floor sweeps {inner 0}} {
    variable reach
    variable resolution
    check $elements
    set port [positive "the port" $port]
    set centre [positive "the centre" $centre]
    set q_max [positive "the Q limit" $q_max]
    if {![string is double -strict $floor] || [catch {expr {$floor >= 0 && $floor < Inf}} good] || !$good} {
        error "ladder: the floor is '$floor', not 0 or a finite positive capacitance"
    }
    set floor [expr {double($floor)}]
    if {![string is integer -strict $sweeps] || $sweeps < 0} {
        error "ladder: the sweeps are '$sweeps', not a whole number"
    }

    # Search each element in turn, keeping a move only if it lowers the total
    # The penalties bend sharply at each limit, so the minimiser may stop a resolution step past one;
    # a move that breaks a limit the ladder met is not kept, so that the final check does not fail on it.
    set total [total $elements $cost $port $centre $q_max $floor $inner]
    set run 0
    while {$run < $sweeps} {
        incr run
        set moved 0
        for {set index 0} {$index < [llength $elements]} {incr index} {
            set function [list [namespace current]::trial $elements $index $cost $port $centre $q_max $floor $inner]
            lassign [math::optimize::min_bound_1d $function -$reach $reach \
                -guess 0.0 -fguess $total -abserror $resolution -relerror 0.0] shift best
            set candidate $elements
            lset candidate $index 1 [expr {[lindex $elements $index 1] * exp($shift)}]
            if {$best < $total && ([met $candidate $port $centre $q_max $floor $inner] || ![met $elements $port $centre $q_max $floor $inner])} {
                set elements $candidate
                set total $best
                set moved 1
            }
        }

        # Stop when a pass keeps no move
        # Along a narrow valley the moves shrink under the resolution long before the optimum,
        # so this stop is no proof of one; a finer resolution keeps going, slowly.
        if {!$moved} {
            break
        }
    }

    # Refuse a result over the Q limit or under the floor
    set q [node_q $elements $port $centre $inner]
    if {$q > $q_max} {
        error [format "ladder: the search ends with a node Q of %.4f at the centre, over the limit of %g" $q $q_max]
    }
    set last [lindex $elements end 1]
    if {$last < $floor} {
        error [format "ladder: the search ends with the last shunt C at %.4g pF, under the floor of %.4g pF" \
            [expr {$last * 1e12}] [expr {$floor * 1e12}]]
    }
    dict create elements $elements cost [call_cost $cost $elements] node_q $q device_q [node_q $elements $port $centre] sweeps $run
}

package provide meltap::ladder 0.1
