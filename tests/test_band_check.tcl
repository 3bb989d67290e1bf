# Band check of both halves: drive levels, windows, stand-in searches, the balun and separate transients

source $root/lib/meltap/sizing.tcl
set scratch $root/build/tests/band_check
file delete -force $scratch
file mkdir $scratch

# Plan the first transient's levels 1 dB apart about the estimate
test "plans the first transient's levels about the estimate" {
    set levels [meltap::band_check::next_levels {} 10.0 0.05]
    near [llength $levels] 7 0
    near [lindex $levels 3] 0.05 1e-12
    near [expr {20.0 * log10([lindex $levels 1] / [lindex $levels 0])}] 1.0 1e-9
} ok

# Continue the steps past the side of 1 dB that no level reaches, in both orders of the levels
proc compressed {amplitude compression} {
    dict create amplitude $amplitude output_v [expr {10.0 * $amplitude * pow(10.0, $compression / 20.0)}]
}
test "stops once two levels bracket 1 dB" {
    set next [meltap::band_check::next_levels [list [compressed 0.04 -0.8] [compressed 0.05 -1.2]] 10.0 0.05]
    expr {$next eq "" ? 1 : [error "planned $next"]}
} ok
foreach {order levels} [list "in order" [list [compressed 0.04 -0.2] [compressed 0.05 -0.5]] \
    "in reverse" [list [compressed 0.05 -0.5] [compressed 0.04 -0.2]]] {
    test "continues 1 dB past the last level when none reaches 1 dB, $order" {
        near [lindex [meltap::band_check::next_levels $levels 10.0 0.05] 0] [expr {0.05 * pow(10.0, 0.05)}] 1e-12
    } ok
}
foreach {order levels} [list "in order" [list [compressed 0.04 -1.5] [compressed 0.05 -2.0]] \
    "in reverse" [list [compressed 0.05 -2.0] [compressed 0.04 -1.5]]] {
    test "continues 1 dB under the first level when every level passes 1 dB, $order" {
        near [lindex [meltap::band_check::next_levels $levels 10.0 0.05] end] [expr {0.04 * pow(10.0, -0.05)}] 1e-12
    } ok
}

# Windows by hand: 30 ns is 27 cycles at 0.9 GHz, and each later level settles 8 cycles and is read over 4
test "reads each level over its window" {
    set period [expr {1.0 / 0.9e9}]
    lassign [meltap::band_check::windows 0.9e9 {0.01 0.02 0.03}] windows envelope
    near [llength $windows] 3 0
    near [lindex $windows 0 0] [expr {30e-9 - 4 * $period}] 1e-15
    near [lindex $windows 0 1] 30e-9 1e-15
    near [lindex $windows 1 0] [expr {30e-9 + 8 * $period}] 1e-15
    near [lindex $windows 2 1] [expr {30e-9 + 24 * $period}] 1e-15
    near [lindex $envelope 2] 30e-9 1e-15
    near [lindex $envelope 5] 0.02 0
    near [lindex $envelope 4] [expr {30e-9 + 0.5 * $period}] 1e-15
} ok

# Take the greater peak of the two halves, whichever half holds it
foreach {order a b} {"of half A" 1.3 1.2 "of half B" 1.2 1.3} {
    test "takes the greater peak VCE $order" {
        set result [dict create output_1 0.5 second_1 0.001]
        foreach device {q0 q1 q2 diode} {
            dict set result vce_${device}_a_1 $a
            dict set result vce_${device}_b_1 $b
        }
        near [dict get [lindex [meltap::band_check::levels $result {0.02}] 0] vce_q0_v] 1.3 0
    } ok
}

# Refuse a match include without the output ladder
test "refuses a match include without match_output" {
    meltap::band_check::netlist {} {} "* garbled\n.subckt match_input port device\n.ends"
} error "*holds no subcircuit match_output*"

