# Ideal low-pass ladder: hand values, refusals and the search

source $root/lib/meltap/ladder.tcl

# Check the impedance of one section by hand
# At 1 GHz, 10 nH is j62.832 ohm and 2 pF is j12.566 mS. 1/(50 + j62.832) = 7.7545 - j9.7446 mS;
# with the C it is 7.7545 + j2.8218 mS, whose inverse is 113.878 - j41.438 ohm.
# Swapped, a shunt L then a series C: 50 ohm parallel with j62.832 is 30.614 + j24.363 ohm,
# and the C's -j79.577 ohm gives 30.614 - j55.216 ohm.
set section {{L 10e-9} {C 2e-12}}
test "ladder gives one section's impedance by hand" {
    lassign [meltap::ladder::impedance $section 50 1e9] re im
    near $re 113.878 0.01
    near $im -41.438 0.01
} ok
test "ladder does not give the swapped section's impedance" {
    lassign [meltap::ladder::impedance $section 50 1e9] re im
    near $re 30.614 0.01
    near $im -55.216 0.01
} error "*is not within*"
test "ladder refuses the swapped section, a shunt L then a series C" {
    meltap::ladder::impedance {{C 2e-12} {L 10e-9}} 50 1e9
} error "*element 1 is 'C 2e-12'*"

# Check the equal sections at the centre
# 174.2/50 = 3.484 in three steps of 1.51598 under Q 0.866, so each section's Q is 0.71832.
set centre [expr {sqrt(0.8e9 * 2.4e9)}]
test "ladder's equal sections give 174.2 ohm real at the centre" {
    set equal [meltap::ladder::equal 50 174.2 0.866 $centre]
    if {[llength $equal] != 6} {
        error "[llength $equal] elements, not three sections"
    }
    lassign [meltap::ladder::impedance $equal 50 $centre] re im
    near [expr {$re / 174.2}] 1.0 1e-6
    near [expr {$im / 174.2}] 0.0 1e-6
} ok
test "ladder's equal sections have a node Q of sqrt(step - 1)" {
    set equal [meltap::ladder::equal 50 174.2 0.866 $centre]
    near [meltap::ladder::node_q $equal 50 $centre] 0.71832 1e-5
} ok
test "ladder gives six equal sections when asked" {
    set six [meltap::ladder::equal 50 174.2 0.866 $centre 6]
    if {[llength $six] != 12} {
        error "[llength $six] elements, not six sections"
    }
    near [meltap::ladder::node_q $six 50 $centre] [expr {sqrt(pow(3.484, 1.0 / 6) - 1.0)}] 1e-9
} ok
# Leave the device's node out of the inner node Q: a last shunt of 2 pF across the six sections
# gives that node a Q far over the others'
test "ladder's inner node Q leaves out the device's node" {
    set heavy [meltap::ladder::equal 50 174.2 0.866 $centre 6]
    lset heavy end 1 2e-12
    set all [meltap::ladder::node_q $heavy 50 $centre]
    set inner [meltap::ladder::node_q $heavy 50 $centre 1]
    near $inner [meltap::ladder::node_q [lrange $heavy 0 end-2] 50 $centre] 1e-12
    if {$all <= $inner} {
        error "the whole walk's Q $all is not over the inner nodes' $inner"
    }
} ok
test "ladder refuses a count whose Q is over the limit" {meltap::ladder::equal 50 174.2 0.866 $centre 2} error "*2 sections give a Q of*3 is the fewest*"
test "ladder refuses equal sections stepping down" {meltap::ladder::equal 174.2 50 0.866 $centre} error "*steps up from 174.2 ohm*"

