# Load check of both halves through the balun and the output ladder, with stepped drive

namespace eval meltap::band_check {
    variable source 10.0
    variable settle 30e-9
    variable steps 100

    # Each held level settles for some cycles and is read over the cycles after them
    variable settle_cycles 8
    variable measure_cycles 4

    # Drive levels of one transient in dB about the estimate; a pair runs at most this many transients
    variable offsets {-3 -2 -1 0 1 2 3}
    variable most_runs 3

    variable devices {q0 q1 q2 diode}
}

# Netlist of both halves: the testbench's sources, ideal centre-tapped balun, output ladder and port
# The balun holds each collector at vcc plus or minus half the secondary's voltage, so the even
# mode sees a short at the centre tap, and feeds the secondary half the difference of the
# collectors' currents.
proc meltap::band_check::netlist {driver values include} {
    variable source
    if {![regexp {(?s)(\.subckt match_output .*?\n\.ends)} $include -> ladder]} {
        error "band check: the match include holds no subcircuit match_output"
    }
    set lines [meltap::sizing::half_subcircuit $driver $values]
    lappend lines {*}[split $ladder \n] \
        "XA vcc vbias out_a drive_a half" "XB vcc vbias out_b drive_b half" \
        "Rsource_a source_a drive_a $source" "Rsource_b source_b drive_b $source" \
        "Vsense_a tap_a out_a 0" "Vsense_b tap_b out_b 0" \
        "Ebalun_a tap_a vcc secondary 0 0.5" "Ebalun_b tap_b vcc secondary 0 -0.5" \
        "Bbalun 0 secondary i = 0.5 * (i(Vsense_b) - i(Vsense_a))" \
        "Xmatch port secondary match_output" "Rport port 0 $meltap::sizing::port"
}

# Deck of the small-signal gain from each source to the port, with the load on collector A
proc meltap::band_check::gain_deck {driver values include corner frequency} {
    set lines [meltap::sizing::head $driver $corner \
        "MELTAP band check, small-signal gain of both halves at $corner, [format %.3g $frequency] Hz (written by lib/meltap/band_check.tcl)"]
    lappend lines {*}[netlist $driver $values $include] \
        "Vsource_a source_a 0 dc 0 ac 1" "Vsource_b source_b 0 dc 0 ac -1" \
        ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let gain_v = mag(v(port))" \
        "let load = (v(out_a) - v(vcc)) / (-i(vsense_a))" \
        "let load_re = real(load)" "let load_im = imag(load)" \
        "print gain_v" "print load_re" "print load_im" ".endc" ".end"
    join $lines \n
}

# Windows of the held levels, each from and to in seconds, and the drive's envelope
proc meltap::band_check::windows {frequency amplitudes} {
    variable settle
    variable settle_cycles
    variable measure_cycles
    set period [expr {1.0 / $frequency}]
    set start [expr {ceil($settle * $frequency - 1e-9) * $period}]
    set hold [expr {($settle_cycles + $measure_cycles) * $period}]

    # Settle once at the first level, then ramp to each next level over half a cycle
    set envelope [list 0 [lindex $amplitudes 0]]
    set windows [list [list [expr {$start - $measure_cycles * $period}] $start]]
    set time $start
    foreach previous [lrange $amplitudes 0 end-1] amplitude [lrange $amplitudes 1 end] {
        lappend envelope $time $previous [expr {$time + 0.5 * $period}] $amplitude
        lappend windows [list [expr {$time + $settle_cycles * $period}] [expr {$time + $hold}]]
        set time [expr {$time + $hold}]
    }
    list $windows $envelope
}