# Sort each figure just past and just inside the limit and the margin
# P1dB must reach 5 dBm and the plan's 6 dBm, the peak VCE stay under 1.6 V and the plan's 1.5 V.
foreach {p1db vce expected} {
    4.99 1.45 {{p1db_dbm 1}}
    5.01 1.45 {{p1db_dbm 0}}
    6.01 1.45 {}
    6.01 1.601 {{vce_peak_v 1}}
    6.01 1.599 {{vce_peak_v 0}}
    4.99 1.601 {{p1db_dbm 1} {vce_peak_v 1}}
} {
    test "sorts P1dB $p1db dBm and a peak VCE of $vce V into the limits and the margins" {
        set found [dict create slow_hot [dict create 0.9e9 [dict create p1db_dbm $p1db vce_peak_v $vce]]]
        set got [lmap miss [meltap::sizing::band_misses $found] {list [lindex $miss 2] [lindex $miss 5]}]
        if {$got ne $expected} {
            error "listed '$got', not '$expected'"
        }
    } ok
}

# Stand simple decks in for both halves, so that the search meets circuits of known compression
# The limiter gives 10 a / sqrt(1 + (a / 50 mV)^2), 1 dB down at 25.442 mV with 226.75 mV at the
# port, -2.889 dBm in 50 ohm. Its second harmonic is 40 dB down, and half B peaks at 1 + 2 a.
proc stub_levels {kind amplitudes} {
    set lines [list "* stub $kind"]
    set index 0
    foreach amplitude $amplitudes {
        incr index
        lappend lines "V$index a$index 0 $amplitude" "R$index a$index 0 1k"
    }
    if {$kind eq "broken"} {
        lappend lines "X1 a1 b nosuch"
    }
    lappend lines ".control" "set num_threads=1" "op"
    set index 0
    foreach amplitude $amplitudes {
        incr index
        set output [dict get {limiter "10 * v(aI) / sqrt(1 + (v(aI) / 0.05)^2)" linear "10 * v(aI)" halved "5 * v(aI)" broken "v(aI)" silent ""} $kind]
        if {$output eq ""} {
            continue
        }
        lappend lines "let output_$index = [string map [list I $index] $output]" "let second_$index = output_$index / 100" \
            "let vce_q0_a_$index = 1 + v(a$index)" "let vce_q0_b_$index = 1 + 2 * v(a$index)"
        foreach device {q1 q2 diode} {
            lappend lines "let vce_${device}_a_$index = 0.9" "let vce_${device}_b_$index = 0.8"
        }
        lappend lines "print output_$index second_$index vce_q0_a_$index vce_q0_b_$index vce_q1_a_$index vce_q1_b_$index" \
            "print vce_q2_a_$index vce_q2_b_$index vce_diode_a_$index vce_diode_b_$index"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}
rename meltap::band_check::deck meltap::band_check::both_deck
rename meltap::band_check::gain_deck meltap::band_check::both_gain_deck
proc meltap::band_check::gain_deck {driver values include corner frequency} {
    return "* stub gain\nV1 a 0 dc 0 ac 1\nR1 a 0 1k\n.control\nset num_threads=1\nac lin 1 1e9 1e9\nlet gain_v = 10 * mag(v(a))\nlet load_re = 25\nlet load_im = 0\nprint gain_v load_re load_im\n.endc\n.end"
}
proc meltap::band_check::deck {driver values include corner frequency amplitudes} {
    stub_levels $corner $amplitudes
}
proc stub_band {kind} {
    global scratch
    meltap::band_check::search {} {} {} [dict create $kind -2.889] [list [list $kind 0.9e9]] $scratch/stub_$kind
}
test "finds P1dB, the peak VCE and HD2 of a limiter by hand" {
    set p1db [dict get [stub_band limiter] limiter 0.9e9]
    near [dict get $p1db amplitude] 0.025442 0.0002
    near [dict get $p1db p1db_dbm] -2.889 0.02
    near [dict get $p1db vce_q0_v] 1.050884 0.0004
    near [dict get $p1db hd2_dbc] -40.0 0.01
    near [dict get $p1db runs] 1 0
} ok
test "fails a band check that never reaches 1 dB of compression" {stub_band linear} \
    error "*linear at 0.90 GHz finds no two levels about 1 dB of compression in 3 transients*"
test "fails a band check that stays 6 dB compressed at every drive" {stub_band halved} \
    error "*halved at 0.90 GHz finds no two levels about 1 dB of compression in 3 transients*"
test "fails a band check whose transient ngspice fails" {stub_band broken} error "*ngspice failed on *run_1/run.sp: the log says*nosuch*"
test "fails a band check whose transient prints nothing" {stub_band silent} error "*printed no value for output_1*"
rename meltap::band_check::deck {}
rename meltap::band_check::gain_deck {}
rename meltap::band_check::both_deck meltap::band_check::deck
rename meltap::band_check::both_gain_deck meltap::band_check::gain_deck

# Read the sizing that make sizing wrote for the released dict
set read [catch {
    namespace eval meltap::sized {}
    source $root/build/sizing/driver.tcl
    set made $meltap::sized::driver
    set channel [open $root/build/sizing/match.inc]
    set include [read $channel]
    close $channel
} message]
test "reads the sizing and the match include that make sizing wrote" [list if $read [list error $message]] ok
if {!$read} {
    set driver [dict get $made driver]
    set values [dict get $made values]

    # Balun by hand: a through ladder puts the 50 ohm port across both collectors, 25 ohm on each
    test "puts half the secondary's load on each collector" {
        set through "* through\n.subckt match_output port device\nRthrough port device 1m\n.ends"
        set small [meltap::ngspice::run $scratch/through run [meltap::band_check::gain_deck $driver $values $through typical 0.9e9] {gain_v load_re load_im}]
        puts [format "  (collector A sees %.4f %+.4f j ohm)" [dict get $small load_re] [dict get $small load_im]]
        near [dict get $small load_re] 25.0005 0.001
        near [dict get $small load_im] 0.0 0.001
    } ok

    # Collector A's load from the committed ladder in ngspice, against the ladder's own arithmetic
    # with the collectors' capacitance left out of its last shunt
    test "holds the ladder's load in ngspice against its arithmetic" {
        set small [meltap::ngspice::run $scratch/ladder run [meltap::band_check::gain_deck $driver $values $include typical 2.4e9] {gain_v load_re load_im}]
        set elements [dict get $made match output elements]
        lset elements end 1 [expr {[lindex $elements end 1] - [dict get $made match output absorbed]}]
        set hand [meltap::ladder::impedance $elements 50.0 2.4e9]
        puts [format "  (collector A sees %.3f %+.3f j ohm, the ladder gives %.3f %+.3f j ohm)" [dict get $small load_re] \
            [dict get $small load_im] [expr {[math::complexnumbers::real $hand] / 2.0}] [expr {[math::complexnumbers::imag $hand] / 2.0}]]
        near [dict get $small load_re] [expr {[math::complexnumbers::real $hand] / 2.0}] 0.05
        near [dict get $small load_im] [expr {[math::complexnumbers::imag $hand] / 2.0}] 0.05
    } ok

    # Stepped P1dB at slow_hot and 0.9 GHz against transients that settle 30 ns at each level
    test "holds the stepped P1dB within 0.1 dB of separate transients" {
        set frequency 0.9e9
        set stepped [dict get $made band found slow_hot $frequency]
        set runs [list [list $scratch/separate/gain run [meltap::band_check::gain_deck $driver $values $include slow_hot $frequency] {gain_v load_re load_im}]]
        set amplitudes [lmap offset {-1 0 1} {expr {[dict get $stepped amplitude] * pow(10.0, $offset / 20.0)}}]
        set index 0
        foreach amplitude $amplitudes {
            incr index
            lappend runs [list $scratch/separate/level_$index run \
                [meltap::band_check::deck $driver $values $include slow_hot $frequency [list $amplitude]] [meltap::band_check::figures 1]]
        }
        puts "  (three separate transients at slow_hot and 0.9 GHz)"
        set results [meltap::ngspice::batch $runs]
        set levels {}
        set index 0
        foreach amplitude $amplitudes {
            incr index
            lappend levels {*}[meltap::band_check::levels [dict get $results $scratch/separate/level_$index] [list $amplitude]]
        }
        set gain [dict get $results $scratch/separate/gain gain_v]
        set separate [meltap::load_check::at_p1db $levels $gain 100.0]
        puts [format "  (P1dB %.3f dBm stepped, %.3f dBm separate; peak VCE %.3f V and %.3f V)" [dict get $stepped p1db_dbm] \
            [dict get $separate p1db_dbm] [dict get $stepped vce_peak_v] [dict get $separate vce_peak_v]]
        near [dict get $separate p1db_dbm] [dict get $stepped p1db_dbm] 0.1
        near [dict get $separate vce_peak_v] [dict get $stepped vce_peak_v] 0.01
    } ok
}
