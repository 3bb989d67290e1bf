# Stability network of the driver: termination, damping branches and the collector's Q

source $root/lib/meltap/driver_schematic.tcl
source $root/lib/meltap/driver.tcl
package require math::complexnumbers
set scratch $root/build/tests/network
file mkdir $scratch

# Draw both damping branches in the dict that the range checks start from
set released $meltap::driver::driver
set drawn [dict replace $released collector_damping 30 collector_damping_capacitor 0.5e-12]

# Accept the released network and one with both branches drawn
test "the sizing accepts the released dict's network" {meltap::sizing::check $released} ok
test "the sizing accepts a network with both damping branches drawn" {meltap::sizing::check $drawn} ok

# Refuse each key just past either edge of its range and accept it just inside
dict for {key range} $meltap::sizing::network_ranges {
    lassign $range low high unit
    puts [format "    %s: past %s and %s, inside %s and %s" $key \
        {*}[lmap value [list [expr {0.99 * $low}] [expr {1.01 * $high}] [expr {1.01 * $low}] [expr {0.99 * $high}]] {
            meltap::sizing::quantity $value $unit
        }]]
    foreach {edge past inside} [list low [expr {0.99 * $low}] [expr {1.01 * $low}] high [expr {1.01 * $high}] [expr {0.99 * $high}]] {
        test "the sizing refuses $key just past its $edge edge" \
            [list meltap::sizing::check [dict replace $drawn $key $past]] error "*key '$key' is *, outside *"
        test "the sizing accepts $key just inside its $edge edge" \
            [list meltap::sizing::check [dict replace $drawn $key $inside]] ok
    }
}

# Refuse a damping branch with one value at zero, and leave one out with both at zero
foreach branch $meltap::sizing::damping_branches {
    test "the sizing refuses $branch with its resistor alone at zero" \
        [list meltap::sizing::check [dict replace $drawn $branch 0]] error "*'$branch' and '${branch}_capacitor'*give both*"
    test "the sizing refuses $branch with its capacitor alone at zero" \
        [list meltap::sizing::check [dict replace $drawn ${branch}_capacitor 0]] error "*'$branch' and '${branch}_capacitor'*give both*"
    test "the sizing leaves out $branch with both values at zero" \
        [list meltap::sizing::check [dict replace $drawn $branch 0 ${branch}_capacitor 0]] ok
}

# Give the width, length and cap_cmim sides of a damping branch's lines
proc branch_sizes {lines} {
    set widths {}
    set sides {}
    foreach line $lines {
        if {[regexp {^\S+ \S+ \S+ 0 rppd w=([\d.]+)u l=([\d.]+)u } $line -> width length]} {
            lappend widths [list $width $length]
        } elseif {[regexp {^\S+ \S+ 0 cap_cmim w=([\d.]+)u l=\1u } $line -> side]} {
            lappend sides $side
        } else {
            error "'$line' is neither the branch's rppd nor one of its cap_cmim"
        }
    }
    list $widths $sides
}

