# Driver schematic, its benches' own arithmetic and the small-signal study's netlist forms and figures

source $root/lib/meltap/driver_schematic.tcl
source $root/lib/meltap/study.tcl
source $root/lib/meltap/driver.tcl
package require math::complexnumbers
set scratch $root/build/tests/driver
file delete -force $scratch
file mkdir $scratch

# Read the generated dict and the schematic's netlist that make wrote
namespace eval meltap::sized {}
source $root/build/sizing/driver.tcl
set sized $meltap::sized::driver
set released_driver [dict get $sized driver]
set released_values [dict get $sized values]
set channel [open $root/build/xschem/driver.spice]
set netlist [split [string trim [read $channel]] \n]
close $channel
proc sizes_with {driver values} {
    meltap::driver_schematic::sizes $driver $values $meltap::driver::enable
}
set units [dict get $released_driver units]
set replicas [dict get $released_values q1_units]

# Sizes of the drawing: the released dict, and each count and piece just inside and past its limit
test "sizes the released dict's schematic" {
    set sizes [sizes_with $released_driver $released_values]
    near [dict get $sizes units] $units 0
    near [dict get $sizes replicas] $replicas 0
} ok
test "refuses a unit count that the drawing lacks" {
    sizes_with [dict replace $released_driver units 48] $released_values
} error "*48 Q0 units*32 or 64*"
test "refuses a replica count that the drawing lacks" {
    sizes_with $released_driver [dict replace $released_values q1_units 16]
} error "*16 Q1 units*4 or 8*"
test "takes C1 just inside three cap_cmim of 8 pF" {
    sizes_with $released_driver [dict replace $released_values c1 23.9e-12]
} ok
test "refuses C1 just past three cap_cmim of 8 pF" {
    sizes_with $released_driver [dict replace $released_values c1 24.1e-12]
} error "*c1 in 3 pieces*8.0 pF*"
set longest [meltap::unit_hbt::rppd_ohms 0.5 $meltap::unit_hbt::rppd_max_length]
test "takes Q2's feed just inside two straight segments" {
    sizes_with $released_driver [dict replace $released_values q2_feed [expr {1.99 * $longest}]]
} ok
test "refuses Q2's feed just past two straight segments" {
    sizes_with $released_driver [dict replace $released_values q2_feed [expr {2.01 * $longest}]]
} error "*q2_feed*"

# R1's rsil share in its straight segments: just inside and just past their longest
set longest_rsil [expr {$meltap::sizing::r1_rsil_pieces * [meltap::unit_hbt::rsil_ohms [dict get $meltap::sizing::widths r1_rsil] $meltap::unit_hbt::rsil_max_length]}]
set share [dict get $released_driver r1_rsil_share]
test "takes R1's rsil share just inside the longest straight rsil" {
    sizes_with $released_driver [dict replace $released_values r1 [expr {0.99 * $longest_rsil / $share}]]
} ok
test "refuses R1's rsil share just past the longest straight rsil" {
    sizes_with $released_driver [dict replace $released_values r1 [expr {1.01 * $longest_rsil / $share}]]
} error "*'r1_rsil'*longest straight rsil*one of 3 segments*"

# Checks of the netlist: the one make wrote, and copies with an ideal element, ports out of order, a unit lost, no driver
set sizes [sizes_with $released_driver $released_values]
test "checks the schematic's netlist that make wrote" {
    llength [meltap::driver_schematic::check $netlist $sizes]
} ok
test "refuses an ideal element in the block" {
    set index [lsearch -glob $netlist "XR1A *"]
    meltap::driver_schematic::check [linsert $netlist $index "R1 x_a vss 1k"] $sizes
} error "*'R1 x_a vss 1k' is an ideal element*"
test "refuses the ports out of order" {
    meltap::driver_schematic::check [lmap line $netlist {
        expr {[string match ".subckt driver *" $line] ? ".subckt driver inn inp outp outn vcc vbias en vss" : $line}
    }] $sizes
} error "*ports are 'inn inp*"
test "refuses a Q0 unit lost from half B" {
    meltap::driver_schematic::check [lsearch -all -inline -not -glob $netlist "XQ0B$units\\\[17\\\] *"] $sizes
} error "*Q0 of half B has [expr {$units - 1}] units, not $units*"
test "refuses a Q1 unit lost from half A" {
    meltap::driver_schematic::check [lsearch -all -inline -not -glob $netlist "XQ1A$replicas\\\[0\\\] *"] $sizes
} error "*Q1 of half A has [expr {$replicas - 1}] units, not $replicas*"
test "refuses a netlist whose half B lacks a segment of R1's rsil" {
    meltap::driver_schematic::check [lsearch -all -inline -not -glob $netlist "XR1SB\\\[1\\\] *"] $sizes
} error "*half B holds 2 rsil segments of R1, not 3*"
test "refuses a netlist whose half A holds R1's rsil as rppd" {
    meltap::driver_schematic::check [lmap line $netlist {
        expr {[string match "XR1SA\\\[*" $line] ? [string map {" rsil " " rppd "} $line] : $line}
    }] $sizes
} error "*half A holds 0 rsil segments of R1, not 3*"
test "refuses a netlist with no driver" {
    meltap::driver_schematic::check [lmap line $netlist {string map {".subckt driver " ".subckt drive "} $line}] $sizes
} error "*0 subckts named driver*"

