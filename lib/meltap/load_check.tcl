# Held-drive load check of one half

namespace eval meltap::load_check {
    variable frequency 0.9e9
    variable source 10.0
    variable settle 30e-9
    variable cycles 10
    variable steps 100

    # Each search runs at most this many drive levels and stops within this many dB of 1 dB
    variable most_levels 8
    variable tolerance 0.05

    # Steps between levels before the 1 dB point is bracketed, in dB of drive
    variable least_step 1.0
    variable largest_step 6.0

    variable figures {output_v vce_q0_v vce_q1_v vce_q2_v vce_q2_least_v vce_diode_v q0_average_ma}
}

# Netlist of the driven half: the testbench's ideal choke, load, source and DC block
proc meltap::load_check::circuit {driver values load} {
    variable source
    set lines [meltap::sizing::loaded_netlist $driver $values $load]
    lappend lines {*}[meltap::sizing::input_lines $driver $values drive] "Rsource source drive $source"
}

# Deck of one drive level: settle, then read the fundamental and every peak VCE over the last cycles
proc meltap::load_check::deck {driver values corner load amplitude} {
    variable frequency
    variable settle
    variable cycles
    variable steps
    set period [expr {1.0 / $frequency}]
    set stop [expr {$settle + $cycles * $period}]
    set window [format "from=%.6g to=%.6g" $settle $stop]
    set lines [meltap::sizing::head $driver $corner \
        "MELTAP load check, one half at $corner, $load ohm, $amplitude V (written by lib/meltap/load_check.tcl)"]
    lappend lines {*}[circuit $driver $values $load] \
        "Vsource source 0 dc 0 sin(0 $amplitude $frequency)" \
        ".control" "set num_threads=1" \
        [format "tran %.4g %.6g 0" [expr {$period / $steps}] $stop] \
        "let vce_q0 = v(c0) - v(xq0_1.ei)" \
        "let vce_q1 = v(c1) - v(xq1_1.ei)" \
        "let vce_q2 = v(y3) - v(xq2.ei)" \
        "let vce_diode = v(vbias) - v(xd1.ei)" \
        "let in_phase = v(load) * sin(2 * pi * $frequency * time)" \
        "let quadrature = v(load) * cos(2 * pi * $frequency * time)" \
        "meas tran vce_q0_v max vce_q0 $window" \
        "meas tran vce_q1_v max vce_q1 $window" \
        "meas tran vce_q2_v max vce_q2 $window" \
        "meas tran vce_q2_least_v min vce_q2 $window" \
        "meas tran vce_diode_v max vce_diode $window" \
        "meas tran q0_average avg i(vq0) $window" \
        "meas tran sine_integral integ in_phase $window" \
        "meas tran cosine_integral integ quadrature $window" \
        [format "let output_v = 2 * sqrt(sine_integral^2 + cosine_integral^2) / %.6g" [expr {$cycles * $period}]] \
        "let q0_average_ma = 1000 * q0_average" \
        "print output_v vce_q0_v vce_q1_v vce_q2_v vce_q2_least_v vce_diode_v q0_average_ma" \
        ".endc" ".end"
    join $lines \n
}

# Deck of the small-signal gain at the check's frequency, with the first unit's VBE for a hand check
proc meltap::load_check::gain_deck {driver values corner load} {
    variable frequency
    set lines [meltap::sizing::head $driver $corner \
        "MELTAP load check, small-signal gain of one half at $corner, $load ohm (written by lib/meltap/load_check.tcl)"]
    lappend lines {*}[circuit $driver $values $load] \
        "Vsource source 0 dc 0 ac 1" \
        ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let gain_v = mag(v(load))" \
        "let vbe_v = mag(v(xq0_1.bi) - v(xq0_1.ei))" \
        "print gain_v vbe_v" "op" "let q0_ma = 1000 * i(vq0)" "print q0_ma" \
        ".endc" ".end"
    join $lines \n
}

# Compression of a level, in dB against the small-signal gain
proc meltap::load_check::compression {level gain} {
    expr {20.0 * log10([dict get $level output_v] / ([dict get $level amplitude] * $gain))}
}

# Drive levels in order of amplitude, each as amplitude, compression and level
proc meltap::load_check::ordered {levels gain} {
    lsort -real -index 0 [lmap level $levels {list [dict get $level amplitude] [compression $level $gain] $level}]
}