# Damping branch lines: none left out, one rppd of its role and cap_cmim pieces of at most 8 pF
test "writes no damping branch that is left out" {
    near [llength [meltap::sizing::damping_lines XDC c0 collector_damping $released]] 0 0
} ok
test "writes a 10 pF feed damping branch as one rppd and two cap_cmim of 5 pF" {
    set lines [meltap::sizing::damping_lines XDF b0 feed_damping [dict replace $released feed_damping 5 feed_damping_capacitor 10e-12]]
    lassign [branch_sizes $lines] rppds sides
    lassign [lindex $rppds 0] width length
    set side [meltap::unit_hbt::cmim_side 5e-12]
    puts [format "    rppd %s um by %s um, %.2f ohm; cap_cmim sides %s um against %.3f um" \
        $width $length [meltap::unit_hbt::rppd_ohms $width $length] [join $sides {, }] $side]
    near [llength $rppds] 1 0
    near $width [dict get $meltap::sizing::widths feed_damping] 1e-9
    near [meltap::unit_hbt::rppd_ohms $width $length] 5 0.05
    near [llength $sides] 2 0
    foreach piece $sides {
        near $piece $side 1e-9
    }
    expr {[string match "XDFR b0 * 0 rppd *" [lindex $lines 0]] ? 1 : [error [lindex $lines 0]]}
} ok
test "writes an 8 pF damping branch with one cap_cmim" {
    set lines [meltap::sizing::damping_lines XDC c0 collector_damping [dict replace $drawn collector_damping_capacitor 8e-12]]
    lassign [branch_sizes $lines] rppds sides
    lassign [lindex $rppds 0] width length
    set side [meltap::unit_hbt::cmim_side $meltap::unit_hbt::cmim_max]
    puts [format "    rppd %s um by %s um, %.2f ohm; cap_cmim sides %s um against %.3f um" \
        $width $length [meltap::unit_hbt::rppd_ohms $width $length] [join $sides {, }] $side]
    near [llength $rppds] 1 0
    near $width [dict get $meltap::sizing::widths collector_damping] 1e-9
    near [meltap::unit_hbt::rppd_ohms $width $length] 30 0.3
    near [llength $sides] 1 0
    near [lindex $sides 0] $side 1e-9
} ok
test "puts the termination on the node it is given" {
    set lines [meltap::sizing::input_lines $released {c1 10e-12 block 20e-12} drive]
    set termination [lsearch -all -inline -glob $lines "XRT *"]
    near [llength $termination] 1 0
    expr {[string match "XRT drive 0 0 rppd w=25.000u *" [lindex $termination 0]] ? 1 : [error [lindex $termination 0]]}
    expr {"Cblock drive b0 20e-12" in $lines ? 1 : [error "no DC block from drive to b0"]}
} ok

# Collector node's Q against the constant-Q limit, by hand
# Q = 2 pi f0 (C + Cw) R, so the limit's capacitance is Q / (2 pi f0 R) less the wiring.
lassign [meltap::sizing::match_q 0.8e9 2.4e9] centre q
set omega [expr {2.0 * acos(-1) * $centre}]
set load 30.0
set wiring 517e-15
test "passes a collector node at 0.999 of the constant-Q limit" {
    set capacitance [expr {0.999 * $q / ($omega * $load) - $wiring}]
    set node_q [meltap::sizing::check_collector_q $capacitance $wiring $load $centre $q]
    puts [format "    %.4f pF and %.3f pF of wiring at %.1f ohm: Q %.5f against %.5f of the limit %.5f" \
        [expr {$capacitance * 1e12}] [expr {$wiring * 1e12}] $load $node_q [expr {0.999 * $q}] $q]
    near $node_q [expr {0.999 * $q}] 1e-9
} ok
test "refuses a collector node at 1.001 of the constant-Q limit" {
    set capacitance [expr {1.001 * $q / ($omega * $load) - $wiring}]
    puts [format "    %.4f pF and %.3f pF of wiring at %.1f ohm: Q %.5f against the limit %.5f" \
        [expr {$capacitance * 1e12}] [expr {$wiring * 1e12}] $load [expr {1.001 * $q}] $q]
    meltap::sizing::check_collector_q $capacitance $wiring $load $centre $q
} error [format "*Q at 30.0 ohm is %.3f, over the constant-Q limit of %.3f*" [expr {1.001 * $q}] $q]

# Read the generated dict and the schematic's netlist that make wrote
namespace eval meltap::sized {}
source $root/build/sizing/driver.tcl
set sized $meltap::sized::driver
set sized_driver [dict get $sized driver]
set sized_values [dict get $sized values]
set channel [open $root/build/xschem/driver.spice]
set netlist [split [string trim [read $channel]] \n]
close $channel

# Match and collector deck with 30 ohm and 0.5 pF of collector damping
# The branch alone holds C / (1 + (w R C)^2) at the centre: w R C = 0.1306 gives 0.4916 pF.
set damped $sized
dict set damped driver collector_damping 30
dict set damped driver collector_damping_capacitor 0.5e-12