# Netlist forms of the study: the differential bypass and the shorted bypass of either form
set bypass [dict get $released_values bypass]
set differential [meltap::study::differential $netlist $bypass]
test "pairs every Q0 unit of A with its unit of B in the differential bypass" {
    near [llength [lsearch -all -regexp $differential {^XCP\[\d+\] ea_\d+ eb_\d+ cap_cmim }]] $units 0
    near [llength [lsearch -all -regexp $differential "^XQ0\[AB\]$units\\\[\\d+\\\] .* driver_unit_open\$"]] [expr {2 * $units}] 0
    near [llength [lsearch -all -regexp $differential "^XQ0\[AB\]$units\\\[\\d+\\\] .* driver_unit\$"]] 0 0
    set side [meltap::unit_hbt::cmim_side [expr {$bypass / 2.0}]]
    expr {[string match "* w=${side}u l=${side}u *" [lindex [lsearch -all -inline -glob $differential {XCP*}] 0]] ? 1 : [error "no pair cap of side $side"]}
} ok
test "leaves the open unit no bypass of its own" {
    set open [dict get [meltap::study::subckts $differential] driver_unit_open]
    expr {[lsearch -glob $open "XCB *"] < 0 && [string match "* ei" [lindex $open 0]] ? 1 : [error [lindex $open 0]]}
} ok
test "puts the pair caps inside the driver" {
    expr {[lsearch -glob [dict get [meltap::study::subckts $differential] driver] "XCP*"] > 0 ? 1 : [error "no XCP in driver"]}
} ok
test "shorts one bypass of half A to ground" {
    set shorted [meltap::study::shorted $netlist]
    near [llength [lsearch -all -glob $shorted "* driver_unit_shorted"]] 1 0
    expr {[string match "XQ0A$units*" [lsearch -inline -glob $shorted "* driver_unit_shorted"]] ? 1 : [error "not half A"]}
    set unit [dict get [meltap::study::subckts $shorted] driver_unit_shorted]
    expr {"Vshort e ei 0" in $unit && [lsearch -glob $unit "XCB *"] < 0 ? 1 : [error $unit]}
} ok
test "shorts one pair of the differential bypass" {
    set shorted [meltap::study::shorted $differential]
    near [llength [lsearch -all -glob $shorted "Vshort ea_* eb_* 0"]] 1 0
    near [llength [lsearch -all -glob $shorted "XCP*"]] [expr {$units - 1}] 0
} ok
test "refuses a unit with no bypass to short or open" {
    meltap::study::shorted [lsearch -all -inline -not -glob $netlist "XCB *"]
} error "*0 bypass lines*"

# Shunts of the attempts: rppd and cap_cmim on each half's node, inside the driver
test "adds a shunt of rppd and cap_cmim to each half" {
    set shunted [meltap::study::shunts $netlist {feed_a vss 50 8e-12 feed_b vss 50 8e-12}]
    set driver [dict get [meltap::study::subckts $shunted] driver]
    near [llength [lsearch -all -regexp $driver {^XRS_FEED_[AB] feed_[ab] s_FEED_[AB] vss rppd }]] 2 0
    near [llength [lsearch -all -regexp $driver {^XCS_FEED_[AB]_0 s_FEED_[AB] vss cap_cmim }]] 2 0
} ok
test "splits a shunt's capacitance just past one cap_cmim into two" {
    set shunted [meltap::study::shunts $netlist {feed_a vss 50 8.1e-12}]
    near [llength [lsearch -all -regexp $shunted {^XCS_FEED_A_\d s_FEED_A vss cap_cmim }]] 2 0
} ok
test "adds a shunt of rppd alone to vcc" {
    set shunted [meltap::study::shunts $netlist {outp vcc 100 0}]
    near [llength [lsearch -all -regexp $shunted {^XRS_OUTP outp vcc vss rppd }]] 1 0
    near [llength [lsearch -all -glob $shunted "XCS_*"]] 0 0
} ok
test "refuses shunts on a netlist with no driver" {
    meltap::study::shunts [lmap line $netlist {string map {".subckt driver " ".subckt drive "} $line}] {feed_a vss 50 8e-12}
} error "*no driver*"

# Values of a signoff sim run: a sound file, a garbled value, another header and no file
test "reads the values of a run" {
    set found [meltap::study::values $root/tests/cases/study/values.csv]
    near [llength [dict get $found iq]] 2 0
    near [lindex [dict get $found mismatch] 1 1] 1.040 0
} ok
test "fails on a garbled value" {
    meltap::study::values $root/tests/cases/study/garbled.csv
} error "*cannot read the line*eighteen*"
test "fails on another header" {
    meltap::study::values $root/tests/cases/study/header.csv
} error "*header*"
test "fails on a missing file" {
    meltap::study::values $root/tests/cases/study/none.csv
} error "*cannot read*none.csv*"