# Index of the first level at or past 1 dB of compression, or -1
proc meltap::load_check::first_compressed {ordered} {
    set index 0
    foreach entry $ordered {
        if {[lindex $entry 1] <= -1.0} {
            return $index
        }
        incr index
    }
    return -1
}

# Next drive level of a search, or "" when the 1 dB point is found
# Once two levels bracket 1 dB, a secant through the two levels nearest to it gives the next,
# halving the bracket in log drive where the secant leaves it. Before that, the drive steps by
# the slope of the nearest two levels, or for one level as if compression grew with the square
# of the drive, held between the least and largest step.
proc meltap::load_check::next_amplitude {levels gain start} {
    variable tolerance
    variable least_step
    variable largest_step
    if {![llength $levels]} {
        return $start
    }
    set ordered [ordered $levels $gain]
    foreach entry $ordered {
        if {abs([lindex $entry 1] + 1.0) <= $tolerance} {
            return ""
        }
    }
    set index [first_compressed $ordered]
    if {$index > 0} {
        set low [expr {log([lindex $ordered [expr {$index - 1}] 0])}]
        set high [expr {log([lindex $ordered $index 0])}]
        lassign [lsort -real -index 0 [lmap entry $ordered {list [expr {abs([lindex $entry 1] + 1.0)}] {*}$entry}]] first second
        lassign $first - a1 c1
        lassign $second - a2 c2
        set x [expr {$c1 == $c2 ? Inf : log($a1) + (-1.0 - $c1) * (log($a2) - log($a1)) / ($c2 - $c1)}]
        if {!($x > $low && $x < $high)} {
            set x [expr {($low + $high) / 2.0}]
        }
        return [expr {exp($x)}]
    }

    # Step up from the largest level when none is compressed, down from the least when all are
    if {$index < 0} {
        set near [lrange $ordered end-1 end]
        set sign 1.0
    } else {
        set near [lreverse [lrange $ordered 0 1]]
        set sign -1.0
    }
    lassign [lindex $near end] a c
    if {[llength $near] == 2} {
        lassign [lindex $near 0] a0 c0
        set slope [expr {($c - $c0) / (20.0 * log10($a / $a0))}]
        set step [expr {$slope < 0 ? abs((-1.0 - $c) / $slope) : $largest_step}]
    } elseif {$c < 0} {
        set step [expr {abs(10.0 * log10(-1.0 / $c))}]
    } else {
        set step $largest_step
    }
    set step [expr {min($largest_step, max($least_step, $step))}]
    expr {$a * pow(10.0, $sign * $step / 20.0)}
}

# Figures at 1 dB of compression, interpolated between the two levels that bracket it,
# or those of a level within the tolerance where no two levels bracket it
proc meltap::load_check::at_p1db {levels gain load {names {amplitude output_v vce_q0_v vce_q1_v vce_q2_v vce_diode_v}}} {
    variable tolerance
    set ordered [ordered $levels $gain]
    set index [first_compressed $ordered]
    if {$index > 0} {
        lassign [lindex $ordered [expr {$index - 1}]] - c1 first
        lassign [lindex $ordered $index] - c2 second
        set fraction [expr {(-1.0 - $c1) / ($c2 - $c1)}]
    } else {
        set nearest [lindex [lsort -real -index 0 [lmap entry $ordered {list [expr {abs([lindex $entry 1] + 1.0)}] [lindex $entry 2]}]] 0]
        if {$nearest eq "" || [lindex $nearest 0] > $tolerance} {
            return ""
        }
        set first [lindex $nearest 1]
        set second $first
        set fraction 0.0
    }
    set result {}
    foreach name $names {
        dict set result $name [expr {[dict get $first $name] + $fraction * ([dict get $second $name] - [dict get $first $name])}]
    }
    set output [dict get $result output_v]
    dict set result p1db_dbm [expr {10.0 * log10($output * $output / $load / 1e-3)}]
    dict set result vce_peak_v [expr {max([dict get $result vce_q0_v], [dict get $result vce_q1_v], [dict get $result vce_q2_v], [dict get $result vce_diode_v])}]
    return $result
}

