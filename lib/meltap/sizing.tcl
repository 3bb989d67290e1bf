# Driver sizing: dict check, hand formulas and half-circuit decks

package require math::special
package require math::calculus
package require math::interpolate
source [file join [file dirname [info script]] unit_hbt.tcl]

namespace eval meltap::sizing {
    variable searches 0
    variable required {emitters units ratio drop feed stopper feedback vcc vbias}

    # Limits of the specification and the plan
    variable vbias_max 3.8
    variable iq_target 24.5e-3
    variable vce_q1_max 1.4
    variable vce_q1_min 0.5
    variable vce_q2_max 1.4
    variable vce_q2_min 0.3
    variable vce_peak_target 1.5
    variable vce_peak_limit 1.6
    variable p1db_min_dbm 5.0
    variable f_low 0.8e9
    variable f_high 2.4e9
    variable emitter_impedance 5.0
    variable port 50.0

    # Iq may settle anywhere from the floor to its target, and R1 aims well inside the 2 % on Q0.
    # The 0.5 mA between the target and the 25 mA limit holds the enable's pull-up current.
    variable iq_floor 24.0e-3
    variable current_aim 0.005

    # The plan's margins at schematic level, 6 dBm of P1dB and a peak VCE of 1.5 V
    variable p1db_margin_db 1.0

    # Corners that bound the load line, for P1dB and for the peak VCE
    variable power_corners {slow_hot slow_cold_low fast_hot_low}
    variable vce_corners {fast_cold fast_hot_high}

    # The transients start at four loads a step of 1.25 apart and add up to two a side beyond an open edge
    variable load_step 1.25
    variable load_count 4
    variable extensions 2

    # C1 and the DC block have 10 ohm of reactance at the band's low edge
    variable bias_reactance 10.0

    # Resistor widths in um, R1 wide for matching between the halves
    variable widths {r1 5.0 r2 2.0 r3 2.0 collector 2.0 q2_feed 0.5 feedback 2.0 ballast 1.0 stopper 2.0}

    # About 1 pF from Q1's base to vss keeps the base feed's RF off the replica, and as much on
    # Q2's collector keeps Q2's RF current out of its feed resistor, whose node would swing into saturation
    variable q1_base_capacitance 1e-12
    variable q2_collector_capacitance 1e-12

    # Corners as scale factors on the dict's supplies, after the locked specification
    variable corners {
        typical                {process tt hbt typ res typ cap typ supply 1.00 temp 27}
        slow_hot               {process ss hbt wcs res wcs cap wcs supply 0.95 temp 85}
        fast_cold              {process ff hbt bcs res bcs cap bcs supply 1.05 temp -40}
        slow_cold_low          {process ss hbt wcs res wcs cap wcs supply 0.95 temp -40}
        fast_hot_high          {process ff hbt bcs res bcs cap bcs supply 1.05 temp 85}
        fast_hot_low           {process ff hbt bcs res bcs cap bcs supply 0.95 temp 85}
        passives_slow_hbt_fast {process tt hbt bcs res wcs cap wcs supply 1.00 temp 27}
        passives_fast_hbt_slow {process tt hbt wcs res bcs cap bcs supply 1.00 temp 27}
    }
}

# Refuse a driver dict that cannot be sized, before any simulation
proc meltap::sizing::check {driver} {
    variable required
    variable vbias_max
    meltap::keys::check sizing driver $driver $required {}

    dict with driver {}
    if {![string is integer -strict $emitters] || $emitters < 1 || $emitters > 10} {
        error "sizing: key 'emitters' is $emitters; npn13G2 takes a whole number of emitters from 1 to 10"
    }
    if {![string is integer -strict $units] || $units < 2} {
        error "sizing: key 'units' is $units; give a whole number of Q0 units of at least 2"
    }
    if {![string is integer -strict $ratio] || $ratio < 2 || $ratio > $units || $units % $ratio != 0} {
        error "sizing: key 'ratio' is $ratio; it must be a whole number from 2 up that divides the $units Q0 units, so that Q1 is a whole number of units"
    }
    foreach key {drop feed stopper feedback vcc vbias} {
        if {[dict get $driver $key] <= 0} {
            error "sizing: key '$key' is [dict get $driver $key]; it must be positive"
        }
    }
    if {$vbias > $vbias_max} {
        error "sizing: key 'vbias' is $vbias V, above $vbias_max V, where Q2 passes 1.4 V and the enable PMOS gate its 3.3 V oxide"
    }
    if {$drop >= $vcc / 2.0} {
        error "sizing: key 'drop' is $drop V, which leaves Q0 no collector swing on a $vcc V vcc"
    }
    return $driver
}