# Figures of a bench's log: a sound log, a figure printed twice, a garbled figure, none and no file, then one figure
test "reads the figures that a log prints" {
    set found [meltap::study::printed $root/tests/cases/study/printed.txt]
    near [dict size $found] 3 0
    near [dict get $found vce_q2_largest_v] 0.91 1e-12
} ok
test "fails on a figure printed twice" {
    meltap::study::printed $root/tests/cases/study/printed_twice.txt
} error "*p1db_dbm twice*"
test "fails on a figure that is not a number" {
    meltap::study::printed $root/tests/cases/study/printed_garbled.txt
} error "*vce_peak_v*not a number*"
test "fails on a log that prints no figure" {
    meltap::study::printed $root/tests/cases/study/printed_none.txt
} error "*prints no figure*"
test "fails on a missing log" {
    meltap::study::printed $root/tests/cases/study/none.txt
} error "*cannot read*none.txt*"
test "reads one figure that a log prints" {
    near [meltap::study::figure $root/tests/cases/study/printed.txt vce_peak_v] 1.4225 1e-12
} ok
test "fails on a figure that the log does not print" {
    meltap::study::figure $root/tests/cases/study/printed.txt hd2_dbc
} error "*no figure hd2_dbc*"
test "fails to read one figure from a missing log" {
    meltap::study::figure $root/tests/cases/study/none.txt p1db_dbm
} error "*cannot read*none.txt*"

# Worst value of a row, in both orders of two unequal values, for a lower limit, an upper one and a band
foreach {order pairs} {"in order" {{a 13.1} {b 12.6}} "in reverse" {{b 12.6} {a 13.1}}} {
    test "takes the least gain, $order" {
        lassign [meltap::study::worst gain [dict create gain $pairs]] value where
        expr {$value == 12.6 && $where eq "b" ? 1 : [error "$value at $where"]}
    } ok
}
foreach {order pairs} {"in order" {{a 21.0} {b 24.3}} "in reverse" {{b 24.3} {a 21.0}}} {
    test "takes the greatest Iq, $order" {
        lassign [meltap::study::worst iq [dict create iq $pairs]] value where
        expr {$value == 24.3 && $where eq "b" ? 1 : [error "$value at $where"]}
    } ok
}
foreach {order pairs} {"in order" {{a -1.3} {a 1.6}} "in reverse" {{a 1.6} {a -1.3}}} {
    test "takes the mismatch nearer its band's edge, $order" {
        near [lindex [meltap::study::worst mismatch [dict create mismatch $pairs]] 0] 1.6 0
    } ok
}
test "gives a gain just past its limit a negative margin" {
    expr {[lindex [meltap::study::worst gain {gain {{a 11.99}}}] 2] < 0 ? 1 : [error "not negative"]}
} ok
test "fails on a row with no value" {
    meltap::study::worst stability_k {gain {{a 13.0}}}
} error "*no value of the row stability_k*"

# Shortlist: the two greatest least margins, in both orders of the table
proc candidate {gain k} {
    dict create gain [list [list typical $gain]] stability_k [list [list typical $k]] stability_mu {{typical 1.2}} \
        iq {{typical 20}} mismatch {{typical 1.0}} mismatch_corners {{slow_hot 1.2}}
}
set table [dict create one [candidate 13.0 0.4] two [candidate 13.5 0.6] three [candidate 14.0 0.5]]
test "shortlists the two with the most margin at their worst corner" {
    set chosen [meltap::study::shortlist $table 2]
    expr {$chosen eq {two three} ? 1 : [error $chosen]}
} ok
test "shortlists the same in the table's reverse order" {
    set reversed [dict create three [dict get $table three] two [dict get $table two] one [dict get $table one]]
    set chosen [meltap::study::shortlist $reversed 2]
    expr {$chosen eq {two three} ? 1 : [error $chosen]}
} ok
test "names K as the row that sets the least margin" {
    set row [lindex [meltap::study::least_margin [candidate 13.0 0.4]] 1]
    expr {$row eq "stability_k" ? 1 : [error $row]}
} ok

# Bypass form on K and gain alone, in both orders, and the differential one where they tie
foreach {order first second} {"differential better" 0.52 0.5 "ground better" 0.5 0.52} {
    test "chooses the form with the greater least margin, $order" {
        set forms [meltap::study::choose_forms [dict create x_differential [candidate 13.0 $first] x_ground [candidate 13.0 $second]]]
        set want [expr {$first > $second ? "x_differential" : "x_ground"}]
        expr {[dict keys $forms] eq $want ? 1 : [error [dict keys $forms]]}
    } ok
}
test "chooses the differential bypass where the margins are alike, in both orders" {
    foreach table [list [dict create x_ground [candidate 13.0 0.505] x_differential [candidate 13.0 0.5]] \
        [dict create x_differential [candidate 13.0 0.5] x_ground [candidate 13.0 0.505]]] {
        set forms [meltap::study::choose_forms $table]
        if {[dict keys $forms] ne "x_differential"} {
            error [dict keys $forms]
        }
    }
} ok