# Finding 35's case is 64 units a half, whose collector and wiring hold about 0.92 pF before the
# damping's 0.49 pF; the released 32 units hold about half as much, which the damping does not lift
# over the limit, so the case takes 64 units and the wiring that scales with them
set heavy $damped
dict set heavy driver units 64
test "the match refuses 64 units a half with 30 ohm and 0.5 pF of collector damping" {
    meltap::sizing::match $heavy $scratch/match_heavy
} error "*the collector node holds*Q at*over the constant-Q limit*"
test "the collector damping branch alone holds its hand capacitance at the centre" {
    set deck [meltap::sizing::collector_deck [dict get $damped driver] $sized_values $centre]
    set figures [meltap::ngspice::run $scratch/collector run $deck {collector_g_s collector_c_f damping_g_s damping_c_f}]
    set product [expr {$omega * 30.0 * 0.5e-12}]
    set hand [expr {0.5e-12 / (1.0 + $product * $product)}]
    puts [format "    damping branch %.4f pF against %.4f pF by hand, %.4f mS; collector %.4f pF, %.3f mS" \
        [expr {[dict get $figures damping_c_f] * 1e12}] [expr {$hand * 1e12}] [expr {[dict get $figures damping_g_s] * 1e3}] \
        [expr {[dict get $figures collector_c_f] * 1e12}] [expr {[dict get $figures collector_g_s] * 1e3}]]
    near [dict get $figures damping_c_f] $hand [expr {0.05 * $hand}]
} ok

# Terminated input at the centre against the termination in parallel with the input without it
test "the terminated input is the termination in parallel with the input without it" {
    set deck [meltap::sizing::input_deck $sized_driver $sized_values [list $centre]]
    set bare [join [lsearch -all -inline -not -glob [split $deck \n] "XRT *"] \n]
    expr {$bare ne $deck ? 1 : [error "the deck holds no termination"]}
    set figures {input_re_0 input_im_0}
    set terminated [meltap::ngspice::run $scratch/input run $deck $figures]
    set open [meltap::ngspice::run $scratch/input_bare run $bare $figures]
    set resistance [math::complexnumbers::complex [dict get $sized_driver termination] 0.0]
    set inner [math::complexnumbers::complex [dict get $open input_re_0] [dict get $open input_im_0]]
    set hand [math::complexnumbers::/ [math::complexnumbers::* $resistance $inner] [math::complexnumbers::+ $resistance $inner]]
    set tolerance [expr {0.03 * [math::complexnumbers::mod $hand]}]
    puts [format "    terminated %.2f %+.2fj ohm, by hand %.2f %+.2fj ohm from %g ohm and %.2f %+.2fj ohm" \
        [dict get $terminated input_re_0] [dict get $terminated input_im_0] \
        [math::complexnumbers::real $hand] [math::complexnumbers::imag $hand] [dict get $sized_driver termination] \
        [dict get $open input_re_0] [dict get $open input_im_0]]
    near [dict get $terminated input_re_0] [math::complexnumbers::real $hand] $tolerance
    near [dict get $terminated input_im_0] [math::complexnumbers::imag $hand] $tolerance
} ok

# Sizes of the drawing's network: each capacitor and the termination just inside and past its limit
proc network_sizes {driver} {
    meltap::driver_schematic::sizes $driver $::sized_values $meltap::driver::enable
}
set collector_drawn [dict replace $sized_driver collector_damping 30 collector_damping_capacitor 0.5e-12]
test "takes the feed damping capacitor just inside two cap_cmim of 8 pF" {
    network_sizes [dict replace $sized_driver feed_damping_capacitor 15.9e-12]
} ok
test "refuses the feed damping capacitor just past two cap_cmim of 8 pF" {
    network_sizes [dict replace $sized_driver feed_damping_capacitor 16.1e-12]
} error "*feed_damping_capacitor in 2 pieces*8.0 pF*"
test "takes the collector damping capacitor just inside one cap_cmim of 8 pF" {
    network_sizes [dict replace $collector_drawn collector_damping_capacitor 7.9e-12]
} ok
test "refuses the collector damping capacitor just past one cap_cmim of 8 pF" {
    network_sizes [dict replace $collector_drawn collector_damping_capacitor 8.1e-12]
} error "*collector_damping_capacitor in 1 pieces*8.0 pF*"
set longest [meltap::unit_hbt::rppd_ohms 25.0 $meltap::unit_hbt::rppd_max_length]
puts [format "    longest straight rppd 25 um wide: %.1f ohm" $longest]
test "takes a termination just inside the longest straight rppd" {
    network_sizes [dict replace $sized_driver termination [expr {0.99 * $longest}]]
} ok
test "refuses a termination just past the longest straight rppd" {
    network_sizes [dict replace $sized_driver termination [expr {1.01 * $longest}]]
} error "*termination*longest straight rppd*"