# Check the step down at the centre
# 50/20 = 2.5 in five steps of 1.20112, so each section's Q is 0.44846. The first shunt C, on 50 ohm,
# is 0.44846/(w 50) = 1.0300 pF and the first series L, on 41.628 ohm, is 0.44846 x 41.628/w = 2.1437 nH.
# The leading L and the trailing C at their least values move 20 ohm by under 0.01 ohm.
test "ladder's step down gives 20 ohm real at the centre" {
    set down [meltap::ladder::step_down 50 20 0.866 $centre 5]
    near [llength $down] 12 0
    near [lindex $down 1 1] 1.0300e-12 1e-15
    near [lindex $down 2 1] 2.1437e-9 1e-12
    lassign [meltap::ladder::impedance $down 50 $centre] re im
    puts [format "    step down to %.4f %+.4fj ohm" $re $im]
    near $re 20.0 0.01
    near $im 0.0 0.01
} ok
test "ladder's step down begins with a series L and ends with a shunt C" {
    meltap::ladder::check [meltap::ladder::step_down 50 20 0.866 $centre 5]
} ok
test "ladder refuses a step down to more than the port" {meltap::ladder::step_down 50 60 0.866 $centre 3} error "*step down from 50.0 ohm needs less than*"
test "ladder refuses a step down to the port's own resistance" {meltap::ladder::step_down 50 50 0.866 $centre 3} error "*step down*"
test "ladder refuses a step down whose Q is over the limit" {meltap::ladder::step_down 50 10 0.866 $centre 2} error "*2 sections down give a Q of*"
test "ladder takes a step down just under its Q limit" {meltap::ladder::step_down 50 [expr {50 / (1 + 0.865 ** 2) ** 2}] 0.866 $centre 2} ok
test "ladder refuses a step down just past its Q limit" {meltap::ladder::step_down 50 [expr {50 / (1 + 0.867 ** 2) ** 2}] 0.866 $centre 2} error "*over the limit*"
test "ladder refuses a step down of no sections" {meltap::ladder::step_down 50 20 0.866 $centre 0} error "*not a whole number of sections*"
test "ladder refuses a step down to a garbled resistance" {meltap::ladder::step_down 50 twenty 0.866 $centre 3} error "*device end's resistance is 'twenty'*"

# Check series_parallel and deviation by hand
# 60 + j80 ohm is 60 ohm in series and 10000/60 = 166.667 ohm in parallel. Against 120 ohm the
# series side is worse, |ln 0.5| = 0.69315; against 80 ohm the parallel side, ln 2.08333 = 0.73397.
test "ladder gives the series and parallel resistance by hand" {
    lassign [meltap::ladder::series_parallel {60 80}] series parallel
    near $series 60 1e-9
    near $parallel 166.6667 1e-4
} ok
test "ladder's deviation takes the series side against 120 ohm" {near [meltap::ladder::deviation {60 80} 120] 0.69315 1e-5} ok
test "ladder's deviation takes the parallel side against 80 ohm" {near [meltap::ladder::deviation {60 80} 80] 0.73397 1e-5} ok
test "ladder refuses a load with no real part" {meltap::ladder::series_parallel {0 50}} error "*no positive real part*"
test "ladder refuses a load with a negative real part" {meltap::ladder::series_parallel {-10 50}} error "*no positive real part*"
test "ladder refuses a load that is not a number" {meltap::ladder::series_parallel {60 abc}} error "*not a complex value*"

# Check in_window at each edge of 60 + j80 ohm, series 60 ohm and parallel 166.667 ohm
proc window_is {low high expected} {
    set value [meltap::ladder::in_window {60 80} $low $high]
    if {$value != $expected} {
        error "in_window gives $value for $low to $high ohm, not $expected"
    }
}
test "ladder's window holds a load just inside both edges" {window_is 59.9 166.7 1} ok
test "ladder's window drops a load whose series resistance is under the low edge" {window_is 60.1 166.7 0} ok
test "ladder's window drops a load whose parallel resistance is past the high edge" {window_is 59.9 166.6 0} ok
test "ladder's window holds a load on the low edge" {window_is 60 166.7 1} ok
test "ladder's window holds a load on the high edge" {window_is 59.9 [expr {10000.0 / 60}] 1} ok
test "ladder's window is open at a low edge of 0" {window_is 0 166.7 1} ok
test "ladder's window is open at a high edge of Inf" {window_is 59.9 Inf 1} ok
test "ladder's window is open at a high edge of 0 but keeps the low edge" {window_is 60.1 0 0} ok
test "ladder refuses a negative edge" {window_is -1 166.7 1} error "*low edge is '-1'*"

# Check the mismatch at a conjugate match and at 100 ohm on 50 ohm
test "ladder's mismatch is 0 at a conjugate match" {near [meltap::ladder::mismatch {30 40} {30 -40}] 0.0 1e-12} ok
test "ladder's mismatch is 1/3 for 100 ohm on 50 ohm" {near [meltap::ladder::mismatch {100 0} {50 0}] [expr {1.0 / 3}] 1e-12} ok
test "ladder's return loss is 9.542 dB for 100 ohm on 50 ohm" {near [meltap::ladder::return_loss {100 0} {50 0}] 9.54243 1e-5} ok
test "ladder's return loss is Inf at a conjugate match" {meltap::ladder::return_loss {30 40} {30 -40}} ok

