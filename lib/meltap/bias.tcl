# Driver sizing: the half circuit and its bias, equations (1) to (3)

namespace eval meltap::sizing {
    # Limits of the specification and the plan on the bias
    variable iq_target 24.5e-3
    variable vce_q1_max 1.4
    variable vce_q1_min 0.5
    variable vce_q2_max 1.4
    variable vce_q2_min 0.3
    variable emitter_impedance 5.0

    # Iq may settle anywhere from the floor to its target, and R1 aims well inside the 2 % on Q0.
    # The 0.5 mA between the target and the 25 mA limit holds the enable's pull-up current.
    variable iq_floor 24.0e-3
    variable current_aim 0.005

    # Resistor widths in um, R1 wide for matching between the halves. The stability network's
    # rppd are wide so that their few ohms stay clear of the shortest strip and its contact heads.
    # R1's rsil share is 2 um wide, since rsil's current is limited by its contacts, 0.3 mA each,
    # and R1 carries up to about 1.4 mA. At 7 ohm a square it takes three straight segments.
    variable widths {r1 5.0 r1_rsil 2.0 r2 2.0 r3 2.0 collector 2.0 q2_feed 0.5 feedback 2.0 ballast 1.0 stopper 2.0
        termination 25.0 feed_damping 120.0 collector_damping 25.0}

    # About 1 pF from Q1's base to vss keeps the base feed's RF off the replica, and as much on
    # Q2's collector keeps Q2's RF current out of its feed resistor, whose node would swing into saturation
    variable q1_base_capacitance 1e-12
    variable q2_collector_capacitance 1e-12
    variable r1_rsil_pieces 3
}

# Take resistor widths that a generated dict gives, as a study's candidate does
proc meltap::sizing::take_widths {given} {
    variable widths
    dict for {role width} $given {
        dict set widths $role $width
    }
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

# Write an rsil instance line
proc meltap::sizing::rsil_line {name a b role ohms} {
    variable widths
    set width [dict get $widths $role]
    set length [meltap::unit_hbt::rsil_length $role $ohms $width sizing]
    return [format "%s %s %s 0 rsil w=%.3fu l=%.3fu b=0 m=1" $name $a $b $width $length]
}

# Write a resistor as a count of equal segments in series, each line from a writer such as rppd_line
proc meltap::sizing::series_lines {writer name a b role ohms count} {
    set lines {}
    set node $a
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index < $count ? "${name}_$index" : $b}]
        lappend lines [$writer ${name}_$index $node $next $role [expr {$ohms / $count}]]
        set node $next
    }
    return $lines
}

# Write R1's rsil share as its equal straight segments in series
proc meltap::sizing::rsil_lines {name a b role ohms} {
    variable r1_rsil_pieces
    series_lines rsil_line $name $a $b $role $ohms $r1_rsil_pieces
}

# Split R1 into its rppd and its rsil share, each as ohms at 27 C
proc meltap::sizing::r1_parts {driver r1} {
    set share [dict get $driver r1_rsil_share]
    list [expr {(1.0 - $share) * $r1}] [expr {$share * $r1}]
}

# Write an rppd as equal straight segments in series, as few as the longest straight rppd allows
proc meltap::sizing::rppd_lines {name a b role ohms} {
    variable widths
    set longest [meltap::unit_hbt::rppd_ohms [dict get $widths $role] $meltap::unit_hbt::rppd_max_length]
    set count [expr {max(1, int(ceil($ohms / $longest)))}]
    if {$count == 1} {
        return [list [rppd_line $name $a $b $role $ohms]]
    }
    series_lines rppd_line $name $a $b $role $ohms $count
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
    if {$signal && [dict get $values bypass] > 0} {
        set side [meltap::unit_hbt::cmim_side [dict get $values bypass]]
        lappend lines "XCB e ei cap_cmim w=${side}u l=${side}u m=1"
    }
    lappend lines ".ends"

    # Bias: R1 into X in rppd and its rsil share, Q2 follower fed through one diode unit and its
    # feed resistor, base resistors to Q1 and Q0
    lassign [r1_parts $driver [dict get $values r1]] rppd rsil
    lappend lines [rppd_line XR1 vbias r1s r1 $rppd] {*}[rsil_lines XR1S r1s x r1_rsil $rsil]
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
        lappend lines {*}[damping_lines XDF b0 feed_damping $driver] {*}[damping_lines XDC c0 collector_damping $driver]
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

# Write a damping branch from a node to vss, an rppd in series with cap_cmim in equal pieces of at
# most one cap_cmim, or nothing where the branch is left out
proc meltap::sizing::damping_lines {name node branch driver} {
    set ohms [dict get $driver $branch]
    set farads [dict get $driver ${branch}_capacitor]
    if {$ohms == 0} {
        return {}
    }
    set lines [list [rppd_line ${name}R $node ${name}_s $branch $ohms]]
    set count [expr {int(ceil($farads / $meltap::unit_hbt::cmim_max - 1e-9))}]
    set side [meltap::unit_hbt::cmim_side [expr {$farads / $count}]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [format "%sC%d %s_s 0 cap_cmim w=%gu l=%gu m=1" $name $index $name $side $side]
    }
    return $lines
}

# Write C1, the DC block from the input node to the base feed, and the termination on the input node
proc meltap::sizing::input_lines {driver values node} {
    list "C1 x 0 [dict get $values c1]" "Cblock $node b0 [dict get $values block]" \
        [rppd_line XRT $node 0 termination [dict get $driver termination]]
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

# Netlist of one half for signal as the subcircuit half, with C1 and the DC block
# The collector leaves on port out and the DC block's far side on port drive.
proc meltap::sizing::half_subcircuit {driver values} {
    set lines [half_netlist $driver $values 1]
    set end [lsearch -exact $lines .ends]
    set body [lmap line [lrange $lines $end+1 end] {
        expr {$line eq "VQ0 vcc c0 0" ? "VQ0 out c0 0" : $line}
    }]
    concat [lrange $lines 0 $end] [list ".subckt half vcc vbias out drive"] $body \
        [input_lines $driver $values drive] [list .ends]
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

# Figures that every operating point prints
proc meltap::sizing::op_figures {} {
    list q0_ma q1_ma q2_ma vbias_ma x_v vce_q0_v vce_q1_v vce_q2_v vce_diode_v emitter_v vbe_q0_v vbe_q2_v feed_v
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
        set device [meltap::ngspice::run $folder/device_$outer run [device_deck $driver $unit_current [expr {$vcc - $drop}]] {vbe_v knee_v}]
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
            set typical [meltap::ngspice::run $folder/typical_${outer}_$inner run [op_deck $driver $values typical] [op_figures]]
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
        set hot [meltap::ngspice::run $folder/fast_hot_high_$outer run [op_deck $driver $values fast_hot_high] [op_figures]]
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
        dict set results $name [meltap::ngspice::run $folder/$name run [op_deck $driver $values $name] [op_figures]]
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

# Bypass per unit for the emitter impedance target at the band's low edge, with the ballasts in parallel
proc meltap::sizing::bypass {units ballast f_low target} {
    set conductance [expr {$units / double($ballast)}]
    set need [expr {1.0 / ($target * $target) - $conductance * $conductance}]
    if {$need <= 0} {
        return 0.0
    }
    expr {sqrt($need) / (2.0 * acos(-1) * $f_low) / $units}
}