# Screen of the stability study: the candidates that pass the specification's K and mu, the
# greatest gain first in both orders, then the nearest misses, and a passing candidate with no gain
proc screened_candidate {k mu} {
    dict create stability_k [list [list fast_cold $k]] stability_mu [list [list fast_cold $mu]] gain {{slow_hot 12.0}}
}
set screen [dict create a [screened_candidate 1.2 1.06] b [screened_candidate 1.3 1.01] c [screened_candidate 0.98 1.2] d [screened_candidate 0.9 1.0]]
foreach {order gains want} {"in order" {a 14.0 b 13.0} {a b c} "in reverse" {a 13.0 b 14.0} {b a c}} {
    test "takes the screen's passes by gain, $order, then the nearest miss" {
        set chosen [meltap::study::screened $screen [dict merge $gains {c 20.0 d 20.0}] 3]
        expr {$chosen eq $want ? 1 : [error $chosen]}
    } ok
}
test "takes a candidate just at the specification's K and mu as a pass" {
    set chosen [meltap::study::screened [dict create e [screened_candidate 1.0 1.0] f [screened_candidate 1.2 0.999]] {e 10.0 f 20.0} 1]
    expr {$chosen eq "e" ? 1 : [error $chosen]}
} ok
test "fails on a passing candidate with no gain figure" {
    meltap::study::screened $screen {a 14.0} 3
} error "*no gain figure of the candidate b*"
test "gives a K just under the plan's target a negative margin" {
    expr {[lindex [meltap::study::least_margin [screened_candidate 1.099 1.2] [dict filter $meltap::study::targets key stability_k stability_mu]] 0] < 0 ? 1 : [error "not negative"]}
} ok

# Headroom of the gain-change row by hand: 7.0 dBm of P1dB with 15 dB of gain leaves 2.0 dB at
# 0.9 GHz, and 6.5 dBm with 16 dB leaves 0.5 dB at 2.4 GHz, the least, in both orders
foreach {order p1db} {"in order" {0.9e9 7.0 2.4e9 6.5} "in reverse" {2.4e9 6.5 0.9e9 7.0}} {
    test "gives the least headroom under P1dB, $order" {
        lassign [meltap::study::headroom $p1db {0.9e9 15.0 2.4e9 16.0}] room frequency
        near $room 0.5 1e-9
        expr {$frequency == 2.4e9 ? 1 : [error $frequency]}
    } ok
}
test "fails the headroom with no gain at a frequency" {
    meltap::study::headroom {0.9e9 7.0 1.9e9 6.0} {0.9e9 15.0}
} error "*no gain at 1.9 GHz*"
test "fails the headroom with no P1dB" {
    meltap::study::headroom {} {0.9e9 15.0}
} error "*no P1dB*"

# Area by hand: two 64-unit arrays, the 8-replica mirror, four units, the switch and one 10 um cap_cmim
set tiles {array_64 98907 array_32 44058 mirror_8 22823 mirror_4 13790 unit 1433 enable 1909}
set ten [meltap::unit_hbt::cmim_farads 10.0]
test "adds the tiles and the caps for the area" {
    near [meltap::study::area $tiles 64 8 ground 0.6e-12 [list $ten]] [expr {2 * 98907 + 22823 + 4 * 1433 + 1909 + 100.0}] 1e-6
} ok
test "takes the units' plates out and adds the pair caps for the differential bypass" {
    set plate [meltap::unit_hbt::cmim_side 0.6e-12]
    set pair [meltap::unit_hbt::cmim_side 0.3e-12]
    set ground [meltap::study::area $tiles 64 8 ground 0.6e-12 {}]
    near [meltap::study::area $tiles 64 8 differential 0.6e-12 {}] [expr {$ground - 128 * $plate * $plate + 64 * $pair * $pair}] 1e-6
} ok
test "adds the larger bypass's plates to the built arrays' area" {
    set built [dict merge $tiles {bypass 0.6e-12}]
    set plate [meltap::unit_hbt::cmim_side 2.4e-12]
    set first [meltap::unit_hbt::cmim_side 0.6e-12]
    near [meltap::study::area $built 64 8 ground 2.4e-12 {}] \
        [expr {[meltap::study::area $tiles 64 8 ground 0.6e-12 {}] + 128 * ($plate * $plate - $first * $first)}] 1e-6
} ok
test "fails on a unit count with no tile area" {
    meltap::study::area $tiles 16 8 ground 0.6e-12 {}
} error "*array_16*"

