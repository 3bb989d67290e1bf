# Driver sizing: dict check, corners and the run of its parts

package require math::special
package require math::calculus
package require math::interpolate
source [file join [file dirname [info script]] unit_hbt.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval meltap::sizing {
    variable searches 0
    variable required {emitters units ratio drop feed stopper feedback vcc vbias r1_rsil_share
        bypass_factor termination feed_damping feed_damping_capacitor collector_damping collector_damping_capacitor}
    variable vbias_max 3.8

    # Ranges of the stability network: the bypass as a factor on the first rule, the rppd from
    # each input pin to vss, and each damping branch, an rppd in series with a cap_cmim to vss,
    # which zero in both its values leaves out
    variable network_ranges {
        bypass_factor               {1 4 ""}
        termination                 {10 100 ohm}
        feed_damping                {2 20 ohm}
        feed_damping_capacitor      {1e-12 16e-12 F}
        collector_damping           {10 100 ohm}
        collector_damping_capacitor {0.1e-12 1e-12 F}
    }
    variable damping_branches {feed_damping collector_damping}

    # Band of the specification, for the bias's reactances and the match
    variable f_low 0.8e9
    variable f_high 2.4e9

    # C1 and the DC block have 10 ohm of reactance at the band's low edge
    variable bias_reactance 10.0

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
    if {$r1_rsil_share <= 0 || $r1_rsil_share >= 1} {
        error "sizing: key 'r1_rsil_share' is $r1_rsil_share; R1 is drawn in rppd and rsil in series, so give rsil's share above 0 and under 1"
    }
    check_network $driver
    return $driver
}

# Refuse a stability network outside its ranges, or a damping branch with one value at zero
proc meltap::sizing::check_network {driver} {
    variable network_ranges
    variable damping_branches
    foreach branch $damping_branches {
        set resistor [dict get $driver $branch]
        set capacitor [dict get $driver ${branch}_capacitor]
        if {($resistor == 0) != ($capacitor == 0)} {
            error "sizing: keys '$branch' and '${branch}_capacitor' are $resistor and $capacitor; give both or leave both at zero, which leaves the branch out"
        }
    }
    set optional [concat $damping_branches [lmap branch $damping_branches {string cat $branch _capacitor}]]
    dict for {key range} $network_ranges {
        lassign $range low high unit
        set value [dict get $driver $key]
        if {$value == 0 && $key in $optional} {
            continue
        }
        if {$value < $low || $value > $high} {
            error "sizing: key '$key' is [quantity $value $unit], outside [quantity $low $unit] to [quantity $high $unit]"
        }
    }
}

# Text of a damping branch, its rppd with its cap_cmim, or none
proc meltap::sizing::branch_text {driver branch} {
    if {[dict get $driver $branch] == 0} {
        return none
    }
    format "%g ohm with %g pF" [dict get $driver $branch] [expr {[dict get $driver ${branch}_capacitor] * 1e12}]
}

# Text of a value with its unit, farads in pF
proc meltap::sizing::quantity {value unit} {
    switch -- $unit {
        F {format "%g pF" [expr {$value * 1e12}]}
        "" {format %g $value}
        default {format "%g %s" $value $unit}
    }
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
    dict set values bypass_rule [bypass $units [dict get $values ballast] $f_low $emitter_impedance]
    dict set values bypass [expr {[dict get $driver bypass_factor] * [dict get $values bypass_rule]}]
    dict set values c1 [expr {1.0 / ($omega * $bias_reactance)}]
    dict set values block [expr {1.0 / ($omega * $bias_reactance)}]
    dict set values feedback_capacitor [feedback_capacitor [dict get $driver feedback]]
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

# Feedback capacitor with a tenth of the feedback resistor in reactance at the band's low edge
proc meltap::sizing::feedback_capacitor {feedback} {
    variable f_low
    expr {10.0 / (2.0 * acos(-1) * $f_low * $feedback)}
}

# Text of the generated dict that the tiles, the schematic and the benches read
proc meltap::sizing::dict_text {sizing origin} {
    set lines [list "# Driver sizing, generated by scripts/sizing.tcl from $origin; do not edit" "" \
        "namespace eval meltap::sized \{" "    variable driver \{"]
    foreach key {driver values match corners transient band} {
        lappend lines "        $key [list [dict get $sizing $key]]"
    }
    lappend lines "    \}" "\}"
    join $lines \n
}

foreach part {bias load_window match load_check band_check} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide meltap::sizing 0.1