# Run searches a round at a time, each open search one ngspice run a round, until all are done or the rounds run out
# Plan gives a search's next run as its deck, figures and pending drive, or "" once the search
# is done. Take adds a run's figures to the search.
proc meltap::load_check::rounds {searches most folder name check noun plan take} {
    for {set round 1} {$round <= $most} {incr round} {
        set runs {}
        dict for {key state} $searches {
            if {[dict get $state done]} {
                continue
            }
            set next [{*}$plan $state]
            if {$next eq ""} {
                dict set searches $key done 1
                continue
            }
            lassign $next deck figures pending
            dict set searches $key pending $pending
            lappend runs [list $folder/$key/${name}_$round run $deck $figures]
        }
        if {![llength $runs]} {
            break
        }
        puts "$check: round $round, [llength $runs] $noun"
        set results [meltap::ngspice::batch $runs]
        dict for {key state} $searches {
            if {![dict get $state done]} {
                dict set searches $key [{*}$take $state [dict get $results $folder/$key/${name}_$round]]
            }
        }
    }
    return $searches
}

# Next drive level of a search as its deck, figures and amplitude, or "" once it is done
proc meltap::load_check::plan {driver values state} {
    variable figures
    set amplitude [next_amplitude [dict get $state levels] [dict get $state gain] [dict get $state start]]
    if {$amplitude eq ""} {
        return ""
    }
    list [deck $driver $values [dict get $state corner] [dict get $state load] $amplitude] $figures $amplitude
}

# Add a drive level's figures to its search
proc meltap::load_check::take {state result} {
    dict set result amplitude [dict get $state pending]
    dict set state levels [linsert [dict get $state levels] end $result]
}

# Search P1dB of one half at each corner and load, every search advancing one level a round
# Each search starts from the estimate's P1dB at its corner and load; sizing holds each corner's swing.
proc meltap::load_check::search {driver values swings pairs folder} {
    variable most_levels

    # Read the small-signal gain of every pair
    set runs {}
    foreach pair $pairs {
        lassign $pair corner load
        set key [format "%s_%.1f" $corner $load]
        lappend runs [list $folder/$key/gain run [gain_deck $driver $values $corner $load] {gain_v vbe_v q0_ma}]
    }
    set gains [meltap::ngspice::batch $runs]
    set searches {}
    foreach pair $pairs {
        lassign $pair corner load
        set key [format "%s_%.1f" $corner $load]
        set small [dict get $gains $folder/$key/gain]
        set estimate [meltap::sizing::large_signal [dict get $swings $corner] $load]
        set start [expr {[dict get $estimate amplitude] / ([dict get $small gain_v] * pow(10.0, -1.0 / 20.0))}]
        dict set searches $key [dict create corner $corner load $load gain [dict get $small gain_v] \
            small $small start $start levels {} done 0]
    }

    # Advance every open search by one level a round
    set searches [rounds $searches $most_levels $folder level "load check" "drive levels" \
        [list meltap::load_check::plan $driver $values] meltap::load_check::take]

    # Read P1dB and the peaks at it, and the largest drive's VCE of Q2, from every search
    set found {}
    dict for {key state} $searches {
        dict with state {}
        set p1db [at_p1db $levels $gain $load]
        if {$p1db eq "" && [first_compressed [ordered $levels $gain]] < 0} {
            set least [tcl::mathfunc::min 0.0 {*}[lmap level $levels {compression $level $gain}]]
            error [format "load check: %s at %.1f ohm never reaches 1 dB of compression in %d drive levels (%.2f dB at the deepest, up to %.4g V of drive)" \
                $corner $load [llength $levels] $least [tcl::mathfunc::max {*}[lmap level $levels {dict get $level amplitude}]]]
        }
        if {$p1db eq ""} {
            error [format "load check: %s at %.1f ohm has no drive level under 1 dB of compression in %d drive levels" $corner $load [llength $levels]]
        }
        set largest [lindex [ordered $levels $gain] end 2]
        dict set p1db gain_db [expr {20.0 * log10($gain)}]
        dict set p1db levels [llength $levels]
        dict set p1db largest_v [dict get $largest amplitude]
        dict set p1db largest_q2_least_v [dict get $largest vce_q2_least_v]
        dict set p1db largest_q2_v [dict get $largest vce_q2_v]
        dict set p1db small [dict get $state small]
        dict set p1db table [lmap entry [ordered $levels $gain] {
            dict replace [lindex $entry 2] compression_db [lindex $entry 1]
        }]
        dict set found $corner $load $p1db
    }
    return $found
}

package provide meltap::load_check 0.1