# Run a bench's deck on a stand-in driver, with the include of the ladders replaced, as signoff would
proc bench_run {name deck standin figures {ladders ladders.inc}} {
    global root scratch
    set channel [open $root/benches/$deck]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $root/tests/cases/study/$standin]
    set cells [read $channel]
    close $channel
    set channel [open $root/tests/cases/study/$ladders]
    set ladders [read $channel]
    close $channel
    set text [list [lindex $lines 0] ".param vdd=1.2" $cells]
    foreach line [lrange $lines 1 end] {
        lappend text [expr {$line eq ".include match.inc" ? $ladders : $line}]
    }
    meltap::ngspice::run $scratch/$name run [join $text \n] $figures
}

# Sum the supplies and read each collector by hand: 12 + 6 + 4 mA from vcc, 1 from vbias, 1 from en
test "sums Iq over every supply pin" {
    set figures [bench_run op op.sp currents.spice {iq_ma vcc_ma vbias_ma q0_a_ma q0_b_ma}]
    near [dict get $figures iq_ma] 24.0 1e-3
    near [dict get $figures q0_a_ma] 6.0 1e-4
    near [dict get $figures q0_b_ma] 4.0 1e-4
} ok
test "gives half A's excess a positive mismatch" {
    near [dict get [bench_run mc mc.sp currents.spice ic_mismatch_pct] ic_mismatch_pct] 40.0 1e-3
} ok
test "gives half B's excess a negative mismatch" {
    near [dict get [bench_run mc_swapped mc.sp currents_swapped.spice ic_mismatch_pct] ic_mismatch_pct] -40.0 1e-3
} ok

# S-parameters of the stand-in by hand: each half's admittances, halved for both halves in series
# at each balun, give S with 50 ohm ports, and a shunt conductance of a ladder adds to the
# balun's side of its port; K, mu and the gain follow on the bench's own grid
proc complex {re {im 0.0}} {
    math::complexnumbers::complex $re $im
}
proc standin_s {frequency {input 0.0} {output 0.0}} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set feedback [math::complexnumbers::/ [complex 1.0] [complex 400.0 [expr {-1.0 / ($omega * 2e-12)}]]]
    set y11 [math::complexnumbers::+ [complex [expr {1.0 / 120}] [expr {$omega * 0.8e-12}]] $feedback]
    set y12 [math::complexnumbers::- [complex 0.0] $feedback]
    set y21 [math::complexnumbers::- [complex 0.05] $feedback]
    set y22 [math::complexnumbers::+ $feedback [complex [expr {1.0 / 300}]]]
    foreach name {y11 y12 y21 y22} {
        set $name [math::complexnumbers::* [set $name] [complex 25.0]]
    }
    set y11 [math::complexnumbers::+ $y11 [complex [expr {50.0 * $input}]]]
    set y22 [math::complexnumbers::+ $y22 [complex [expr {50.0 * $output}]]]
    set one [complex 1.0]
    set det [math::complexnumbers::- [math::complexnumbers::* [math::complexnumbers::+ $one $y11] [math::complexnumbers::+ $one $y22]] \
        [math::complexnumbers::* $y12 $y21]]
    set s11 [math::complexnumbers::/ [math::complexnumbers::+ [math::complexnumbers::* [math::complexnumbers::- $one $y11] [math::complexnumbers::+ $one $y22]] \
        [math::complexnumbers::* $y12 $y21]] $det]
    set s22 [math::complexnumbers::/ [math::complexnumbers::+ [math::complexnumbers::* [math::complexnumbers::+ $one $y11] [math::complexnumbers::- $one $y22]] \
        [math::complexnumbers::* $y12 $y21]] $det]
    set s12 [math::complexnumbers::/ [math::complexnumbers::* [complex -2.0] $y12] $det]
    set s21 [math::complexnumbers::/ [math::complexnumbers::* [complex -2.0] $y21] $det]
    list $s11 $s12 $s21 $s22
}
proc standin_stability {s11 s12 s21 s22} {
    set delta [math::complexnumbers::- [math::complexnumbers::* $s11 $s22] [math::complexnumbers::* $s12 $s21]]
    set loop [expr {[math::complexnumbers::mod $s12] * [math::complexnumbers::mod $s21]}]
    set k [expr {(1.0 - [math::complexnumbers::mod $s11] ** 2 - [math::complexnumbers::mod $s22] ** 2 \
        + [math::complexnumbers::mod $delta] ** 2) / (2.0 * $loop)}]
    set far [math::complexnumbers::- $s22 [math::complexnumbers::* [math::complexnumbers::conj $s11] $delta]]
    list $k [expr {(1.0 - [math::complexnumbers::mod $s11] ** 2) / ([math::complexnumbers::mod $far] + $loop)}]
}
proc standin_figures {} {
    set k Inf
    set mu Inf
    set gain Inf
    for {set index 0} {$index <= 80} {incr index} {
        set frequency [expr {1e8 * pow(10.0, $index / 40.0)}]
        lassign [standin_s $frequency] s11 s12 s21 s22
        lassign [standin_stability $s11 $s12 $s21 $s22] point_k point_mu
        set k [expr {min($k, $point_k)}]
        set mu [expr {min($mu, $point_mu)}]
        if {$frequency >= 0.8e9 * (1 - 1e-9) && $frequency <= 2.4e9 * (1 + 1e-9)} {
            set gain [expr {min($gain, 20.0 * log10([math::complexnumbers::mod $s21]))}]
        }
    }
    list $k $mu $gain
}