# Give the supplies and temperature of a corner for a dict
proc meltap::sizing::corner {driver name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "sizing: '$name' is not a corner ([join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $name]
    set scale [dict get $corner supply]
    dict set corner vcc [expr {$scale * [dict get $driver vcc]}]
    dict set corner vbias [expr {$scale * [dict get $driver vbias]}]
    return $corner
}

# Size one rppd with the unit tile's rules, width and length in um
proc meltap::sizing::rppd {role ohms} {
    variable widths
    set width [dict get $widths $role]
    list $width [meltap::unit_hbt::rppd_length $role $ohms $width]
}

# Write an rppd instance line
proc meltap::sizing::rppd_line {name a b role ohms} {
    lassign [rppd $role $ohms] width length
    return [format "%s %s %s 0 rppd w=%.3fu l=%.3fu b=0 m=1" $name $a $b $width $length]
}

# Write an rppd as equal straight segments in series, as few as the longest straight rppd allows
proc meltap::sizing::rppd_lines {name a b role ohms} {
    variable widths
    set longest [meltap::unit_hbt::rppd_ohms [dict get $widths $role] $meltap::unit_hbt::rppd_max_length]
    set count [expr {max(1, int(ceil($ohms / $longest)))}]
    if {$count == 1} {
        return [list [rppd_line $name $a $b $role $ohms]]
    }
    set lines {}
    set node $a
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index < $count ? "${name}_$index" : $b}]
        lappend lines [rppd_line ${name}_$index $node $next $role [expr {$ohms / $count}]]
        set node $next
    }
    return $lines
}

# Base resistors from equation (2), R2 over R3 equal to n
proc meltap::sizing::base_resistors {driver} {
    set r3 [dict get $driver feed]
    list [expr {[dict get $driver ratio] * $r3}] $r3
}

# R1 from equation (3), with X at two VBE
proc meltap::sizing::equation3 {vbias vbe ratio current} {
    expr {$ratio * ($vbias - 2.0 * $vbe) / $current}
}

# Netlist of one half, each unit its own instance
proc meltap::sizing::half_netlist {driver values {signal 0}} {
    dict with driver {}
    set q1_units [expr {$units / $ratio}]
    lassign [base_resistors $driver] r2 r3
    set lines {}

    # Unit: npn13G2 with its base stopper, emitter ballast and, for small signal, its bypass
    lappend lines ".subckt unit c b e" \
        "XQ c bi ei 0 npn13G2 Nx=$emitters" \
        [rppd_line XRS b bi stopper $stopper] \
        [rppd_line XRE ei e ballast [dict get $values ballast]]
    if {$signal} {
        set side [meltap::unit_hbt::cmim_side [dict get $values bypass]]
        lappend lines "XCB e ei cap_cmim w=${side}u l=${side}u m=1"
    }
    lappend lines ".ends"

    # Bias: R1 into X, Q2 follower fed through one diode unit and its feed resistor, base resistors to Q1 and Q0
    lappend lines [rppd_line XR1 vbias x r1 [dict get $values r1]]
    lappend lines "XD1 vbias vbias d unit"
    set feed [dict get $values q2_feed]
    if {$feed > 0} {
        lappend lines {*}[rppd_lines XRQ2 d y2 q2_feed $feed]
    } else {
        lappend lines "VRQ2 d y2 0"
    }
    lappend lines "VQ2 y2 y3 0" "XQ2 y3 x y unit"
    lappend lines [rppd_line XR2 y b1 r2 $r2] [rppd_line XR3 y b0 r3 $r3]
    if {$signal} {
        variable q1_base_capacitance
        variable q2_collector_capacitance
        set side [meltap::unit_hbt::cmim_side $q1_base_capacitance]
        lappend lines "XCQ1 b1 0 cap_cmim w=${side}u l=${side}u m=1"
        set side [meltap::unit_hbt::cmim_side $q2_collector_capacitance]
        lappend lines "XCQ2 y3 0 cap_cmim w=${side}u l=${side}u m=1"
    }
    set collector [dict get $values collector]
    lappend lines "VQ1 x x1 0"
    if {$collector > 0} {
        lappend lines [rppd_line XRC x1 c1 collector $collector]
    } else {
        lappend lines "VRC x1 c1 0"
    }

    # Replica Q1 and array Q0, with zero-volt sources that read their currents
    for {set index 1} {$index <= $q1_units} {incr index} {
        lappend lines "XQ1_$index c1 b1 0 unit"
    }
    lappend lines "VQ0 vcc c0 0"
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines "XQ0_$index c0 b0 0 unit"
    }
    return $lines
}

