# Output-power and start-up benches on behavioural stand-ins

package require math::calculus
source $root/lib/meltap/ngspice.tcl

set bench_cases $root/tests/cases/benches
set bench_scratch $root/build/tests/benches
file delete -force $bench_scratch
file mkdir $bench_scratch

# Copy a bench, or a patched copy of it, into its own folder with the parameters and stand-ins
# after its title, and run it
proc bench_run {bench case parameters files figures {deck ""}} {
    global root bench_cases bench_scratch
    set folder $bench_scratch/$case
    file mkdir $folder
    set header [list ".param [join [lmap {name value} $parameters {string cat $name = $value}]]"]
    foreach file $files {
        lassign [concat $file $file] source target
        file copy -force $bench_cases/$source $folder/$target
        if {[file extension $target] eq ".sp"} {
            lappend header ".include $target"
        }
    }
    if {$deck eq ""} {
        set deck $root/benches/$bench.sp
    }
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    meltap::ngspice::run $folder $bench [join [linsert $lines 1 {*}$header] \n] $figures
}

# Read a run's log
proc bench_log {bench case} {
    global bench_scratch
    set channel [open $bench_scratch/$case/$bench.log]
    set log [read $channel]
    close $channel
    return $log
}

# Give each held level of a pcomp run as its input and output power in dBm
proc pcomp_levels {case} {
    lmap {line input output} [regexp -all -inline -line {^pcomp: level \d+ at (\S+) dBm in,? (\S+) dBm out} [bench_log pcomp $case]] {
        list $input $output
    }
}

# Refuse a log that prints any of the figures
proc bench_prints_none {bench case figures} {
    foreach figure $figures {
        if {[regexp -line "^\\s*$figure\\s*=" [bench_log $bench $case]]} {
            error "the log of $case prints $figure"
        }
    }
}

# Limiter of each half: i0 + imax tanh(gm vin / imax) from its collector, 20 mA at most each way,
# with a soft part that the gradual stand-in adds and the others hold at zero
set limiter {i0 5e-3 gm 0.1 imax 20e-3}
set pcomp_parameters [dict merge {vdd 1.2} $limiter {soft_gm 0 soft_imax 1 second 0 drop_q0a 0 drop_q0b 0 drop_q2 0 drop_diode 0}]
set pcomp_figures {p1db_dbm vce_peak_v pae_pct am_am_db gain_small hd2_dbc hd2_backoff_db hd2_half_dbc second_mismatch_pct
    collector_mismatch_pct vce_q2_largest_v vce_q2_least_v}
proc pcomp_run {case halves {parameters {}} {figures {}}} {
    global pcomp_parameters pcomp_figures
    if {$figures eq ""} {
        set figures $pcomp_figures
    }
    bench_run pcomp $case [dict merge $pcomp_parameters $parameters] [list match.inc pcomp_driver.sp $halves] $figures
}

# Take the source's amplitude from the available power, and the drive on each input, half of it
# The input pins draw no current, so port 1 carries the open-circuit source and each input half of it.
proc source_amplitude {input_dbm} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $input_dbm / 10.0))}
}

# Give the fundamental of tanh(x sin t) by its describing function, (2 / pi) times the integral over half a cycle
proc tanh_sine {x theta} {
    expr {tanh($x * sin($theta)) * sin($theta)}
}
proc limiter_fundamental {x} {
    set pi [expr {acos(-1.0)}]
    expr {2.0 / $pi * [lindex [math::calculus::romberg [list tanh_sine $x] 0.0 $pi -relerror 1e-10] 0]}
}

# Give port 2's fundamental by hand for tanh parts given as gm and imax: the balun puts half the
# difference of the collector currents into the 50 ohm load, so the port carries 25 (i_b - i_a),
# 50 imax times each part's fundamental
proc stand_in_port {parts input_dbm} {
    set port 0.0
    foreach {gm imax} $parts {
        set x [expr {$gm * [source_amplitude $input_dbm] / 2.0 / $imax}]
        set port [expr {$port + 50.0 * $imax * [limiter_fundamental $x]}]
    }
    return $port
}
proc stand_in_output_dbm {parts input_dbm} {
    expr {10.0 * log10(pow([stand_in_port $parts $input_dbm], 2) / 100.0 / 1e-3)}
}

