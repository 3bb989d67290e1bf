# Driver sizing: the load window, from the estimate and the held-drive transients

namespace eval meltap::sizing {
    # Limits of the specification and the plan on the large signal
    variable vce_peak_target 1.5
    variable vce_peak_limit 1.6
    variable p1db_min_dbm 5.0

    # The plan's margins at schematic level, 6 dBm of P1dB and a peak VCE of 1.5 V
    variable p1db_margin_db 1.0

    # Corners that bound the load line, for P1dB and for the peak VCE
    variable power_corners {slow_hot slow_cold_low fast_hot_low}
    variable vce_corners {fast_cold fast_hot_high}

    # The transients start at four loads a step of 1.25 apart and add up to two a side beyond an open edge
    variable load_step 1.25
    variable load_count 4
    variable extensions 2
}

# Average current, over the quiescent current, of a junction driven by x thermal voltages with DC degeneration
proc meltap::sizing::average_rise {x degeneration} {
    set excess {{rise x degeneration} {
        expr {[math::special::I_n 0 $x] * exp(-$degeneration * ($rise - 1.0)) - $rise}
    }}
    root $excess 1.0 [math::special::I_n 0 $x] 0.0 $x $degeneration
}

# Fundamental collector current at 1 dB compression, over the quiescent current
# The base is held at RF and the ballast degenerates only the average current, so the
# fundamental is 2 I1(x)/I0(x) times the average, which rises with drive as the bias allows.
proc meltap::sizing::compression_factor {degeneration} {
    set goal [expr {pow(10.0, -1.0 / 20.0)}]
    set low 0.01
    set high 20.0
    set gain {{x degeneration} {
        set rise [meltap::sizing::average_rise $x $degeneration]
        expr {2.0 * [math::special::I_n 1 $x] * $rise / ($x * [math::special::I_n 0 $x])}
    }}
    if {[apply $gain $high $degeneration] > $goal} {
        set x $high
    } else {
        set x [root $gain $low $high $goal $degeneration]
    }
    expr {[apply $gain $x $degeneration] * $x}
}

# Large-signal inputs of a corner: supply, emitter drop, Q0 current, compression factor and knee
proc meltap::sizing::swing_corner {driver result knee name} {
    set corner [corner $driver $name]
    set thermal [expr {1.380649e-23 * ([dict get $corner temp] + 273.15) / 1.602176634e-19}]
    set emitter [dict get $result emitter_v]
    dict create vcc [dict get $corner vcc] emitter $emitter q0 [expr {[dict get $result q0_ma] * 1e-3}] \
        factor [compression_factor [expr {$emitter / $thermal}]] knee $knee
}

# Bounds on the load that one corner sets, each empty when the corner sets none
proc meltap::sizing::corner_bounds {swing power_min vce_max} {
    dict with swing {}
    set current [expr {$factor * $q0}]
    set voltage [expr {$vcc - $emitter - $knee}]
    set power ""
    if {$voltage > 0 && $current * $voltage >= $power_min} {
        set power [expr {$power_min / ($current * $current)}]
    }
    set vce ""
    if {$vcc - $emitter + $voltage > $vce_max} {
        set vce [expr {($vce_max - $vcc + $emitter) / $current}]
    }
    list $power $vce
}

# Bounds of the estimated load window per collector, from the crossings that bound it
# Each corner gives vcc, the emitter drop, the Q0 current, the compression factor and the knee.
# The collector amplitude at P1dB is the lesser of the current-limited and the knee-limited swing.
# A corner that reaches the power at no load gives an infinite lower bound.
proc meltap::sizing::bounds {power_corners vce_corners power_min vce_max} {
    set low 0.0
    set high Inf
    set low_corner ""
    set high_corner ""
    set starved {}
    foreach {name swing} $power_corners {
        lassign [corner_bounds $swing $power_min $vce_max] bound
        dict with swing {}
        set voltage [expr {$vcc - $emitter - $knee}]
        if {$bound eq ""} {
            set best [expr {$factor * $q0 * max($voltage, 1e-9)}]
            dict set starved $name [list [expr {10.0 * log10($best / 1e-3)}] $q0]
            set bound Inf
        }
        if {$bound > $low} {
            set low $bound
            set low_corner $name
        }
        set bound [expr {$voltage * $voltage / $power_min}]
        if {$bound < $high} {
            set high $bound
            set high_corner $name
        }
    }
    foreach {name swing} $vce_corners {
        lassign [corner_bounds $swing $power_min $vce_max] - bound
        if {$bound ne "" && $bound < $high} {
            set high $bound
            set high_corner $name
        }
    }
    dict create low $low high $high low_corner $low_corner high_corner $high_corner starved $starved
}