# Compare the least K, mu and gain with the hand values. The ladders of ladders.inc are near
# shorts, so ports 1 and 2 and ports 3 and 4 see the same stand-in.
test "gives K, mu and the least gain of a stand-in as by hand" {
    lassign [standin_figures] k mu gain
    set figures [bench_run sparam sparam.sp standin.spice {k_min mu_min gain_min_db}]
    puts [format "    K %.4f against %.4f, mu %.4f against %.4f, gain %.3f against %.3f dB by hand" \
        [dict get $figures k_min] $k [dict get $figures mu_min] $mu [dict get $figures gain_min_db] $gain]
    near [dict get $figures k_min] $k [expr {1e-3 * abs($k)}]
    near [dict get $figures mu_min] $mu [expr {1e-3 * abs($mu)}]
    near [dict get $figures gain_min_db] $gain 0.01
} ok

# Compare the least K and mu and those at 1.9 GHz, and mu and |S22| at 8 GHz, with the hand values
# of the stand-in at its own ports and through ladders_shunt.inc, whose 200 and 100 ohm shunts move
# K and mu. The deck interpolates between its grid points, about 1e-5 off the exact values here.
# The stand-in's input and output differ, so mu with ports 3 and 4 swapped lies far outside the
# tolerance.
# Maximum gain of the stand-in by hand on the bench's grid in the band: the available gain where K
# passes 1, |S21|/|S12| (K - sqrt(K^2 - 1)), and the stable gain |S21|/|S12| where it does not
test "gives the least maximum gain of a stand-in as by hand" {
    set least Inf
    for {set index 0} {$index <= 80} {incr index} {
        set frequency [expr {1e8 * pow(10.0, $index / 40.0)}]
        if {$frequency < 0.8e9 * (1 - 1e-9) || $frequency > 2.4e9 * (1 + 1e-9)} {
            continue
        }
        lassign [standin_s $frequency] s11 s12 s21 s22
        set k [lindex [standin_stability $s11 $s12 $s21 $s22] 0]
        set ratio [expr {[math::complexnumbers::mod $s21] / [math::complexnumbers::mod $s12]}]
        set gain [expr {$k >= 1 ? $ratio * ($k - sqrt($k * $k - 1.0)) : $ratio}]
        set least [expr {min($least, 10.0 * log10($gain))}]
    }
    set figures [bench_run sparam_maximum sparam.sp standin.spice {gain_max_db}]
    puts [format "    least maximum gain %.3f dB against %.3f dB by hand" [dict get $figures gain_max_db] $least]
    near [dict get $figures gain_max_db] $least 0.01
} ok
test "gives K and mu of a stand-in at its own ports and through lossy ladders as by hand" {
    set figures [bench_run sparam_shunt sparam.sp standin.spice \
        {k_min mu_min k_port_1p9 mu_port_1p9 k_ladder_1p9 mu_ladder_8g s22_ladder_8g} ladders_shunt.inc]
    lassign [standin_figures] least_k least_mu
    lassign [standin_s 1.9e9] s11 s12 s21 s22
    lassign [standin_stability $s11 $s12 $s21 $s22] k mu
    set swapped [lindex [standin_stability $s22 $s21 $s12 $s11] 1]
    lassign [standin_s 1.9e9 [expr {1.0 / 200}] [expr {1.0 / 100}]] s11 s12 s21 s22
    set ladder_k [lindex [standin_stability $s11 $s12 $s21 $s22] 0]
    lassign [standin_s 8e9 [expr {1.0 / 200}] [expr {1.0 / 100}]] s11 s12 s21 s22
    set ladder_mu [lindex [standin_stability $s11 $s12 $s21 $s22] 1]
    set ladder_s22 [math::complexnumbers::mod $s22]
    puts [format "    least K %.4f against %.4f and mu %.4f against %.4f at the ports" \
        [dict get $figures k_min] $least_k [dict get $figures mu_min] $least_mu]
    puts [format "    at the ports K %.4f against %.4f, mu %.4f against %.4f, and %.4f with the ports swapped" \
        [dict get $figures k_port_1p9] $k [dict get $figures mu_port_1p9] $mu $swapped]
    puts [format "    through the ladders K %.4f against %.4f, mu at 8 GHz %.4f against %.4f, |S22| %.4f against %.4f by hand" \
        [dict get $figures k_ladder_1p9] $ladder_k [dict get $figures mu_ladder_8g] $ladder_mu \
        [dict get $figures s22_ladder_8g] $ladder_s22]
    near [dict get $figures k_min] $least_k [expr {1e-3 * abs($least_k)}]
    near [dict get $figures mu_min] $least_mu [expr {1e-3 * abs($least_mu)}]
    near [dict get $figures k_port_1p9] $k [expr {1e-3 * abs($k)}]
    near [dict get $figures mu_port_1p9] $mu [expr {1e-3 * abs($mu)}]
    near [dict get $figures k_ladder_1p9] $ladder_k [expr {1e-3 * abs($ladder_k)}]
    near [dict get $figures mu_ladder_8g] $ladder_mu [expr {1e-3 * abs($ladder_mu)}]
    near [dict get $figures s22_ladder_8g] $ladder_s22 [expr {1e-3 * $ladder_s22}]
    if {abs($swapped - $mu) <= 0.01 * abs($mu) || abs($ladder_k - $k) <= 0.01 * abs($k)} {
        error "the stand-in does not tell swapped ports, or the ladders, from the block's ports"
    }
} ok