# Give the small-signal gain by hand, 25 gm volts at port 2 for each volt of source into 50 ohm
proc stand_in_gain {parts} {
    set gm 0.0
    foreach {part_gm imax} $parts {
        set gm [expr {$gm + $part_gm}]
    }
    expr {20.0 * log10(50.0 * $gm)}
}

# Find the drive 1 dB down on a reference gain, and give it with the output there
proc compression_at {input_dbm} {
    global compression_parts compression_reference
    expr {$compression_reference - ([stand_in_output_dbm $compression_parts $input_dbm] - $input_dbm) - 1.0}
}
proc stand_in_p1db {parts reference} {
    global compression_parts compression_reference
    set compression_parts $parts
    set compression_reference $reference
    set input [math::calculus::root_bisection ::compression_at -20.0 10.0 1e-6]
    list $input [expr {$input + $reference - 1.0}]
}

# Take the limiter's figures by hand against its small-signal gain
set limiter_parts [list [dict get $limiter gm] [dict get $limiter imax]]
proc limiter_port {input_dbm} {
    global limiter_parts
    stand_in_port $limiter_parts $input_dbm
}
proc limiter_output_dbm {input_dbm} {
    global limiter_parts
    stand_in_output_dbm $limiter_parts $input_dbm
}
set hand_gain [stand_in_gain $limiter_parts]
lassign [stand_in_p1db $limiter_parts $hand_gain] hand_input_1db hand_p1db
set hand_am_am [expr {$hand_gain - ([limiter_output_dbm -10.0] + 10.0)}]

# Give the peak collector voltage by hand, vcc and half the port's peak, 50 imax tanh(x) at 1 dB
set hand_vce_q0 [expr {1.2 + 25.0 * [dict get $limiter imax] * tanh([dict get $limiter gm] * [source_amplitude $hand_input_1db] / 2.0 / [dict get $limiter imax])}]
puts "  (by hand: gain [format %.4f $hand_gain] dB, P1dB [format %.4f $hand_p1db] dBm at [format %.4f $hand_input_1db] dBm in, gain change [format %.4f $hand_am_am] dB at -10 dBm, Q0 VCE [format %.4f $hand_vce_q0] V)"

# Gain, gain change and P1dB of the limiter
test "pcomp gives the limiter's gain, gain change and P1dB by hand" {
    set limiter_figures [pcomp_run limiter limiter.sp]
    puts [format "  (gain %.4f dB, gain change %.4f dB, P1dB %.4f dBm)" [dict get $limiter_figures gain_small] \
        [dict get $limiter_figures am_am_db] [dict get $limiter_figures p1db_dbm]]
    near [dict get $limiter_figures gain_small] $hand_gain 0.01
    near [dict get $limiter_figures am_am_db] $hand_am_am 0.01
    near [dict get $limiter_figures p1db_dbm] $hand_p1db 0.1
} ok

# Output power of each level by FFT over whole cycles with no window function
test "pcomp reads the gain-change level's output power within 0.01 dB" {
    lassign [lindex [pcomp_levels limiter] 0] input output
    set hand [limiter_output_dbm -10.0]
    puts [format "  (%.5f dBm at %s dBm in, %.5f dBm by hand)" $output $input $hand]
    near $input -10.0 1e-9
    near $output $hand 0.01
} ok
test "pcomp reads every level's output power within 0.01 dB" {
    foreach level [pcomp_levels limiter] {
        lassign $level input output
        set hand [limiter_output_dbm $input]
        puts [format "  (%.5f dBm at %.4f dBm in, %.5f dBm by hand)" $output $input $hand]
        near $output $hand 0.01
    }
} ok