# Amplitude, power and peak VCE at P1dB for one corner and load
proc meltap::sizing::large_signal {corner load} {
    dict with corner {}
    set amplitude [expr {min($factor * $q0 * $load, $vcc - $emitter - $knee)}]
    dict create amplitude $amplitude \
        p1db_dbm [expr {10.0 * log10($amplitude * $amplitude / $load / 1e-3)}] \
        vce_peak [expr {$vcc - $emitter + $amplitude}]
}

# Least P1dB that the window asks for, in watts
proc meltap::sizing::power_min {} {
    variable p1db_min_dbm
    variable p1db_margin_db
    watts [expr {$p1db_min_dbm + $p1db_margin_db}]
}

# Power in watts of a level in dBm
proc meltap::sizing::watts {dbm} {
    expr {1e-3 * pow(10.0, $dbm / 10.0)}
}

# Margin of one corner at one load, interpolated in log load between the loads it ran at
# A P1dB corner's margin is its P1dB over the goal in dB, a VCE corner's the limit over its peak VCE in volts.
proc meltap::sizing::margin {figures kind goal load} {
    set table {}
    foreach ran [lsort -real [dict keys $figures]] {
        set figure [dict get $figures $ran]
        if {$kind eq "power"} {
            set value [expr {[dict get $figure p1db_dbm] - $goal}]
        } else {
            set value [expr {$goal - [dict get $figure vce_peak_v]}]
        }
        lappend table [expr {log($ran)}] $value
    }
    math::interpolate::interp-linear $table [expr {log($load)}]
}

# Load window from the transients: the widest run of loads where every corner holds its goal
# Found holds, for each corner, its P1dB and peak VCE at each load it ran at. Every corner must
# have run at the same loads. The window is walked on a fine grid in log load; an edge at the
# first or last load it ran at has no corner and is open beyond.
proc meltap::sizing::transient_window {found power_corners vce_corners power_goal vce_goal} {
    set loads ""
    foreach name [concat $power_corners $vce_corners] {
        if {![dict exists $found $name]} {
            error "sizing: the transients hold no figures for $name"
        }
        set ran [lsort -real [dict keys [dict get $found $name]]]
        if {$loads eq ""} {
            set loads $ran
        } elseif {$ran ne $loads} {
            error "sizing: $name ran at loads [join $ran {, }], not at [join $loads {, }] as the other corners"
        }
    }
    if {[llength $loads] < 2} {
        error "sizing: the transients ran at [llength $loads] load; the window needs at least two"
    }
    set first [lindex $loads 0]
    set last [lindex $loads end]
    set count 400
    set runs {}
    set run {}
    set previous_binding ""
    for {set index 0} {$index <= $count} {incr index} {
        set load [expr {$first * pow($last / $first, double($index) / $count)}]
        set worst Inf
        set binding ""
        foreach {kind names goal} [list power $power_corners $power_goal vce $vce_corners $vce_goal] {
            foreach name $names {
                set value [margin [dict get $found $name] $kind $goal $load]
                set scaled [expr {$kind eq "power" ? $value : $value * 10.0}]
                if {$scaled < $worst} {
                    set worst $scaled
                    set binding $name
                }
            }
        }
        if {$worst >= 0} {
            if {$run eq ""} {
                set run [dict create low $load high $load low_corner [expr {$index == 0 ? "" : $previous_binding}]]
            }
            dict set run high $load
            dict set run high_corner ""
        } elseif {$run ne ""} {
            dict set run high_corner $binding
            lappend runs $run
            set run ""
        }
        set previous_binding $binding
        lappend walked [list $load $worst $binding]
    }
    if {$run ne ""} {
        lappend runs $run
    }
    if {![llength $runs]} {
        lassign [lindex [lsort -real -decreasing -index 1 $walked] 0] nearest worst binding
        return [dict create open 0 nearest $nearest binding $binding]
    }
    set widest [lindex [lsort -real -decreasing -index 0 [lmap run $runs {list [expr {[dict get $run high] / [dict get $run low]}] $run}]] 0 1]
    dict set widest open 1
    dict set widest centre [expr {sqrt([dict get $widest low] * [dict get $widest high])}]
    return $widest
}