# Run signoff sim on the released schematic at typical
proc released_run {name bench args} {
    global root scratch
    set out $scratch/released_$name
    catch {exec signoff sim signoff/driver.toml $bench --schematic --corner typical --out $out {*}$args 2>@1}
    return $out
}

# Gain at 1.9 GHz by hand from gm, the load and the feedback: the bypassed ballasts set the
# emitter impedance, the ladder's load per collector stands in parallel with the feedback, the
# feedback sets the input's conductance by Miller's theorem, the termination and the base-feed
# damping add theirs, and a perfect input match is taken, so the hand value sits above the bench
# by the input's mismatch loss
test "gives the gain at 1.9 GHz within 1.5 dB of the hand value" {
    set collector [expr {1e-3 * [meltap::study::figure [released_run op op]/spec/op/typical/run.log q0_a_ma]}]
    set gain [meltap::study::figure [released_run sparam sparam]/spec/sparam/typical/run.log gain_1p9_db]
    set omega [expr {2.0 * acos(-1) * 1.9e9}]
    set units [dict get $released_driver units]
    set gm [expr {$collector / (1.380649e-23 * 300.15 / 1.602176634e-19)}]
    set emitter [math::complexnumbers::/ [complex 1.0] [complex [expr {$units / [dict get $released_values ballast]}] \
        [expr {$omega * $units * [dict get $released_values bypass]}]]]
    set transconductance [math::complexnumbers::/ [complex $gm] [math::complexnumbers::+ [complex 1.0] \
        [math::complexnumbers::* [complex $gm] $emitter]]]
    set load [math::complexnumbers::complex {*}[dict get $sized match output loads 1.9e9]]
    set feedback [complex [dict get $released_driver feedback] [expr {-1.0 / ($omega * [dict get $released_values feedback_capacitor])}]]
    set both [math::complexnumbers::/ [math::complexnumbers::* $load $feedback] [math::complexnumbers::+ $load $feedback]]
    if {[dict get $released_driver collector_damping] > 0} {
        set shunt [complex [dict get $released_driver collector_damping] [expr {-1.0 / ($omega * [dict get $released_driver collector_damping_capacitor])}]]
        set both [math::complexnumbers::/ [math::complexnumbers::* $both $shunt] [math::complexnumbers::+ $both $shunt]]
    }
    set voltage_gain [math::complexnumbers::* $transconductance $both]
    set input [expr {[math::complexnumbers::real [math::complexnumbers::/ [math::complexnumbers::+ [complex 1.0] $voltage_gain] $feedback]] \
        + 1.0 / [dict get $released_driver termination]}]
    if {[dict get $released_driver feed_damping] > 0} {
        set damping [complex [dict get $released_driver feed_damping] [expr {-1.0 / ($omega * [dict get $released_driver feed_damping_capacitor])}]]
        set input [expr {$input + [math::complexnumbers::real [math::complexnumbers::/ [complex 1.0] $damping]]}]
    }
    set output [math::complexnumbers::real [math::complexnumbers::/ [complex 1.0] $load]]
    set hand [expr {10.0 * log10([math::complexnumbers::mod $voltage_gain] ** 2 * $output / $input)}]
    puts [format "    gain at 1.9 GHz %.2f dB against %.2f dB by hand" $gain $hand]
    near $gain $hand 1.5
} ok

# Hold K and mu through the ladders to the block's own ports on one run of the released schematic.
# K does not move with a lossless ladder. Above about 6 GHz the ladders pass nothing, so mu
# through them is one over |S22|.
puts "  (running sparam on the released schematic at typical for K and mu)"
set ports_log [released_run sparam_ports sparam]/spec/sparam/typical/run.log
test "holds K through the ladders to K at the block's ports at 1.9 GHz" {
    set ladder [meltap::study::figure $ports_log k_ladder_1p9]
    set port [meltap::study::figure $ports_log k_port_1p9]
    puts [format "    K at 1.9 GHz %.4f through the ladders against %.4f at the block's ports" $ladder $port]
    near $ladder $port 0.001
} ok
test "holds mu through the ladders at 8 GHz to one over the magnitude of S22" {
    set mu [meltap::study::figure $ports_log mu_ladder_8g]
    set s22 [meltap::study::figure $ports_log s22_ladder_8g]
    puts [format "    mu at 8 GHz %.5f through the ladders against %.5f, one over |S22| of %.5f" $mu [expr {1.0 / $s22}] $s22]
    near $mu [expr {1.0 / $s22}] 0.001
} ok