# Gradual compression: a soft part of 0.01 S that limits at 0.55 mA puts the gain 0.1 dB down at
# -20 dBm already, so P1dB read against a reference level there would stand about 0.5 dB high
set gradual {soft_gm 0.01 soft_imax 0.55e-3 gm 0.09}
set gradual_parts [list [dict get $gradual gm] [dict get $limiter imax] [dict get $gradual soft_gm] [dict get $gradual soft_imax]]
set gradual_gain [stand_in_gain $gradual_parts]
set gradual_down [expr {$gradual_gain - ([stand_in_output_dbm $gradual_parts -20.0] + 20.0)}]
lassign [stand_in_p1db $gradual_parts $gradual_gain] gradual_input gradual_p1db
lassign [stand_in_p1db $gradual_parts [expr {$gradual_gain - $gradual_down}]] -> gradual_p1db_compressed
puts [format "  (by hand, gradual: gain %.4f dB, %.4f dB down at -20 dBm, P1dB %.4f dBm, %.4f dBm against the gain at -20 dBm)" \
    $gradual_gain $gradual_down $gradual_p1db $gradual_p1db_compressed]
test "pcomp reads P1dB of a gradual compression against the small-signal gain" {
    set figures [pcomp_run gradual gradual.sp $gradual]
    puts [format "  (gain %.4f dB, P1dB %.4f dBm)" [dict get $figures gain_small] [dict get $figures p1db_dbm]]
    near [dict get $figures gain_small] $gradual_gain 0.01
    near [dict get $figures p1db_dbm] $gradual_p1db 0.1
} ok

# Plant a compressed reference in a copy of the bench and hold that the gradual case fails on it
test "pcomp with a deliberate reference level at -20 dBm misses the gradual P1dB" {
    set copy $bench_scratch/patched/benches
    file mkdir $copy
    file copy -force $root/benches/pcomp.sp $copy/pcomp.sp
    exec patch -s -d [file dirname $copy] -p1 -i $bench_cases/compressed_reference.patch
    set figures [bench_run pcomp compressed_reference [dict merge $pcomp_parameters $gradual] \
        {match.inc pcomp_driver.sp gradual.sp} $pcomp_figures $copy/pcomp.sp]
    puts [format "  (P1dB %.4f dBm against %.4f dBm by hand)" [dict get $figures p1db_dbm] $gradual_p1db]
    if {abs([dict get $figures p1db_dbm] - $gradual_p1db) <= 0.1} {
        error "the compressed reference gives [dict get $figures p1db_dbm] dBm, within 0.1 dB of $gradual_p1db"
    }
} ok

# Peak VCE of the symmetric limiter, Q0 at the peak of the collector swing
test "pcomp gives the Q0 units' peak VCE by hand" {
    puts [format "  (%.4f V, %.4f V by hand)" [dict get $limiter_figures vce_peak_v] $hand_vce_q0]
    near [dict get $limiter_figures vce_peak_v] $hand_vce_q0 0.005
} ok

# HD2 of a square-law term k vin^2 in half A alone, 25 k a^2 / 8 at port 2 for a source of a volts
set second 0.2
test "pcomp gives HD2 of a second-order term in half A by hand" {
    set second_figures [pcomp_run second limiter.sp [list second $second]]
    lassign [lindex [pcomp_levels second] end] input output
    set fundamental [limiter_port $input]
    set harmonic [expr {25.0 * $second * pow([source_amplitude $input], 2) / 8.0}]
    set hand [expr {20.0 * log10($harmonic / $fundamental)}]
    set backoff [expr {$hand_p1db - [limiter_output_dbm $input]}]
    puts [format "  (HD2 %.3f dBc at %.4f dBm in, %.3f dBc by hand; back-off %.3f dB, %.3f dB by hand)" \
        [dict get $second_figures hd2_dbc] $input $hand [dict get $second_figures hd2_backoff_db] $backoff]
    near [dict get $second_figures hd2_dbc] $hand 0.5
    near [dict get $second_figures hd2_backoff_db] $backoff 0.1
    near [dict get $second_figures p1db_dbm] $hand_p1db 0.1
} ok