# Model sections of a corner
proc meltap::sizing::models {corner} {
    set path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    list \
        ".lib $path/cornerHBT.lib hbt_[dict get $corner hbt]" \
        ".lib $path/cornerRES.lib res_[dict get $corner res]" \
        ".lib $path/cornerCAP.lib cap_[dict get $corner cap]"
}

# Title, models, temperature and supplies of a deck at a corner
proc meltap::sizing::head {driver name title} {
    set corner [corner $driver $name]
    list "* $title" {*}[models $corner] \
        ".temp [dict get $corner temp]" \
        "Vvcc vcc 0 [dict get $corner vcc]" \
        "Vvbias vbias 0 [dict get $corner vbias]"
}

# Netlist of one half for signal, with the testbench's ideal choke and a load on the collector
proc meltap::sizing::loaded_netlist {driver values load} {
    set lines {}
    foreach line [half_netlist $driver $values 1] {
        if {$line eq "VQ0 vcc c0 0"} {
            lappend lines "VQ0 vcc choke 0" "Lchoke choke c0 1u" "Cload c0 load 1n" "Rload load 0 $load"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Deck of one half at an operating point, printing every figure the sizing reads
proc meltap::sizing::op_deck {driver values name} {
    set lines [head $driver $name "MELTAP sizing, one half at $name (written by scripts/sizing.tcl)"]
    lappend lines {*}[half_netlist $driver $values]
    lappend lines ".control" "set num_threads=1" "op" \
        "let q0_ma = 1000 * i(vq0)" \
        "let q1_ma = 1000 * i(vq1)" \
        "let q2_ma = 1000 * i(vq2)" \
        "let vbias_ma = -1000 * i(vvbias)" \
        "let x_v = v(x)" \
        "let vce_q0_v = v(c0) - v(xq0_1.ei)" \
        "let vce_q1_v = v(c1) - v(xq1_1.ei)" \
        "let vce_q2_v = v(y3) - v(xq2.ei)" \
        "let vce_diode_v = v(vbias) - v(xd1.ei)" \
        "let emitter_v = v(xq0_1.ei)" \
        "let vbe_q0_v = v(xq0_1.bi) - v(xq0_1.ei)" \
        "let vbe_q2_v = v(xq2.bi) - v(xq2.ei)" \
        "let feed_v = v(b0)"
    foreach figure [op_figures] {
        lappend lines "print $figure"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Deck of one half at typical for its input impedance at the band's centre
# The choke, the load and the input current source are the testbench's ideal elements.
proc meltap::sizing::input_deck {driver values centre} {
    set lines [head $driver typical "MELTAP sizing, input impedance of one half (written by scripts/sizing.tcl)"]
    lappend lines {*}[loaded_netlist $driver $values [dict get $values load]]
    lappend lines [rppd_line XRF c0 f feedback [dict get $driver feedback]] \
        "CF f b0 [dict get $values feedback_capacitor]" \
        "C1 x 0 [dict get $values c1]" \
        "Cblock inp b0 [dict get $values block]" \
        "Iin 0 inp dc 0 ac 1"
    lappend lines ".control" "set num_threads=1" "ac lin 1 $centre $centre" \
        "let input_re_ohm = real(v(inp))" "let input_im_ohm = imag(v(inp))" \
        "print input_re_ohm" "print input_im_ohm" ".endc" ".end"
    return [join $lines \n]
}

# Deck of one npn13G2 at the unit's current, for VBE and the knee
proc meltap::sizing::device_deck {driver current vce} {
    set corner [corner $driver typical]
    set emitters [dict get $driver emitters]
    set peak [expr {2.0 * $current}]
    set lines [list "* MELTAP sizing, one npn13G2 at [format %.4g $current] A (written by scripts/sizing.tcl)"]
    lappend lines {*}[models $corner] ".temp [dict get $corner temp]"

    # Diode-connected device at the unit current
    lappend lines "Id 0 d $current" "XD d d 0 0 npn13G2 Nx=$emitters"

    # Device at twice the unit current, its collector swept down to find the knee
    lappend lines "Vc c 0 $vce" "Vb b 0 0.8" "XK c b 0 0 npn13G2 Nx=$emitters"
    lappend lines ".control" "set num_threads=1" "op" "let vbe_v = v(d)" "print vbe_v" \
        "dc Vb 0.6 1.1 0.0005" \
        "meas dc vbe_peak find v(b) when i(vc)=-$peak" \
        "alter Vb dc = vbe_peak" \
        "dc Vc $vce 0 -0.0025" \
        "let knee_current = 0.9 * i(vc)\[0\]" \
        "meas dc knee_v find v(c) when i(vc)=\$&knee_current" \
        "print knee_v" ".endc" ".end"
    return [join $lines \n]
}

# Write a deck and the kit's .spiceinit into a run folder
proc meltap::sizing::prepare {folder deck} {
    file mkdir $folder
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set channel [open $folder/deck.sp w]
    puts $channel $deck
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
}

# Read each figure once from a run's log, as "name = number"
proc meltap::sizing::figures {folder figures} {
    if {[catch {open $folder/run.log} channel]} {
        error "sizing: no ngspice log in $folder"
    }
    set log [read $channel]
    close $channel
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $figures} {
            if {![string is double -strict $value]} {
                error "sizing: ngspice printed '$value' for $name in $folder/run.log"
            }
            dict set values $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "sizing: ngspice printed no value for $name in $folder/run.log"
        }
    }
    return $values
}

# Run ngspice on a deck in a folder, with one thread, and return its printed figures
# The shell writes the run's CPU times beside its log, for the sizing's total.
proc meltap::sizing::simulate {folder deck figures} {
    prepare $folder $deck
    set here [pwd]
    cd $folder
    set failed [catch {exec /bin/sh -c {ngspice -b deck.sp > run.log 2>&1; code=$?; times > cpu.txt; exit $code}} message]
    cd $here
    if {$failed} {
        error "sizing: ngspice failed in $folder: [lindex [split $message \n] 0]"
    }
    figures $folder $figures
}

# Find where a function crosses a goal between two bounds
# math::calculus takes a command name, so each search gets an alias of its own; searches nest.
proc meltap::sizing::root {function low high goal args} {
    variable searches
    if {$high == $low} {
        return $low
    }
    set name ::meltap::sizing::search[incr searches]
    interp alias {} $name {} ::apply {{function goal arguments x} {
        expr {[apply $function $x {*}$arguments] - $goal}
    }} $function $goal $args
    try {
        math::calculus::root_bisection $name $low $high [expr {abs($high - $low) * 1e-12}]
    } finally {
        interp alias {} $name {}
    }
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

# Amplitude, power and peak VCE at P1dB for one corner and load
proc meltap::sizing::large_signal {corner load} {
    dict with corner {}
    set amplitude [expr {min($factor * $q0 * $load, $vcc - $emitter - $knee)}]
    dict create amplitude $amplitude \
        p1db_dbm [expr {10.0 * log10($amplitude * $amplitude / $load / 1e-3)}] \
        vce_peak [expr {$vcc - $emitter + $amplitude}]
}

# Q of the constant-Q match, equation (4)
proc meltap::sizing::match_q {f_low f_high} {
    set centre [expr {sqrt($f_low * $f_high)}]
    list $centre [expr {$centre / ($f_high - $f_low)}]
}

# Low-pass L sections from one resistance to another, each with its Q under the limit
# Each section is a series L on its low side and a shunt C on its high side.
proc meltap::sizing::ladder {from to q_max centre} {
    if {$from <= 0 || $to <= 0} {
        error "sizing: a match needs positive resistances, not $from and $to ohm"
    }
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set count [expr {max(1, int(ceil(log($high / $low) / log(1.0 + $q_max * $q_max) - 1e-9)))}]
    set step [expr {pow($high / $low, 1.0 / $count)}]
    set q [expr {sqrt($step - 1.0)}]
    set omega [expr {2.0 * acos(-1) * $centre}]
    set sections {}
    set r $low
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {$r * $step}]
        lappend sections [dict create low $r high $next \
            inductance [expr {$q * $r / $omega}] capacitance [expr {$q / ($omega * $next)}]]
        set r $next
    }
    dict create count $count q $q sections $sections
}

# Bypass per unit for the emitter impedance target at the band's low edge, with the ballasts in parallel
proc meltap::sizing::bypass {units ballast f_low target} {
    set conductance [expr {$units / double($ballast)}]
    set need [expr {1.0 / ($target * $target) - $conductance * $conductance}]
    if {$need <= 0} {
        return 0.0
    }
    expr {sqrt($need) / (2.0 * acos(-1) * $f_low) / $units}
}

# Figures that every operating point prints
proc meltap::sizing::op_figures {} {
    list q0_ma q1_ma q2_ma vbias_ma x_v vce_q0_v vce_q1_v vce_q2_v vce_diode_v emitter_v vbe_q0_v vbe_q2_v feed_v
}

# Set R1 and the ballast so that Q0 meets its target at typical and Iq meets its own at fast_hot_high
proc meltap::sizing::bias {driver values target folder} {
    variable iq_target
    variable iq_floor
    variable current_aim
    set units [dict get $driver units]
    set ratio [dict get $driver ratio]
    set vbias [dict get $driver vbias]
    set drop [dict get $driver drop]
    set vcc [dict get $driver vcc]

    for {set outer 1} {$outer <= 6} {incr outer} {
        set unit_current [expr {$target / $units}]
        dict set values ballast [expr {$drop / $unit_current}]

        # Read VBE at the unit's current, and the knee at twice it
        set device [simulate $folder/device_$outer [device_deck $driver $unit_current [expr {$vcc - $drop}]] {vbe_v knee_v}]
        set vbe [dict get $device vbe_v]
        set headroom [expr {$vbias - 2.0 * $vbe - $drop}]
        if {$headroom <= 0.0} {
            error "sizing: vbias $vbias V leaves no headroom for R1, since X sits at 2 VBE plus the ballast drop, [format %.3f [expr {2.0 * $vbe + $drop}]] V, which gives [format %.3f $headroom] V across R1"
        }

        # Start R1 from equation (3), then scale it until Q0 is within the aim at typical
        set r1 [equation3 $vbias $vbe $ratio $target]
        dict set values r1_equation $r1
        if {[dict exists $values r1]} {
            set r1 [dict get $values r1]
        }
        set settled 0
        for {set inner 1} {$inner <= 8} {incr inner} {
            dict set values r1 $r1
            set typical [simulate $folder/typical_${outer}_$inner [op_deck $driver $values typical] [op_figures]]
            set error [expr {[dict get $typical q0_ma] * 1e-3 / $target - 1.0}]
            if {abs($error) <= $current_aim} {
                set settled 1
                break
            }
            set r1 [expr {$r1 * (1.0 + $error)}]
        }
        if {!$settled} {
            error "sizing: R1 did not bring Q0 within [expr {$current_aim * 100}] % of [format %.3f [expr {$target * 1e3}]] mA in 8 operating points"
        }

        # Hold Iq at the fast, hot, high-supply crossing between the floor and the target
        set hot [simulate $folder/fast_hot_high_$outer [op_deck $driver $values fast_hot_high] [op_figures]]
        set iq [expr {2e-3 * ([dict get $hot q0_ma] + [dict get $hot vbias_ma])}]
        puts [format "sizing: Q0 target %.3f mA, R1 %.1f ohm, ballast %.1f ohm, Iq at fast_hot_high %.2f mA" \
            [expr {$target * 1e3}] $r1 [dict get $values ballast] [expr {$iq * 1e3}]]
        if {$iq <= $iq_target && $iq >= $iq_floor} {
            dict set values target $target
            dict set values vbe $vbe
            dict set values knee [dict get $device knee_v]
            return $values
        }
        set target [expr {$target * ($iq_target + $iq_floor) / 2.0 / $iq}]
    }
    error "sizing: Q0's target did not settle Iq at fast_hot_high within 6 steps"
}

# Run every corner at an operating point
proc meltap::sizing::corners {driver values folder} {
    variable corners
    set results {}
    foreach name [dict keys $corners] {
        dict set results $name [simulate $folder/$name [op_deck $driver $values $name] [op_figures]]
    }
    return $results
}

# Resistor that centres a device's VCE over the corners between a floor and a limit
# Each corner gives the VCE with no resistor and the current through it; the VCE falls by I R.
# Centring the range on the window's middle gives the most margin to the nearer edge.
proc meltap::sizing::centring_resistor {results vce_key current_key floor limit} {
    set middle [expr {($floor + $limit) / 2.0}]
    set spread {{r results vce_key current_key} {
        lassign [meltap::sizing::vce_range $results $vce_key $current_key $r] least - most
        expr {($least + $most) / 2.0}
    }}
    if {[apply $spread 0.0 $results $vce_key $current_key] <= $middle} {
        return 0.0
    }
    set high 1e3
    while {[apply $spread $high $results $vce_key $current_key] > $middle && $high < 1e7} {
        set high [expr {$high * 10.0}]
    }
    root $spread 0.0 $high $middle $results $vce_key $current_key
}

# Least and greatest VCE over the corners with a resistor in place, and the corners that give them
proc meltap::sizing::vce_range {results vce_key current_key r} {
    set least Inf
    set most -Inf
    dict for {name result} $results {
        set vce [expr {[dict get $result $vce_key] - [dict get $result $current_key] * 1e-3 * $r}]
        if {$vce < $least} {
            set least $vce
            set low $name
        }
        if {$vce > $most} {
            set most $vce
            set high $name
        }
    }
    list $least $low $most $high
}

# Q1's collector resistor, centring its VCE over the corners
proc meltap::sizing::collector_resistor {results} {
    variable vce_q1_min
    variable vce_q1_max
    centring_resistor $results vce_q1_v q1_ma $vce_q1_min $vce_q1_max
}

# Q2's feed resistor, centring its VCE over the corners, refused when no value holds the window
proc meltap::sizing::feed_resistor {results} {
    variable vce_q2_min
    variable vce_q2_max
    set r [centring_resistor $results vce_q2_v q2_ma $vce_q2_min $vce_q2_max]
    lassign [vce_range $results vce_q2_v q2_ma $r] least low most high
    if {$least < $vce_q2_min || $most > $vce_q2_max} {
        error [format "sizing: no feed resistor holds Q2's VCE between %s and %s V at every corner, since with %.0f ohm it is %.3f V at %s and %.3f V at %s" \
            $vce_q2_min $vce_q2_max $r $least $low $most $high]
    }
    return $r
}

# Hold each corner's VCE of Q1 and Q2 inside their windows
proc meltap::sizing::check_vce {results} {
    variable vce_q1_min
    variable vce_q1_max
    variable vce_q2_min
    variable vce_q2_max
    dict for {name result} $results {
        set vce [dict get $result vce_q1_v]
        if {$vce >= $vce_q1_max || $vce < $vce_q1_min} {
            error "sizing: Q1's VCE is [format %.3f $vce] V at $name, outside $vce_q1_min to $vce_q1_max V"
        }
        set vce [dict get $result vce_q2_v]
        if {$vce > $vce_q2_max || $vce < $vce_q2_min} {
            error "sizing: Q2's VCE is [format %.3f $vce] V at $name, outside $vce_q2_min to $vce_q2_max V"
        }
    }
}

# Large-signal inputs of a corner: supply, emitter drop, Q0 current, compression factor and knee
proc meltap::sizing::swing_corner {driver result knee name} {
    set corner [corner $driver $name]
    set thermal [expr {1.380649e-23 * ([dict get $corner temp] + 273.15) / 1.602176634e-19}]
    set emitter [dict get $result emitter_v]
    dict create vcc [dict get $corner vcc] emitter $emitter q0 [expr {[dict get $result q0_ma] * 1e-3}] \
        factor [compression_factor [expr {$emitter / $thermal}]] knee $knee
}

# Size the block from its dict, running ngspice in the folder
proc meltap::sizing::size {driver folder} {
    variable iq_target
    variable corners
    variable f_low
    variable emitter_impedance
    variable bias_reactance
    set driver [check $driver]
    file delete -force $folder

    # Guess Q0's current from the plan's 1.4 spread between typical and the fast, hot, high crossing
    set ratio [dict get $driver ratio]
    set units [dict get $driver units]
    set target [expr {$iq_target / 2.0 / (1.0 + 1.0 / $ratio) / 1.4}]

    # Set the bias with no collector resistor, then size that resistor from every corner
    puts "sizing: R1 and Q0's target, with no resistor at Q1's collector or in Q2's feed"
    set values [bias $driver [dict create collector 0.0 q2_feed 0.0] $target $folder/first]
    set open [corners $driver $values $folder/first_corners]
    dict set values collector [collector_resistor $open]
    dict set values q2_feed [feed_resistor $open]
    puts [format "sizing: Q1's collector resistor %.1f ohm, Q2's feed resistor %.0f ohm" [dict get $values collector] [dict get $values q2_feed]]

    # Settle the bias again with the resistors in place and run every corner
    puts "sizing: R1 and Q0's target, with both resistors"
    set values [bias $driver $values [dict get $values target] $folder/second]
    puts "sizing: every corner"
    set results [corners $driver $values $folder/corners]

    # Centre Q2's VCE again on the settled bias, reading back each corner's VCE with no feed resistor
    set feed [dict get $values q2_feed]
    dict for {name result} $results {
        dict set open $name [dict replace $result vce_q2_v [expr {[dict get $result vce_q2_v] + [dict get $result q2_ma] * 1e-3 * $feed}]]
    }
    dict set values q2_feed [feed_resistor $open]
    puts [format "sizing: Q2's feed resistor %.0f ohm on the settled bias, every corner again" [dict get $values q2_feed]]
    set results [corners $driver $values $folder/final_corners]
    check_vce $results

    # Size the bypass, C1, the DC block and the feedback capacitor
    set omega [expr {2.0 * acos(-1) * $f_low}]
    dict set values bypass [bypass $units [dict get $values ballast] $f_low $emitter_impedance]
    dict set values c1 [expr {1.0 / ($omega * $bias_reactance)}]
    dict set values block [expr {1.0 / ($omega * $bias_reactance)}]
    dict set values feedback_capacitor [expr {10.0 / ($omega * [dict get $driver feedback])}]
    lassign [base_resistors $driver] r2 r3
    dict set values r2 $r2
    dict set values r3 $r3
    dict set values q1_units [expr {$units / $ratio}]

    # Add Iq and the large-signal inputs to every corner
    set knee [dict get $values knee]
    foreach name [dict keys $corners] {
        set result [dict get $results $name]
        dict set result iq_ma [expr {2.0 * ([dict get $result q0_ma] + [dict get $result vbias_ma])}]
        dict set result swing [swing_corner $driver $result $knee $name]
        dict set results $name $result
    }
    dict create driver $driver values $values corners $results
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

# Pick the load from held-drive transients at the bounding corners, and match 50 ohm to it and to the input
proc meltap::sizing::load {sizing folder} {
    variable vce_peak_target
    variable vce_peak_limit
    variable p1db_min_dbm
    variable p1db_margin_db
    variable power_corners
    variable vce_corners
    variable load_step
    variable extensions
    variable f_low
    variable f_high
    variable port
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

    # Match 50 ohm to both collectors in series and to both inputs in series
    lassign [match_q $f_low $f_high] centre q
    set input [simulate $folder/input [input_deck $driver $values $centre] {input_re_ohm input_im_ohm}]
    set re [dict get $input input_re_ohm]
    set im [dict get $input input_im_ohm]
    if {$re <= 0} {
        error "sizing: the input of one half has a real part of [format %.2f $re] ohm at the band's centre"
    }
    set parallel [expr {($re * $re + $im * $im) / $re}]
    set match [dict create centre $centre q $q input_re $re input_im $im input_parallel $parallel \
        output [ladder $port [expr {2.0 * $chosen}] $q $centre] \
        input [ladder $port [expr {2.0 * $parallel}] $q $centre]]
    set transient [dict create estimate $estimate loads [lsort -real [dict keys [dict get $found [lindex $power_corners 0]]]] \
        found [brief $found] limits $limits margins $margins chosen [brief $at_load] unmet $unmet]
    dict create driver $driver values $values corners $corners match $match transient $transient
}

# Text of the generated dict that the tiles, the schematic and the benches read
proc meltap::sizing::dict_text {sizing origin} {
    set lines [list "# Driver sizing, generated by scripts/sizing.tcl from $origin; do not edit" "" \
        "namespace eval meltap::sized \{" "    variable driver \{"]
    foreach key {driver values match corners transient} {
        lappend lines "        $key [list [dict get $sizing $key]]"
    }
    lappend lines "    \}" "\}"
    join $lines \n
}

# Text of the match include, one subcircuit a side, from the 50 ohm port to the device
proc meltap::sizing::include_text {match} {
    variable port
    set lines [list "* Constant-Q match of the driver's testbench, generated by scripts/sizing.tcl; do not edit" \
        [format "* Q %.4f at %.4g GHz, from 0.8 to 2.4 GHz" [dict get $match q] [expr {[dict get $match centre] / 1e9}]]]
    foreach side {input output} {
        set ladder [dict get $match $side]
        set sections [dict get $ladder sections]
        set device_high [expr {[dict get [lindex $sections end] high] > $port * (1.0 + 1e-9)}]
        set device [expr {$device_high ? [dict get [lindex $sections end] high] : [dict get [lindex $sections 0] low]}]
        lappend lines "" [format "* %s: %g ohm to %.2f ohm in %d sections of Q %.4f" $side $port $device [dict get $ladder count] [dict get $ladder q]]
        lappend lines ".subckt match_$side port device"

        # Walk from the low side, so that each series L comes before its shunt C
        set node [expr {$device_high ? "port" : "device"}]
        set index 0
        foreach section $sections {
            incr index
            set next [expr {$index < [llength $sections] ? "n$index" : ($device_high ? "device" : "port")}]
            lappend lines [format "L%d %s %s %.4gn" $index $node $next [expr {[dict get $section inductance] * 1e9}]]
            lappend lines [format "C%d %s 0 %.4gp" $index $next [expr {[dict get $section capacitance] * 1e12}]]
            set node $next
        }
        lappend lines ".ends"
    }
    join $lines \n
}

source [file join [file dirname [info script]] load_check.tcl]

package provide meltap::sizing 0.1
