# Driver sizing: the constant-Q match, equation (4) and the ladders over the band

package require math::complexnumbers
source [file join [file dirname [info script]] ladder.tcl]

namespace eval meltap::sizing {
    variable port 50.0

    # Sections of each ladder, passes of the coordinate search, and points of the band it weighs
    variable sections 6
    variable sweeps 12
    variable band_points 33

    # Frequencies where the collector's load must lie in the window
    variable check_frequencies {0.9e9 1.9e9 2.4e9}

    # The extracted 64-unit array holds 517 fF of collector wiring beyond its devices (array tiles'
    # document, "Collector capacitance"). The output ladder's first shunt holds at least the half's
    # own capacitance and that wiring, scaled by the units, so that the same ladder serves the
    # extracted driver once its include is written again with the extracted capacitance.
    variable wiring_capacitance 517e-15
    variable wiring_units 64
}

# Q of the constant-Q match, equation (4)
proc meltap::sizing::match_q {f_low f_high} {
    set centre [expr {sqrt($f_low * $f_high)}]
    list $centre [expr {$centre / ($f_high - $f_low)}]
}

# Deck of one half at typical for its collector's admittance at one frequency, and of the
# collector's damping branch alone where there is one
# The base feed sees the load check's 10 ohm source, and an AC current drives the collector through its choke.
proc meltap::sizing::collector_deck {driver values frequency} {
    set lines [head $driver typical "MELTAP sizing, collector admittance of one half (written by scripts/sizing.tcl)"]
    lappend lines {*}[half_subcircuit $driver $values] \
        "XA vcc vbias out drive half" "Rsource drive 0 10" "Lchoke vcc out 1u" "Iout 0 out dc 0 ac 1"
    set branch [damping_lines XDP probe collector_damping $driver]
    if {$branch ne ""} {
        lappend lines {*}$branch "Iprobe 0 probe dc 0 ac 1"
    }
    set omega [format "(2 * pi * %.6g)" $frequency]
    lappend lines ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let admittance = 1 / v(out)" "let collector_g_s = real(admittance)" \
        "let collector_c_f = imag(admittance) / $omega" \
        "print collector_g_s" "print collector_c_f"
    if {$branch ne ""} {
        lappend lines "let damping = 1 / v(probe)" "let damping_g_s = real(damping)" \
            "let damping_c_f = imag(damping) / $omega" "print damping_g_s" "print damping_c_f"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Refuse a collector node whose Q at the centre, its whole capacitance against the load, passes the
# constant-Q limit, since the last shunt of the output ladder can be no smaller than that capacitance
proc meltap::sizing::check_collector_q {capacitance wiring load centre q} {
    set node_q [expr {2.0 * acos(-1) * $centre * ($capacitance + $wiring) * $load}]
    if {$node_q > $q} {
        error [format "sizing: the collector node holds %.3f pF at %.4g GHz, %.3f pF of the half with its damping and %.3f pF of wiring, so its Q at %.1f ohm is %.3f, over the constant-Q limit of %.3f" \
            [expr {($capacitance + $wiring) * 1e12}] [expr {$centre / 1e9}] [expr {$capacitance * 1e12}] \
            [expr {$wiring * 1e12}] $load $node_q $q]
    }
    return $node_q
}

# Deck of one half at typical for its input impedance at each of some frequencies
# A voltage source drives the input, so that node inp has a DC path; the choke and the load are the testbench's.
proc meltap::sizing::input_deck {driver values frequencies} {
    set lines [head $driver typical "MELTAP sizing, input impedance of one half (written by scripts/sizing.tcl)"]
    lappend lines {*}[loaded_netlist $driver $values [dict get $values load]]
    lappend lines [rppd_line XRF c0 f feedback [dict get $driver feedback]] \
        "CF f b0 [dict get $values feedback_capacitor]" \
        {*}[input_lines $driver $values inp] \
        "Vin inp 0 dc 0 ac 1"
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach frequency $frequencies {
        lappend lines "ac lin 1 $frequency $frequency" "let impedance = -1 / i(vin)" \
            "let input_re_$index = real(impedance)" "let input_im_$index = imag(impedance)" \
            "print input_re_$index" "print input_im_$index"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Frequencies from one edge to the other in equal steps
proc meltap::sizing::grid {low high count} {
    set step [expr {($high - $low) / ($count - 1)}]
    set frequencies {}
    for {set index 0} {$index < $count} {incr index} {
        lappend frequencies [expr {$low + $index * $step}]
    }
    return $frequencies
}

# Load per collector at a frequency, with the collectors' own capacitance in the first shunt
proc meltap::sizing::collector_load {elements frequency} {
    variable port
    math::complexnumbers::/ [meltap::ladder::impedance $elements $port $frequency] [math::complexnumbers::complex 2.0 0.0]
}

# Refuse an output ladder whose load leaves the window at one of the check frequencies
proc meltap::sizing::check_window {elements low high} {
    variable check_frequencies
    foreach frequency $check_frequencies {
        set load [collector_load $elements $frequency]
        if {![meltap::ladder::in_window $load $low $high]} {
            lassign [meltap::ladder::series_parallel $load] series parallel
            error [format "sizing: the output ladder presents %s ohm per collector at %.2f GHz, outside the window of %.1f to %.1f ohm (series resistance %.1f ohm, parallel %.1f ohm)" \
                [complex_text $load] [expr {$frequency / 1e9}] $low $high $series $parallel]
        }
    }
}

# Text of a complex impedance in ohm
proc meltap::sizing::complex_text {value} {
    set real [math::complexnumbers::real $value]
    set imaginary [math::complexnumbers::imag $value]
    format "%.1f %s j%.1f" $real [expr {$imaginary < 0 ? "-" : "+"}] [expr {abs($imaginary)}]
}

# Size the output ladder from the port to both collectors in series, holding the first shunt at its floor
# The cost weighs each load's series and parallel resistance against the target, as the window does.
proc meltap::sizing::output_ladder {load floor centre q} {
    variable port
    variable sections
    variable f_low
    variable f_high
    variable band_points
    variable sweeps
    set target [expr {2.0 * $load}]
    set start [meltap::ladder::equal $port $target $q $centre $sections]
    lset start end 1 [expr {max([lindex $start end 1], $floor)}]
    set cost [list apply {{port target frequencies elements} {
        meltap::ladder::load_cost $elements $port $target $frequencies
    }} $port $target [grid $f_low $f_high $band_points]]
    meltap::ladder::search $start $cost $port $centre $q $floor $sweeps
}

# Size the input ladder from the port to both inputs in series, absorbing their capacitance, and
# start from a step down where the terminated inputs hold less than the port's resistance
# Device holds each frequency with the impedance of both inputs, the absorbed capacitance taken out.
# The inputs' own capacitance gives their node a Q above the limit whatever the ladder, so the limit
# holds on the ladder's inner nodes.
proc meltap::sizing::input_ladder {device parallel absorbed centre q} {
    variable port
    variable sections
    variable sweeps
    if {$parallel > $port} {
        set start [meltap::ladder::equal $port $parallel $q $centre $sections]
    } else {
        set start [meltap::ladder::step_down $port $parallel $q $centre [expr {$sections - 1}]]
    }
    lset start end 1 [expr {max([lindex $start end 1], $absorbed)}]
    meltap::ladder::search $start [list meltap::sizing::input_cost $device] $port $centre $q $absorbed $sweeps 1
}

# Cost of an input ladder: the p-norm of its mismatch over the band, as the output's
proc meltap::sizing::input_cost {device elements} {
    variable port
    meltap::ladder::norm [lmap {frequency impedance} $device {
        meltap::ladder::mismatch $impedance [meltap::ladder::impedance $elements $port $frequency]
    }]
}

# Elements of a ladder as placed, its last shunt less what the device holds
proc meltap::sizing::placed {ladder} {
    set elements [dict get $ladder elements]
    lset elements end 1 [expr {[lindex $elements end 1] - [dict get $ladder absorbed]}]
    return $elements
}

# Match 50 ohm to both collectors in series and to both inputs in series, over the band
proc meltap::sizing::match {sizing folder} {
    variable f_low
    variable f_high
    variable port
    variable check_frequencies
    variable band_points
    variable wiring_capacitance
    variable wiring_units
    set driver [dict get $sizing driver]
    set values [dict get $sizing values]
    set load [dict get $values load]
    lassign [match_q $f_low $f_high] centre q
    set omega [expr {2.0 * acos(-1) * $centre}]

    # Read the collector's admittance, its damping branch's and the input's impedance of one half
    set names {collector_g_s collector_c_f}
    if {[dict get $driver collector_damping] > 0} {
        lappend names damping_g_s damping_c_f
    }
    set collector [meltap::ngspice::run $folder/collector run [collector_deck $driver $values $centre] $names]
    set own [dict get $collector collector_c_f]
    if {$own <= 0} {
        error [format "sizing: the collector of one half holds %.4g F at the band's centre; the output ladder can absorb only a capacitance" $own]
    }
    set frequencies [grid $f_low $f_high 17]
    set figures {}
    for {set index 0} {$index <= [llength $frequencies]} {incr index} {
        lappend figures input_re_$index input_im_$index
    }
    set input [meltap::ngspice::run $folder/input run [input_deck $driver $values [linsert $frequencies 0 $centre]] $figures]

    # Size the output ladder, its first shunt at least the collectors' own and the array's wiring
    set wiring [expr {$wiring_capacitance * [dict get $driver units] / double($wiring_units)}]
    set collector_q [check_collector_q $own $wiring $load $centre $q]
    set floor [expr {($own + $wiring) / 2.0}]
    puts [format "sizing: output ladder, first shunt at least %.3f pF per collector (%.3f pF of its own and %.3f pF of wiring)" \
        [expr {2e12 * $floor}] [expr {1e12 * $own}] [expr {1e12 * $wiring}]]
    set output [output_ladder $load $floor $centre $q]
    set elements [dict get $output elements]
    set window [dict get $sizing transient limits]
    set low [expr {[dict get $window low_corner] eq "" ? 0.0 : [dict get $window low]}]
    set high [expr {[dict get $window high_corner] eq "" ? Inf : [dict get $window high]}]
    check_window $elements $low $high
    set loads {}
    foreach frequency $check_frequencies {
        set value [collector_load $elements $frequency]
        lappend loads $frequency [list [math::complexnumbers::real $value] [math::complexnumbers::imag $value]]
    }
    dict set output absorbed [expr {$own / 2.0}]
    dict set output inner 0
    dict set output floor $floor
    dict set output loads $loads
    dict set output deviation [meltap::ladder::worst_deviation $elements $port [expr {2.0 * $load}] [grid $f_low $f_high $band_points]]

    # Size the input ladder on both inputs in series, absorbing their capacitance at the centre
    set device {}
    set index 0
    foreach frequency [linsert $frequencies 0 $centre] {
        lappend device $frequency [math::complexnumbers::complex \
            [expr {2.0 * [dict get $input input_re_$index]}] [expr {2.0 * [dict get $input input_im_$index]}]]
        incr index
    }
    set centred [dict get $device $centre]
    set device [dict remove $device $centre]
    set admittance [math::complexnumbers::/ [math::complexnumbers::complex 1.0 0.0] $centred]
    set conductance [math::complexnumbers::real $admittance]
    set absorbed [expr {[math::complexnumbers::imag $admittance] / $omega}]
    if {$conductance <= 0 || $absorbed <= 0} {
        error [format "sizing: both inputs present %s ohm at the band's centre; the input ladder needs a positive resistance and a capacitance" [complex_text $centred]]
    }
    set reduced [dict map {frequency impedance} $device {
        set reactance [math::complexnumbers::complex 0.0 [expr {2.0 * acos(-1) * $frequency * $absorbed}]]
        math::complexnumbers::/ [math::complexnumbers::complex 1.0 0.0] \
            [math::complexnumbers::- [math::complexnumbers::/ [math::complexnumbers::complex 1.0 0.0] $impedance] $reactance]
    }]
    puts [format "sizing: input ladder to %.1f ohm, absorbing %.3f pF of both inputs" [expr {1.0 / $conductance}] [expr {1e12 * $absorbed}]]
    set input_ladder [input_ladder $reduced [expr {1.0 / $conductance}] $absorbed $centre $q]
    set losses {}
    dict for {frequency impedance} $reduced {
        set ladder [meltap::ladder::impedance [dict get $input_ladder elements] $port $frequency]
        lappend losses $frequency [meltap::ladder::return_loss $impedance $ladder]
    }
    dict set input_ladder absorbed $absorbed
    dict set input_ladder inner 1
    dict set input_ladder parallel [expr {1.0 / $conductance}]
    dict set input_ladder return_loss $losses
    dict set input_ladder device [dict map {frequency impedance} $device {
        list [math::complexnumbers::real $impedance] [math::complexnumbers::imag $impedance]
    }]

    dict set sizing match [dict create centre $centre q $q collector_c $own collector_g [dict get $collector collector_g_s] \
        collector_q $collector_q damping_g [expr {[dict exists $collector damping_g_s] ? [dict get $collector damping_g_s] : 0.0}] \
        damping_c [expr {[dict exists $collector damping_c_f] ? [dict get $collector damping_c_f] : 0.0}] \
        wiring $wiring output $output input $input_ladder]
    return $sizing
}

# Text of the match include, one subcircuit a side, from the 50 ohm port to the device
# The last shunt leaves out the capacitance that the device itself holds there.
proc meltap::sizing::include_text {match origin} {
    variable port
    set lines [list "* Match of the driver's testbench over 0.8 to 2.4 GHz, generated by scripts/sizing.tcl from $origin; do not edit" \
        [format "* Constant-Q limit %.4f at %.4g GHz" [dict get $match q] [expr {[dict get $match centre] / 1e9}]]]
    foreach side {input output} what {"both inputs in series" "both collectors in series"} {
        set ladder [dict get $match $side]
        set elements [dict get $ladder elements]
        set count [expr {[llength $elements] / 2}]
        set absorbed [dict get $ladder absorbed]
        lappend lines "" [format "* %s: %g ohm to %s in %d sections, node Q at most %.3f at the centre%s" \
            $side $port $what $count [dict get $ladder node_q] [expr {[dict get $ladder inner] ? " on its inner nodes" : ""}]]
        lappend lines [format "* C%d is %.4gp less the %.4gp that the device holds" $count \
            [expr {[lindex $elements end 1] * 1e12}] [expr {$absorbed * 1e12}]]
        lappend lines ".subckt match_$side port device"

        # Walk from the port, each series L before its shunt C
        set node port
        set index 0
        foreach {series shunt} [placed $ladder] {
            incr index
            set next [expr {$index < $count ? "n$index" : "device"}]
            set inductance [lindex $series 1]
            set capacitance [lindex $shunt 1]
            lappend lines [format "L%d %s %s %.5gn" $index $node $next [expr {$inductance * 1e9}]]

            # Leave out a last shunt that the device holds whole
            if {$capacitance * 1e12 >= 5e-6} {
                lappend lines [format "C%d %s 0 %.5gp" $index $next [expr {$capacitance * 1e12}]]
            }
            set node $next
        }
        lappend lines ".ends"
    }
    join $lines \n
}