# Half A alone: its own harmonic k a^2 / 8 against its fundamental, 6 dB over the pair's, the whole
# of it in the halves' difference, and the term's mean k a^2 / 8 on top of i0 in half A's current
test "pcomp gives half A's HD2 and the halves' mismatch by hand" {
    set extra [expr {$second * pow([source_amplitude $input], 2) / 8.0}]
    set half_hand [expr {20.0 * log10($extra / ($fundamental / 50.0))}]
    set mismatch_hand [expr {200.0 * $extra / (2.0 * [dict get $limiter i0] + $extra)}]
    puts [format "  (half A %.3f dBc, %.3f dBc by hand; mismatch %.4f %%, %.4f %% by hand)" \
        [dict get $second_figures hd2_half_dbc] $half_hand [dict get $second_figures collector_mismatch_pct] $mismatch_hand]
    near [dict get $second_figures hd2_half_dbc] $half_hand 0.5
    near [dict get $second_figures collector_mismatch_pct] $mismatch_hand [expr {0.01 * $mismatch_hand}]
    near [dict get $second_figures second_mismatch_pct] 100.0 0.5
    near [expr {[dict get $second_figures hd2_half_dbc] + 20.0 * log10([dict get $second_figures second_mismatch_pct] / 200.0)}] \
        [dict get $second_figures hd2_dbc] 0.1
} ok
test "pcomp finds no HD2 in the symmetric limiter" {
    puts [format "  (%.1f dBc)" [dict get $limiter_figures hd2_dbc]]
    expr {[dict get $limiter_figures hd2_dbc] < -60.0 ? 1 : [error "HD2 [dict get $limiter_figures hd2_dbc] dBc"]}
} ok

# Take the greatest VCE wherever it sits: one Q0 unit of either half 0.3 V under vss, Q2 at 1.1 V
# with its emitter 1 V under, the diode at 0.9 V with its emitter 1.5 V under
foreach {where drop hand} [list \
    "a Q0 unit of half A" {drop_q0a 0.3} [expr {$hand_vce_q0 + 0.3}] \
    "a Q0 unit of half B" {drop_q0b 0.3} [expr {$hand_vce_q0 + 0.3}] \
    "Q2 of half A" {drop_q2 1.0} 2.1 \
    "the diode unit of half A" {drop_diode 1.5} 2.4] {
    test "pcomp takes the peak VCE from $where" {
        set figures [pcomp_run [string map {" " _} $where] limiter.sp $drop]
        puts [format "  (%.4f V, %.4f V by hand)" [dict get $figures vce_peak_v] $hand]
        near [dict get $figures vce_peak_v] $hand 0.005
    } ok
}

# Give no P1dB where no level reaches 1 dB of compression
test "pcomp prints no P1dB for a stand-in that never compresses" {
    pcomp_run linear linear.sp {} {vce_q2_largest_v vce_q2_least_v}
    bench_prints_none pcomp linear {p1db_dbm vce_peak_v pae_pct hd2_dbc hd2_backoff_db hd2_half_dbc second_mismatch_pct collector_mismatch_pct}
    if {![regexp -line {^pcomp: no level within} [bench_log pcomp linear]]} {
        error "the log says not why there is no P1dB"
    }
} ok

# Fail a run whose match include is missing or lacks the output ladder, and print no figure
foreach {case files} {missing_match {pcomp_driver.sp limiter.sp} garbled_match {{garbled_match.inc match.inc} pcomp_driver.sp limiter.sp}} {
    test "pcomp fails with no figure on a [string map {_ " "} $case] include" {
        if {![catch {bench_run pcomp $case $pcomp_parameters $files $pcomp_figures} message]} {
            error "ran to its figures"
        }
        puts "  ($message)"
        if {![string match "ngspice failed on *: the log says *" $message]} {
            error "failed without an error line: $message"
        }
        bench_prints_none pcomp $case $pcomp_figures
    } ok
}