# Mismatch sigma against the averaging formula of the architecture document: 0.75 % at 32 + 4
# units and a 0.30 V drop, scaled by (VT + 0.30)/(VT + drop) and by the square root of the units
test "gives the mismatch sigma within a factor of 1.5 of the averaging formula" {
    set out [released_run mc mc]
    set found [meltap::study::values $out/spec/values.csv]
    set values [lmap pair [dict get $found mismatch] {lindex $pair 1}]
    set sigma [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / 6.0}]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set drop [dict get $sized corners typical emitter_v]
    set units [expr {[dict get $released_driver units] + [dict get $released_values q1_units]}]
    set hand [expr {0.75 * ($thermal + 0.30) / ($thermal + $drop) * sqrt(36.0 / $units)}]
    puts [format "    mismatch sigma %.3f %% against %.3f %% by the averaging formula" $sigma $hand]
    expr {$sigma / $hand < 1.5 && $hand / $sigma < 1.5 ? 1 : [error "$sigma against $hand"]}
} ok

# HD2 of a pair with the rppd of half B's R1 4 % short, against the hand estimate from half A's
# own second harmonic and the phasor difference of the halves' second harmonics, which a swapped
# balun sense or a factor of 2 in either would move by 6 dB or more
test "holds the pair's HD2 to the halves' second harmonics and their mismatch" {
    set folder $scratch/hd2_mismatch
    file mkdir $folder/benches
    foreach file {pcomp.sp match.inc .spiceinit} {
        file copy -force $root/benches/$file $folder/benches/$file
    }
    set channel [open $root/build/xschem/driver.spice]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines {^XR1B .* l=[0-9.]+u }]
    if {$index < 0 || ![regexp { l=([0-9.]+)u } [lindex $lines $index] -> length]} {
        error "no XR1B in the released netlist"
    }
    lset lines $index [regsub { l=[0-9.]+u } [lindex $lines $index] [format " l=%.3fu " [expr {0.96 * $length}]]]
    set channel [open $folder/driver.spice w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts "  (running pcomp at typical and 0.9 GHz with the rppd of half B's R1 at [format %.3f [expr {0.96 * $length}]] um)"
    set out [released_run hd2_mismatch pcomp -D netlists=$folder -D benches=$folder/benches --at fin=0.9e9]
    set log [lindex [glob -nocomplain $out/spec/pcomp/typical*/run.log] 0]
    if {$log eq ""} {
        error "pcomp left no log in $out"
    }
    set hd2 [meltap::study::figure $log hd2_dbc]
    set half [meltap::study::figure $log hd2_half_dbc]
    set second [meltap::study::figure $log second_mismatch_pct]
    set collector [meltap::study::figure $log collector_mismatch_pct]
    set hand [expr {$half + 20.0 * log10($second / 200.0)}]
    puts [format "    HD2 %.2f dBc against %.2f dBc by hand from half A's %.2f dBc and %.3f %% between the halves' second harmonics" \
        $hd2 $hand $half $second]
    puts [format "    (the mean collector currents differ by %.3f %%, which would give %.2f dBc)" \
        $collector [expr {$half + 20.0 * log10(abs($collector) / 200.0)}]]
    near $hd2 $hand 1.0
} ok

# P1dB and the peak VCE of pcomp at slow_hot and 0.9 GHz against the sizing's band check of both
# halves through the same match, which has no feedback and so sits a little higher
test "holds pcomp's P1dB and peak VCE to the band check at slow_hot and 0.9 GHz" {
    puts "  (running pcomp on the released schematic at slow_hot and 0.9 GHz)"
    set out [released_run pcomp_slow_hot pcomp --corner slow_hot --at fin=0.9e9]
    set log [lindex [glob -nocomplain $out/spec/pcomp/slow_hot*/run.log] 0]
    if {$log eq ""} {
        error "pcomp left no log in $out"
    }
    set band [dict get $sized band found slow_hot 0.9e9]
    set p1db [meltap::study::figure $log p1db_dbm]
    set vce [meltap::study::figure $log vce_peak_v]
    puts [format "    P1dB %.3f dBm against %.3f dBm from the band check, peak VCE %.4f V against %.4f V" \
        $p1db [dict get $band p1db_dbm] $vce [dict get $band vce_peak_v]]
    near $p1db [dict get $band p1db_dbm] 0.5
    near $vce [dict get $band vce_peak_v] 0.03
} ok