# Deck of one stepped transient: the fundamental and second harmonic at the port and every peak VCE of each level
proc meltap::band_check::deck {driver values include corner frequency amplitudes} {
    variable steps
    variable devices
    set period [expr {1.0 / $frequency}]
    lassign [windows $frequency $amplitudes] windows envelope
    set lines [meltap::sizing::head $driver $corner \
        "MELTAP band check, both halves at $corner, [format %.3g $frequency] Hz, [llength $amplitudes] drive levels (written by lib/meltap/band_check.tcl)"]
    lappend lines {*}[netlist $driver $values $include] \
        "Venvelope envelope 0 pwl([join [lmap value $envelope {format %.6g $value}] { }])" \
        "Bsource_a source_a 0 v = v(envelope) * sin(2 * pi * $frequency * time)" \
        "Bsource_b source_b 0 v = -v(envelope) * sin(2 * pi * $frequency * time)" \
        ".control" "set num_threads=1" \
        [format "tran %.4g %.6g 0" [expr {$period / $steps}] [lindex $windows end 1]] \
        "let sine_1 = v(port) * sin(2 * pi * $frequency * time)" \
        "let cosine_1 = v(port) * cos(2 * pi * $frequency * time)" \
        "let sine_2 = v(port) * sin(4 * pi * $frequency * time)" \
        "let cosine_2 = v(port) * cos(4 * pi * $frequency * time)"
    foreach half {a b} {
        lappend lines "let vce_q0_$half = v(x$half.c0) - v(x$half.xq0_1.ei)" \
            "let vce_q1_$half = v(x$half.c1) - v(x$half.xq1_1.ei)" \
            "let vce_q2_$half = v(x$half.y3) - v(x$half.xq2.ei)" \
            "let vce_diode_$half = v(vbias) - v(x$half.xd1.ei)"
    }

    # Read each level over its window, the Fourier integrals at f and 2f and every peak
    set index 0
    foreach window $windows {
        incr index
        lassign $window from to
        set span [format "from=%.6g to=%.6g" $from $to]
        foreach name {sine_1 cosine_1 sine_2 cosine_2} {
            lappend lines "meas tran ${name}_$index integ $name $span"
        }
        foreach device $devices {
            foreach half {a b} {
                lappend lines "meas tran vce_${device}_${half}_$index max vce_${device}_$half $span"
            }
        }
        foreach harmonic {1 2} name {output second} {
            lappend lines [format "let %s_%d = 2 * sqrt(sine_%d_%d^2 + cosine_%d_%d^2) / %.6g" \
                $name $index $harmonic $index $harmonic $index [expr {$to - $from}]]
        }
        lappend lines "print output_$index" "print second_$index"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Figures that a stepped transient prints for its levels
proc meltap::band_check::figures {count} {
    variable devices
    set figures {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend figures output_$index second_$index
        foreach device $devices {
            lappend figures vce_${device}_a_$index vce_${device}_b_$index
        }
    }
    return $figures
}

# Levels of a stepped transient, each device's peak the greater of the two halves'
proc meltap::band_check::levels {result amplitudes} {
    variable devices
    set levels {}
    set index 0
    foreach amplitude $amplitudes {
        incr index
        set level [dict create amplitude $amplitude output_v [dict get $result output_$index] \
            second_v [dict get $result second_$index]]
        foreach device $devices {
            dict set level vce_${device}_v [expr {max([dict get $result vce_${device}_a_$index], [dict get $result vce_${device}_b_$index])}]
        }
        lappend levels $level
    }
    return $levels
}

# Drive levels of a transient, or "" once 1 dB of compression is bracketed
# The first transient sits about the estimate. When its levels all lie on one side of 1 dB, the
# next continues their steps beyond the last level on that side.
proc meltap::band_check::next_levels {levels gain estimate} {
    variable offsets
    set step [expr {[lindex $offsets 1] - [lindex $offsets 0]}]
    if {![llength $levels]} {
        set centre $estimate
    } else {
        set ordered [meltap::load_check::ordered $levels $gain]
        set index [meltap::load_check::first_compressed $ordered]
        if {$index > 0} {
            return ""
        }
        if {$index < 0} {
            set centre [expr {[lindex $ordered end 0] * pow(10.0, ($step - [lindex $offsets 0]) / 20.0)}]
        } else {
            set centre [expr {[lindex $ordered 0 0] * pow(10.0, (-$step - [lindex $offsets end]) / 20.0)}]
        }
    }
    lmap offset $offsets {expr {$centre * pow(10.0, $offset / 20.0)}}
}

# Next transient of a pair as its deck, figures and drive levels, or "" once 1 dB is bracketed
proc meltap::band_check::plan {driver values include state} {
    set amplitudes [next_levels [dict get $state levels] [dict get $state gain] [dict get $state estimate]]
    if {$amplitudes eq ""} {
        return ""
    }
    list [deck $driver $values $include [dict get $state corner] [dict get $state frequency] $amplitudes] \
        [figures [llength $amplitudes]] $amplitudes
}

# Add a transient's levels to its pair
proc meltap::band_check::take {state result} {
    dict set state levels [concat [dict get $state levels] [levels $result [dict get $state pending]]]
    dict set state runs [expr {[dict get $state runs] + 1}]
}

# Find P1dB, every peak VCE and HD2 at it for each corner and frequency, all pairs one transient a round
# Estimates holds each corner's P1dB in dBm, from which the first transient's drive is planned.
proc meltap::band_check::search {driver values include estimates pairs folder} {
    variable most_runs
    set port $meltap::sizing::port

    # Read the small-signal gain of every pair
    set runs {}
    foreach pair $pairs {
        lassign $pair corner frequency
        set key [format "%s_%.2fGHz" $corner [expr {$frequency / 1e9}]]
        lappend runs [list $folder/$key/gain run [gain_deck $driver $values $include $corner $frequency] {gain_v load_re load_im}]
    }
    set gains [meltap::ngspice::batch $runs]
    set searches {}
    foreach pair $pairs {
        lassign $pair corner frequency
        set key [format "%s_%.2fGHz" $corner [expr {$frequency / 1e9}]]
        set small [dict get $gains $folder/$key/gain]
        set output [expr {sqrt(2.0 * $port * [meltap::sizing::watts [dict get $estimates $corner]])}]
        set estimate [expr {$output / ([dict get $small gain_v] * pow(10.0, -1.0 / 20.0))}]
        dict set searches $key [dict create corner $corner frequency $frequency gain [dict get $small gain_v] \
            small $small estimate $estimate levels {} runs 0 done 0]
    }

    # Run one transient of every open pair a round
    set searches [meltap::load_check::rounds $searches $most_runs $folder run "band check" "stepped transients" \
        [list meltap::band_check::plan $driver $values $include] meltap::band_check::take]

    # Read P1dB, the peaks and HD2 at it from every pair
    set found {}
    dict for {key state} $searches {
        dict with state {}
        set p1db [meltap::load_check::at_p1db $levels $gain [expr {2.0 * $port}] {amplitude output_v second_v vce_q0_v vce_q1_v vce_q2_v vce_diode_v}]
        set ordered [meltap::load_check::ordered $levels $gain]
        if {$p1db eq "" || [meltap::load_check::first_compressed $ordered] <= 0} {
            set compressions [lmap entry $ordered {lindex $entry 1}]
            error [format "band check: %s at %.2f GHz finds no two levels about 1 dB of compression in %d transients (%.2f to %.2f dB)" \
                $corner [expr {$frequency / 1e9}] $runs [tcl::mathfunc::max {*}$compressions] [tcl::mathfunc::min {*}$compressions]]
        }
        dict set p1db hd2_dbc [expr {20.0 * log10([dict get $p1db second_v] / [dict get $p1db output_v])}]
        dict set p1db gain_db [expr {20.0 * log10($gain)}]
        dict set p1db load [list [dict get $small load_re] [dict get $small load_im]]
        dict set p1db runs $runs
        dict set p1db table [lmap entry $ordered {dict replace [lindex $entry 2] compression_db [lindex $entry 1]}]
        dict set found $corner $frequency $p1db
    }
    return $found
}

# List each P1dB and peak VCE of the band check that misses the specification's limit or else the plan's margin
# Each miss is the corner, the frequency, the figure, its value, the goal and whether the goal is the limit.
proc meltap::sizing::band_misses {found} {
    variable p1db_min_dbm
    variable p1db_margin_db
    variable vce_peak_limit
    variable vce_peak_target
    set unmet {}
    dict for {name byfrequency} $found {
        dict for {frequency figures} $byfrequency {
            set p1db [dict get $figures p1db_dbm]
            set vce [dict get $figures vce_peak_v]
            foreach {limit goal} [list 1 $p1db_min_dbm 0 [expr {$p1db_min_dbm + $p1db_margin_db}]] {
                if {$p1db < $goal} {
                    lappend unmet [list $name $frequency p1db_dbm $p1db $goal $limit]
                    break
                }
            }
            foreach {limit goal} [list 1 $vce_peak_limit 0 $vce_peak_target] {
                if {$vce > $goal} {
                    lappend unmet [list $name $frequency vce_peak_v $vce $goal $limit]
                    break
                }
            }
        }
    }
    return $unmet
}

# Run the band check at the bounding corners and the check frequencies, and list each figure that misses
proc meltap::sizing::band {sizing include folder} {
    variable power_corners
    variable vce_corners
    variable check_frequencies
    dict with sizing {}
    set load [dict get $values load]
    set names [concat $power_corners $vce_corners]
    set estimates [dict create {*}[concat {*}[lmap name $names {list $name [dict get $transient chosen $name $load p1db_dbm]}]]]
    set pairs {}
    foreach name $names {
        foreach frequency $check_frequencies {
            lappend pairs [list $name $frequency]
        }
    }
    puts "sizing: band check of both halves at [llength $names] corners and [llength $check_frequencies] frequencies"
    set found [meltap::band_check::search $driver $values $include $estimates $pairs $folder]

    # Keep the figures at P1dB and the misses
    set unmet [band_misses $found]
    set brief [dict map {name byfrequency} $found {
        dict map {frequency figures} $byfrequency {
            dict filter $figures key amplitude p1db_dbm vce_* hd2_dbc gain_db load runs
        }
    }]
    dict set sizing band [dict create found $brief unmet $unmet cpu [meltap::ngspice::cpu_seconds $folder]]
    return [list $sizing $found]
}

package provide meltap::band_check 0.1