# Supply current after en rises: i0 ((1 + a) s_fast - a s_slow) plus a bump, with 1 uA of leakage
set startup_parameters {vdd 1.2 i0 1e-3 tau_fast 100e-9 tau_slow 300e-9 overshoot 0 bump 0 leakage 1.2e6}
set startup_figures {t_on_ns i_off_ua i_tail_ua iq_ma}
proc startup_run {case parameters} {
    global startup_parameters startup_figures
    bench_run startup $case [dict merge $startup_parameters $parameters] {match.inc startup_driver.sp} $startup_figures
}

# Single lag: outside 2 % until exp(-t / tau) falls to 1 / 50
test "startup gives a single lag's t_on as tau ln 50" {
    set lag [startup_run lag {}]
    set hand [expr {100.0 * log(50.0)}]
    puts [format "  (t_on %.1f ns, %.1f ns by hand; off %.4f uA, tail %.4f uA, %.4f mA on)" [dict get $lag t_on_ns] $hand \
        [dict get $lag i_off_ua] [dict get $lag i_tail_ua] [dict get $lag iq_ma]]
    near [dict get $lag t_on_ns] $hand [expr {0.02 * $hand}]
} ok
test "startup gives the leakage's current with en low and the current with en high" {
    near [dict get $lag i_off_ua] 1.0 0.01
    near [dict get $lag i_tail_ua] 1.0 0.01
    near [dict get $lag iq_ma] 1.001 0.0005
} ok

# Overshoot: 0.1 e^(-t / 300 ns) - 1.1 e^(-t / 50 ns) over i0 crosses the band's low edge early and
# leaves its high edge last
proc overshoot_excess {t} {
    expr {1e-3 * (0.1 * exp(-$t / 300e-9) - 1.1 * exp(-$t / 50e-9)) - 0.02 * (1e-3 + 1e-6)}
}
proc overshoot_shortfall {t} {
    expr {1e-3 * (0.1 * exp(-$t / 300e-9) - 1.1 * exp(-$t / 50e-9)) + 0.02 * (1e-3 + 1e-6)}
}
test "startup gives t_on at the overshoot's last high excursion" {
    set figures [startup_run overshoot {tau_fast 50e-9 tau_slow 300e-9 overshoot 0.1}]
    set peak [expr {50e-9 * 300e-9 / 250e-9 * log(1.1 * 300.0 / (0.1 * 50.0))}]
    set high [expr {1e9 * [math::calculus::root_bisection ::overshoot_excess $peak 3e-6 1e-12]}]
    set low [expr {1e9 * [math::calculus::root_bisection ::overshoot_shortfall 0.0 $peak 1e-12]}]
    puts [format "  (t_on %.1f ns; by hand %.1f ns leaving the high edge, %.1f ns crossing the low)" [dict get $figures t_on_ns] $high $low]
    near [dict get $figures t_on_ns] $high [expr {0.02 * $high}]
} ok

# Triangle bump at 2.05 us of 2.1 % of i0, just past the band's edge, and of 1.9 %, just inside it
test "startup counts a late bump just past the 2 % band" {
    set height 0.021
    set figures [startup_run bump_past [list bump $height]]
    set hand [expr {1e9 * (2.1e-6 - 50e-9 * 0.02 * (1e-3 + 1e-6) / ($height * 1e-3) - 1e-6)}]
    puts [format "  (t_on %.1f ns, %.1f ns by hand)" [dict get $figures t_on_ns] $hand]
    near [dict get $figures t_on_ns] $hand [expr {0.02 * $hand}]
} ok
test "startup passes over a late bump just inside the 2 % band" {
    set figures [startup_run bump_inside {bump 0.019}]
    set hand [expr {100.0 * log(50.0)}]
    puts [format "  (t_on %.1f ns, %.1f ns by hand)" [dict get $figures t_on_ns] $hand]
    near [dict get $figures t_on_ns] $hand [expr {0.02 * $hand}]
} ok