# Figures of the transients that the generated dict keeps, without each search's levels
proc meltap::sizing::brief {found} {
    dict map {corner loads} $found {
        dict map {load figures} $loads {
            dict filter $figures key p1db_dbm vce_* gain_db levels largest_*
        }
    }
}

# Add a search's figures to the transients found so far
proc meltap::sizing::merge {found more} {
    dict for {corner loads} $more {
        dict for {load figures} $loads {
            dict set found $corner $load $figures
        }
    }
    return $found
}

# Loads of the transients: a few a step apart round a centre
proc meltap::sizing::load_grid {centre} {
    variable load_step
    variable load_count
    set loads {}
    for {set index 0} {$index < $load_count} {incr index} {
        lappend loads [expr {$centre * pow($load_step, $index - ($load_count - 1) / 2.0)}]
    }
    return $loads
}

# Run the bounding corners at some loads
proc meltap::sizing::run_loads {driver values swings loads folder} {
    variable power_corners
    variable vce_corners
    set pairs {}
    foreach load $loads {
        foreach name [concat $power_corners $vce_corners] {
            lappend pairs [list $name $load]
        }
    }
    puts "sizing: load check at [join [lmap load $loads {format %.1f $load}] {, }] ohm"
    meltap::load_check::search $driver $values $swings $pairs $folder
}

# Figures of each corner that miss a goal at a load, as text
proc meltap::sizing::misses {found load power_goal vce_goal} {
    variable power_corners
    variable vce_corners
    set missed {}
    foreach name $power_corners {
        set value [expr {[margin [dict get $found $name] power $power_goal $load] + $power_goal}]
        if {$value < $power_goal} {
            lappend missed [format "%.2f dBm at %s" $value $name]
        }
    }
    foreach name $vce_corners {
        set value [expr {$vce_goal - [margin [dict get $found $name] vce $vce_goal $load]}]
        if {$value > $vce_goal} {
            lappend missed [format "%.3f V at %s" $value $name]
        }
    }
    join $missed ", "
}

# Hold the transients at the chosen load to the specification's limits and Q2's VCE window
proc meltap::sizing::check_load {at_load chosen} {
    variable power_corners
    variable vce_corners
    variable p1db_min_dbm
    variable vce_peak_limit
    variable vce_q2_min
    variable vce_q2_max
    foreach name $power_corners {
        set figures [dict get $at_load $name $chosen]
        if {[dict get $figures p1db_dbm] < $p1db_min_dbm} {
            error [format "sizing: at the chosen %.1f ohm, P1dB at %s is %.2f dBm, under %.1f dBm" $chosen $name [dict get $figures p1db_dbm] $p1db_min_dbm]
        }
    }
    foreach name $vce_corners {
        set figures [dict get $at_load $name $chosen]
        if {[dict get $figures vce_peak_v] > $vce_peak_limit} {
            error [format "sizing: at the chosen %.1f ohm, the peak VCE at %s is %.3f V, over %.1f V" $chosen $name [dict get $figures vce_peak_v] $vce_peak_limit]
        }
    }
    foreach name [concat $power_corners $vce_corners] {
        set figures [dict get $at_load $name $chosen]
        foreach key {largest_q2_least_v largest_q2_v} {
            set vce [dict get $figures $key]
            if {$vce < $vce_q2_min || $vce > $vce_q2_max} {
                error [format "sizing: at the chosen %.1f ohm, Q2's VCE reaches %.3f V at %s at the largest drive, %.4g V, outside %s to %s V" \
                    $chosen $vce $name [dict get $figures largest_v] $vce_q2_min $vce_q2_max]
            }
        }
    }
}