# Network of the netlist that make wrote, and copies with an rppd lost or one added
set sizes [network_sizes $sized_driver]
proc network_count {lines pattern} {
    llength [lsearch -all -regexp $lines $pattern]
}
test "the schematic's netlist holds both terminations and the feed damping of both halves" {
    meltap::driver_schematic::check $netlist $sizes
    set counts [lmap pattern {{^XRTA } {^XRTB } {^XRDFA } {^XRDFB } {^XRDCA } {^XRDCB } {^X\S+ df_a vss cap_cmim } {^X\S+ df_b vss cap_cmim } {^X\S+ dc_[ab] vss cap_cmim }} {
        network_count $netlist $pattern
    }]
    puts "    XRTA, XRTB, XRDFA, XRDFB, XRDCA, XRDCB, cap_cmim on df_a, df_b, dc_a or dc_b: [join $counts {, }]"
    foreach count $counts want {1 1 1 1 0 0 2 2 0} {
        near $count $want 0
    }
} ok
test "refuses a netlist without half A's termination" {
    meltap::driver_schematic::check [lsearch -all -inline -not -glob $netlist "XRTA *"] $sizes
} error "*half A holds 0 rppd of its termination, not 1*"
test "refuses a netlist without half B's feed damping" {
    meltap::driver_schematic::check [lsearch -all -inline -not -glob $netlist "XRDFB *"] $sizes
} error "*half B holds 0 rppd of its feed_damping, not 1*"
test "refuses a netlist without half A's feed damping capacitors" {
    meltap::driver_schematic::check [lsearch -all -inline -not -glob $netlist "XCDFA*"] $sizes
} error "*half A holds 0 cap_cmim of its feed_damping, not 2*"
test "refuses a netlist with collector damping that the sizes leave out" {
    set index [lsearch -glob $netlist "XRTA *"]
    meltap::driver_schematic::check [linsert $netlist $index "XRDCA outp dc_a vss rppd w=25.0u l=2.62u m=1 b=0"] $sizes
} error "*half A holds 1 rppd of its collector_damping, not 0*"

# Netlist the schematic with the collector damping drawn, and with the feed damping left out
set enable $meltap::driver::enable
test "netlists the collector damping of both halves where the dict draws it" {
    set driver [dict replace $sized_driver collector_damping 30 collector_damping_capacitor 0.3e-12]
    set lines [meltap::driver_schematic::netlist $root $driver $sized_values $enable $scratch/xschem collector_damping.spice]
    set counts [lmap pattern {{^XRDCA outp dc_a } {^XRDCB outn dc_b } {^X\S+ dc_a vss cap_cmim } {^X\S+ dc_b vss cap_cmim }} {
        network_count $lines $pattern
    }]
    puts "    XRDCA, XRDCB, cap_cmim on dc_a and on dc_b: [join $counts {, }]"
    foreach count $counts {
        near $count 1 0
    }
} ok
test "netlists no feed damping where the dict leaves it out" {
    set driver [dict replace $sized_driver feed_damping 0 feed_damping_capacitor 0]
    set lines [meltap::driver_schematic::netlist $root $driver $sized_values $enable $scratch/xschem feed_damping_out.spice]
    set counts [lmap pattern {{^XRDFA } {^XRDFB } {^X\S+ .*\mdf_a\M}} {
        network_count $lines $pattern
    }]
    puts "    XRDFA, XRDFB, lines on df_a: [join $counts {, }]"
    foreach count $counts {
        near $count 0 0
    }
} ok

# Keep the environment linked to child processes after a netlist, which the PATH tests of the
# runner and the tools rely on
test "passes a changed PATH to a child process after xschem has run" {
    set saved $env(PATH)
    set env(PATH) /nonexistent/meltap:$saved
    set seen [exec /bin/sh -c {echo $PATH}]
    set env(PATH) $saved
    expr {[string match /nonexistent/meltap:* $seen] ? 1 : [error "the child saw $seen"]}
} ok