# Check the worst of two frequencies in both orders
# The section above is 113.878 - j41.438 ohm at 1 GHz, 128.957 ohm in parallel, so 0.94745 from
# 50 ohm; at 0.1 GHz it is 50.596 + j3.129 ohm, only 0.01567 from 50 ohm.
test "ladder's worst deviation picks 1 GHz listed last" {near [meltap::ladder::worst_deviation $section 50 50 {1e8 1e9}] 0.94745 1e-5} ok
test "ladder's worst deviation picks 1 GHz listed first" {near [meltap::ladder::worst_deviation $section 50 50 {1e9 1e8}] 0.94745 1e-5} ok
test "ladder's worst deviation at 0.1 GHz alone" {near [meltap::ladder::worst_deviation $section 50 50 {1e8}] 0.01567 1e-5} ok
test "ladder's load cost is the 16-norm of the two" {
    near [meltap::ladder::load_cost $section 50 50 {1e8 1e9}] [expr {((0.94745 ** 16 + 0.01567 ** 16) / 2) ** (1.0 / 16)}] 1e-5
} ok
test "ladder refuses an empty frequency list" {meltap::ladder::worst_deviation $section 50 50 {}} error "*at least one*"

# Refuse garbled element lists in impedance
foreach {name elements pattern} {
    "a K element"        {{L 10e-9} {K 0.5}}             "*element 2 is 'K 0.5'*"
    "a value with a unit" {{L 10nH} {C 2e-12}}           "*element 1 is '10nH'*not a finite positive number*"
    "a zero value"       {{L 10e-9} {C 0}}               "*element 2 is '0'*"
    "two L in a row"     {{L 10e-9} {L 5e-9} {C 2e-12}}  "*element 2 is 'L 5e-9'*"
    "an L at the device" {{L 10e-9} {C 2e-12} {L 1e-9}}  "*ends with a series L*"
    "an element of three words" {{L 10e-9 2} {C 2e-12}} "*element 1 is 'L 10e-9 2'*"
    "an empty list"      {}                              "*element list is empty*"
} {
    test "ladder refuses $name" [list meltap::ladder::impedance $elements 50 1e9] error $pattern
}

# Search from six equal sections over 0.8 to 2.4 GHz
set frequencies {}
for {set index 0} {$index <= 32} {incr index} {
    lappend frequencies [expr {0.8e9 + $index * 0.05e9}]
}
set load_cost [list apply {{port target frequencies elements} {
    meltap::ladder::load_cost $elements $port $target $frequencies
}} 50 174.2 $frequencies]
set six [meltap::ladder::equal 50 174.2 0.866 $centre 6]
test "ladder's search meets the node Q, the floor and a worst deviation under 0.2" {
    set result [meltap::ladder::search $six $load_cost 50 $centre 0.866 0.4595e-12 20]
    set elements [dict get $result elements]
    set q [meltap::ladder::node_q $elements 50 $centre]
    set worst [meltap::ladder::worst_deviation $elements 50 174.2 $frequencies]
    if {$q > 0.866 || [lindex $elements end 1] < 0.4595e-12 || $worst >= 0.2} {
        error "node Q $q, last C [lindex $elements end 1] F, worst deviation $worst"
    }
    puts [format "    worst deviation %.4f, node Q %.4f, %d sweeps" $worst $q [dict get $result sweeps]]
} ok

# Refuse a floor that the Q limit cannot hold
# 5 pF across 174.2 ohm at 1.386 GHz alone gives a Q of 7.6.
test "ladder's search fails on a floor of 5 pF under Q 0.866" {
    meltap::ladder::search $six $load_cost 50 $centre 0.866 5e-12 2
} error "*search ends with*floor of 5 pF*"

# Refuse a cost that is not a number
test "ladder's search refuses a cost that is not a number" {
    meltap::ladder::search $six {apply {{elements} {return none}}} 50 $centre 0.866 0 1
} error "*cost command gave 'none'*"
test "ladder's search refuses a garbled start" {
    meltap::ladder::search {{L 1e-9} {K 2}} $load_cost 50 $centre 0.866 0 1
} error "*element 2 is 'K 2'*"