# Pick the load from held-drive transients at the bounding corners
proc meltap::sizing::load {sizing folder} {
    variable vce_peak_target
    variable vce_peak_limit
    variable p1db_min_dbm
    variable p1db_margin_db
    variable power_corners
    variable vce_corners
    variable load_step
    variable extensions
    dict with sizing {}
    set power_goal $p1db_min_dbm
    set power_target [expr {$p1db_min_dbm + $p1db_margin_db}]

    # Estimate the window at the specification's limits and at the plan's margins
    set swings [dict map {name result} $corners {dict get $result swing}]
    set power_swings [concat {*}[lmap name $power_corners {list $name [dict get $swings $name]}]]
    set vce_swings [concat {*}[lmap name $vce_corners {list $name [dict get $swings $name]}]]
    set estimate {}
    foreach {key power vce} [list limits $power_goal $vce_peak_limit margins $power_target $vce_peak_target] {
        set bounds [dict remove [bounds $power_swings $vce_swings [watts $power] $vce] starved]
        dict set estimate $key $bounds
        puts [format "sizing: estimated window for %.1f dBm and %.1f V%s, %.1f ohm (%s) to %.1f ohm (%s)" $power $vce \
            [expr {[dict get $bounds low] < [dict get $bounds high] ? "" : " empty"}] \
            [dict get $bounds low] [dict get $bounds low_corner] [dict get $bounds high] [dict get $bounds high_corner]]
    }

    # Run the transients round the estimate's centre at the limits, and beyond an open edge
    set low [dict get $estimate limits low]
    set high [dict get $estimate limits high]
    set centre [expr {sqrt(min(max($low, 10.0), 1000.0) * min(max($high, 10.0), 1000.0))}]
    set loads [load_grid $centre]
    set found [run_loads $driver $values $swings $loads $folder/transients]
    set added {low 0 high 0}
    while 1 {
        set limits [transient_window $found $power_corners $vce_corners $power_goal $vce_peak_limit]
        if {![dict get $limits open]} {
            break
        }
        set ran [lsort -real [dict keys [dict get $found [lindex $power_corners 0]]]]
        if {[dict get $limits low_corner] eq "" && [dict get $added low] < $extensions} {
            set more [expr {[lindex $ran 0] / $load_step}]
            dict incr added low
        } elseif {[dict get $limits high_corner] eq "" && [dict get $added high] < $extensions} {
            set more [expr {[lindex $ran end] * $load_step}]
            dict incr added high
        } else {
            break
        }
        set found [merge $found [run_loads $driver $values $swings [list $more] $folder/transients]]
    }
    if {![dict get $limits open]} {
        set nearest [dict get $limits nearest]
        error [format "sizing: the transients find no load that gives %.1f dBm of P1dB at %s and keeps every peak VCE at or under %.1f V at %s; at %.1f ohm per collector, the nearest, they give %s" \
            $power_goal [join $power_corners ", "] $vce_peak_limit [join $vce_corners ", "] $nearest \
            [misses $found $nearest $power_goal $vce_peak_limit]]
    }

    # Centre the load in the window at the margins, or else in the window at the limits
    set margins [transient_window $found $power_corners $vce_corners $power_target $vce_peak_target]
    set chosen [dict get [expr {[dict get $margins open] ? $margins : $limits}] centre]
    puts [format "sizing: window at the limits %.1f to %.1f ohm, at the margins %s, load %.1f ohm" \
        [dict get $limits low] [dict get $limits high] \
        [expr {[dict get $margins open] ? [format "%.1f to %.1f ohm" [dict get $margins low] [dict get $margins high]] : "empty"}] $chosen]

    # Run the chosen load at every bounding corner, and hold it to the limits and Q2's window
    set at_load [run_loads $driver $values $swings [list $chosen] $folder/chosen]
    check_load $at_load $chosen

    # List the margins that the chosen load leaves unmet
    set unmet {}
    foreach name $power_corners {
        set short [expr {$power_target - [dict get $at_load $name $chosen p1db_dbm]}]
        if {$short > 0} {
            lappend unmet [list $name p1db_dbm [dict get $at_load $name $chosen p1db_dbm] $power_target $short]
        }
    }
    foreach name $vce_corners {
        set over [expr {[dict get $at_load $name $chosen vce_peak_v] - $vce_peak_target}]
        if {$over > 0} {
            lappend unmet [list $name vce_peak_v [dict get $at_load $name $chosen vce_peak_v] $vce_peak_target $over]
        }
    }
    dict set values load $chosen

    # Estimate P1dB and the peak VCE at the chosen load
    dict for {name result} $corners {
        set large [large_signal [dict get $result swing] $chosen]
        dict set corners $name p1db_dbm [dict get $large p1db_dbm]
        dict set corners $name vce_peak_v [dict get $large vce_peak]
    }

    set transient [dict create estimate $estimate loads [lsort -real [dict keys [dict get $found [lindex $power_corners 0]]]] \
        found [brief $found] limits $limits margins $margins chosen [brief $at_load] unmet $unmet]
    dict create driver $driver values $values corners $corners transient $transient
}
