# Driver sizing: refusals, hand values and the ngspice runs

source $root/lib/meltap/sizing.tcl
source $root/lib/meltap/driver.tcl

set good $meltap::driver::driver
set scratch $root/build/tests/sizing
file delete -force $scratch
file mkdir $scratch

# Accept the released dict
test "sizing accepts the released dict" {meltap::sizing::check $good} ok

# Refuse a missing key, naming it
foreach key $meltap::sizing::required {
    test "sizing refuses a dict without $key" [list meltap::sizing::check [dict remove $good $key]] error "*'$key' is missing*"
}

# Refuse garbled input
test "sizing refuses a value with a unit" {meltap::sizing::check [dict replace $good vbias 3.3V]} error "*'vbias' is '3.3V'*not a number*"
test "sizing refuses an empty value" {meltap::sizing::check [dict replace $good drop {}]} error "*'drop'*not a number*"
test "sizing refuses an odd-length list" {meltap::sizing::check {emitters 1 units}} error "*not a list of key and value pairs*"
test "sizing refuses an unknown key" {meltap::sizing::check [dict replace $good ration 8]} error "*'ration' is not a key*"

# Hold emitters to the model's 1 to 10
test "sizing refuses emitters 0" {meltap::sizing::check [dict replace $good emitters 0]} error "*'emitters' is 0*1 to 10*"
test "sizing accepts emitters 1" {meltap::sizing::check [dict replace $good emitters 1]} ok
test "sizing accepts emitters 10" {meltap::sizing::check [dict replace $good emitters 10]} ok
test "sizing refuses emitters 11" {meltap::sizing::check [dict replace $good emitters 11]} error "*'emitters' is 11*1 to 10*"
test "sizing refuses emitters 1.5" {meltap::sizing::check [dict replace $good emitters 1.5]} error "*'emitters' is 1.5*whole number*"

# Refuse a ratio that does not divide the Q0 units
test "sizing accepts ratio 8 of 64 units" {meltap::sizing::check [dict replace $good ratio 8 units 64]} ok
test "sizing accepts ratio 16 of 64 units" {meltap::sizing::check [dict replace $good ratio 16 units 64]} ok
test "sizing refuses ratio 3 of 64 units" {meltap::sizing::check [dict replace $good ratio 3 units 64]} error "*'ratio' is 3*divides the 64*"
test "sizing refuses ratio 6 of 64 units" {meltap::sizing::check [dict replace $good ratio 6 units 64]} error "*'ratio' is 6*divides*"
test "sizing refuses ratio 7.5" {meltap::sizing::check [dict replace $good ratio 7.5]} error "*'ratio' is 7.5*whole number*"
test "sizing refuses ratio 1" {meltap::sizing::check [dict replace $good ratio 1]} error "*'ratio' is 1*"
test "sizing refuses ratio 128 of 64 units" {meltap::sizing::check [dict replace $good ratio 128 units 64]} error "*'ratio' is 128*"

# Refuse vbias above 3.8 V
test "sizing accepts vbias 3.8" {meltap::sizing::check [dict replace $good vbias 3.8]} ok
test "sizing refuses vbias 3.81" {meltap::sizing::check [dict replace $good vbias 3.81]} error "*'vbias' is 3.81 V, above 3.8 V*"

# Refuse a ballast drop that leaves no collector swing
test "sizing accepts drop 0.59 on 1.2 V" {meltap::sizing::check [dict replace $good drop 0.59]} ok
test "sizing refuses drop 0.6 on 1.2 V" {meltap::sizing::check [dict replace $good drop 0.6]} error "*'drop' is 0.6 V*no collector swing*"
foreach key {drop feed stopper feedback vcc} {
    test "sizing refuses $key 0" [list meltap::sizing::check [dict replace $good $key 0]] error "*'$key' is 0*positive*"
}

# Hold R1's rsil share above 0 and under 1, since the drawing holds R1 in rppd and rsil
test "sizing refuses an rsil share of 0" {meltap::sizing::check [dict replace $good r1_rsil_share 0]} error "*'r1_rsil_share' is 0*above 0 and under 1*"
test "sizing accepts an rsil share of 0.01" {meltap::sizing::check [dict replace $good r1_rsil_share 0.01]} ok
test "sizing accepts an rsil share of 0.99" {meltap::sizing::check [dict replace $good r1_rsil_share 0.99]} ok
test "sizing refuses an rsil share of 1" {meltap::sizing::check [dict replace $good r1_rsil_share 1]} error "*'r1_rsil_share' is 1*above 0 and under 1*"

# Split R1 by hand: a quarter of 1200 ohm is 300 ohm of rsil and 900 ohm of rppd
test "splits R1 into its rppd and its rsil share" {
    lassign [meltap::sizing::r1_parts [dict replace $good r1_rsil_share 0.25] 1200.0] rppd rsil
    near $rppd 900.0 1e-9
    near $rsil 300.0 1e-9
} ok

# Hand values of equations (2) and (3)
# R2 over R3 is n, so R3 = 400 ohm and n = 8 give R2 = 3200 ohm and R3 = 400 ohm, never 50 ohm.
test "gives R2 and R3 by equation (2)" {
    lassign [meltap::sizing::base_resistors [dict replace $good feed 400 ratio 8]] r2 r3
    near $r2 3200 1e-9
    near $r3 400 1e-9
} ok
# R1 = n (VDD - 2 VBE) / IC0 = 8 x (3.3 - 1.6) V / 8 mA = 1700 ohm.
test "gives R1 by equation (3)" {near [meltap::sizing::equation3 3.3 0.8 8 8e-3] 1700 1e-9} ok

# Hand values of the constant-Q match
# f0 = sqrt(0.8 x 2.4) GHz = 1.3856 GHz and Q = f0 / 1.6 GHz = 0.8660.
test "gives the match's centre and Q" {
    lassign [meltap::sizing::match_q 0.8e9 2.4e9] centre q
    near $centre 1.38564e9 1e5
    near $q 0.86603 1e-5
} ok
# 50 to 100 ohm needs two sections, since one step of 2 needs Q 1 and two steps of sqrt(2) need Q 0.6436.
# Section 1: L = 0.6436 x 50 / (2 pi 1.3856 GHz) = 3.695 nH and C = 0.6436 / (2 pi 1.3856 GHz x 70.71) = 1.045 pF.
# Section 2: L = 0.6436 x 70.71 / w = 5.226 nH and C = 0.6436 / (w x 100) = 0.739 pF.
test "gives a 50 to 100 ohm match by hand" {
    lassign [meltap::ladder::equal 50 100 0.86603 1.38564e9] first_l first_c second_l second_c
    near [lindex $first_l 1] 3.695e-9 2e-12
    near [lindex $first_c 1] 1.045e-12 2e-15
    near [lindex $second_l 1] 5.226e-9 2e-12
    near [lindex $second_c 1] 0.739e-12 2e-15
    expr {[lindex $first_l 0] eq "L" && [lindex $first_c 0] eq "C" ? 1 : [error "sections do not start with a series L"]}
} ok
# A step of 1 + Q^2 = 1.75 fits one section, and a step just past it needs two.
test "matches 50 to 87.5 ohm in one section" {near [llength [meltap::ladder::equal 50 87.5 0.86603 1.38564e9]] 2 0} ok
test "matches 50 to 87.6 ohm in two sections" {near [llength [meltap::ladder::equal 50 87.6 0.86603 1.38564e9]] 4 0} ok
test "refuses a match to 0 ohm" {meltap::ladder::equal 50 0 0.86603 1.38564e9} error "*0*"

# Three equal sections of Q 0.766 from 50 to 200 ohm, worked by hand in the architecture document
# ("The match"): 67 + j43 ohm per collector at 0.9 GHz, 86 - j4 ohm at 1.9 GHz and 144 - j46 ohm at 2.4 GHz.
# With L and C swapped, a shunt L and a series C, the same values give no such load.
set three [meltap::ladder::equal 50 200 0.86603 1.38564e9]
test "gives the three-section ladder's load by the hand calculation" {
    near [llength $three] 6 0
    foreach {frequency real imaginary} {0.9e9 67 43 1.9e9 86 -4 2.4e9 144 -46} {
        set load [meltap::sizing::collector_load $three $frequency]
        near [math::complexnumbers::real $load] $real 1.0
        near [math::complexnumbers::imag $load] $imaginary 1.0
    }
} ok
test "tells the three-section ladder from one with L and C swapped" {
    set swapped {}
    foreach {series shunt} [meltap::ladder::equal 50 200 0.86603 1.38564e9] {
        set omega [expr {2.0 * acos(-1) * 1.38564e9}]
        lappend swapped [list L [expr {1.0 / ($omega * $omega * [lindex $shunt 1])}]] [list C [expr {1.0 / ($omega * $omega * [lindex $series 1])}]]
    }
    set load [meltap::sizing::collector_load $swapped 0.9e9]
    if {abs([math::complexnumbers::real $load] - 67) < 5 && abs([math::complexnumbers::imag $load] - 43) < 5} {
        error "the swapped ladder gives the same load"
    }
} ok

# Refuse a ladder whose load leaves the window at one frequency, at each band edge
# At 0.9 GHz the series resistance is 67 ohm, so a low edge of 66 passes and 68 refuses; at 2.4 GHz the
# parallel resistance is 144.2 + 46.2^2 / 144.2 = 159.0 ohm, so a high edge of 160 passes and 157 refuses.
test "accepts the three-section ladder in a window of 66 to 160 ohm" {meltap::sizing::check_window $three 66 160} ok
test "refuses the three-section ladder under a low edge of 68 ohm at 0.9 GHz" {
    meltap::sizing::check_window $three 68 160
} error "*67.* + j4*ohm per collector at 0.90 GHz, outside the window of 68.0 to 160.0 ohm (series resistance 67.*"
test "refuses the three-section ladder over a high edge of 157 ohm at 2.4 GHz" {
    meltap::sizing::check_window $three 66 157
} error "*144.* - j4*ohm per collector at 2.40 GHz, outside the window of 66.0 to 157.0 ohm*parallel 159.*"
test "takes an open edge as no edge" {meltap::sizing::check_window $three 0 Inf} ok

# Hand value of the bypass
# 64 ballasts of 1954.4 ohm give 32.75 mS; |Y| = 200 mS needs wC = sqrt(0.04 - 0.001072) = 0.19730 S,
# so C = 0.19730 / (2 pi 0.8 GHz) = 39.25 pF a half, 0.6133 pF a unit.
test "sizes the bypass by hand" {near [meltap::sizing::bypass 64 1954.4 0.8e9 5.0] 0.6133e-12 0.001e-12} ok

# Hand value of the compression factor with the average current held
# With D large the average cannot rise, and 2 I1(x) / (x I0(x)) falls to 0.891 at x = 1.007,
# where I0 = 1.2694 and I1 = 0.5692, so the fundamental is 2 I1 / I0 = 0.897 of the quiescent current.
test "gives the class-A compression factor by hand" {near [meltap::sizing::compression_factor 1000] 0.897 0.005} ok
test "gives a larger factor with less degeneration" {
    expr {[meltap::sizing::compression_factor 5] > [meltap::sizing::compression_factor 10] ? 1 : [error "factor does not fall with degeneration"]}
} ok

# Estimated load window: two crossings a side, just inside and just past, in both orders
# At 1.14 V, 0.2 V of drop, 6 mA and a knee of 0.12 V, 6 dBm needs 3.981 mW / (6 mA)^2 = 110.6 ohm.
# At 1.26 V, 0.25 V of drop and a knee of 0.12 V, the swing is knee-limited at 1.89 V, so 1.5 V allows 0.49 V / I.
proc swing {vcc emitter q0} {
    dict create vcc $vcc emitter $emitter q0 $q0 factor 1.0 knee 0.12
}
set power_min [expr {1e-3 * pow(10.0, 0.6)}]
set slow [swing 1.14 0.2 6e-3]
set slower [swing 1.14 0.2 5.5e-3]
test "estimates the window just inside" {
    set window [meltap::sizing::bounds [list slow $slow] [list hot [swing 1.26 0.25 [expr {0.49 / 111.0}]]] $power_min 1.5]
    near [dict get $window low] 110.58 0.01
    near [dict get $window high] 111.0 0.01
} ok
test "estimates the window empty just past" {
    set window [meltap::sizing::bounds [list slow $slow] [list hot [swing 1.26 0.25 [expr {0.49 / 110.5}]]] $power_min 1.5]
    near [dict get $window low] 110.58 0.01
    near [dict get $window high] 110.5 0.01
    expr {[dict get $window low_corner] eq "slow" && [dict get $window high_corner] eq "hot" ? 1 : [error "bounds from [dict get $window low_corner] and [dict get $window high_corner]"]}
} ok
test "takes the larger lower bound, first given last" {
    set window [meltap::sizing::bounds [list slower $slower slow $slow] [list hot [swing 1.26 0.25 2e-3]] $power_min 1.5]
    expr {[dict get $window low_corner] eq "slower" ? 1 : [error "picked [dict get $window low_corner]"]}
} ok
test "takes the larger lower bound, first given first" {
    set window [meltap::sizing::bounds [list slow $slow slower $slower] [list hot [swing 1.26 0.25 2e-3]] $power_min 1.5]
    expr {[dict get $window low_corner] eq "slower" ? 1 : [error "picked [dict get $window low_corner]"]}
} ok
test "takes the smaller upper bound, first given first" {
    set window [meltap::sizing::bounds [list slow $slow] [list hotter [swing 1.26 0.25 3e-3] hot [swing 1.26 0.25 2.5e-3]] $power_min 1.5]
    expr {[dict get $window high_corner] eq "hotter" ? 1 : [error "picked [dict get $window high_corner]"]}
} ok
test "takes the smaller upper bound, first given last" {
    set window [meltap::sizing::bounds [list slow $slow] [list hot [swing 1.26 0.25 2.5e-3] hotter [swing 1.26 0.25 3e-3]] $power_min 1.5]
    expr {[dict get $window high_corner] eq "hotter" ? 1 : [error "picked [dict get $window high_corner]"]}
} ok
test "sets no upper bound where the knee holds the peak VCE" {
    set window [meltap::sizing::bounds [list slow $slow] [list low [swing 1.0 0.25 20e-3]] $power_min 1.5]
    near [dict get $window high] [expr {0.82 * 0.82 / $power_min}] 0.01
} ok
test "finds no load for a corner that never reaches P1dB" {
    set window [meltap::sizing::bounds [list starved [swing 1.14 0.2 1e-3]] {} $power_min 1.5]
    lassign [dict get $window starved starved] best
    near $best [expr {10.0 * log10(0.82e-3 / 1e-3)}] 0.01
    expr {[dict get $window low] == Inf ? 1 : [error "lower bound [dict get $window low]"]}
} ok

# Q1's collector resistor and the VCE windows, in both orders
# VCE with no resistor of 1.6 V and 1.5 V at 1 mA each centres on 0.95 V with 1.55 - R x 1 mA, so R = 600 ohm.
set pair [dict create high {vce_q1_v 1.6 q1_ma 1.0} low {vce_q1_v 1.5 q1_ma 1.0}]
test "centres Q1's VCE by hand" {near [meltap::sizing::collector_resistor $pair] 600 0.01} ok
test "centres Q1's VCE in the other order" {
    near [meltap::sizing::collector_resistor [dict create low {vce_q1_v 1.5 q1_ma 1.0} high {vce_q1_v 1.6 q1_ma 1.0}]] 600 0.01
} ok
proc vces {q1 q2} {
    dict create a {vce_q1_v 1.0 vce_q2_v 0.7} b [dict create vce_q1_v $q1 vce_q2_v $q2]
}
test "accepts Q1 at 1.399 V" {meltap::sizing::check_vce [vces 1.399 0.7]} ok
test "refuses Q1 at 1.4 V" {meltap::sizing::check_vce [vces 1.4 0.7]} error "*Q1's VCE is 1.400 V at b*"
test "accepts Q1 at 0.5 V" {meltap::sizing::check_vce [vces 0.5 0.7]} ok
test "refuses Q1 at 0.499 V" {meltap::sizing::check_vce [vces 0.499 0.7]} error "*Q1's VCE is 0.499 V at b*"
test "refuses Q2 at 0.299 V" {meltap::sizing::check_vce [vces 1.0 0.299]} error "*Q2's VCE is 0.299 V at b*"
test "refuses Q2 at 1.401 V" {meltap::sizing::check_vce [vces 1.0 1.401]} error "*Q2's VCE is 1.401 V at b*"

# Q2's feed resistor on each side of its VCE window, in both orders of the two corners that bound it
# With no resistor a reads 1.47 V at 10 uA and b 1.04 V at 25 uA. Centring on 0.85 V needs
# (1.47 + 1.04 - 1.70) V / 35 uA = 23143 ohm, which puts a at 1.2386 V and b at 0.4614 V.
proc feed_corners {a b} {
    dict create a [dict create vce_q2_v 1.47 q2_ma 0.010] b [dict create vce_q2_v $b q2_ma 0.025]
}
test "sizes Q2's feed resistor by hand" {near [meltap::sizing::feed_resistor [feed_corners 1.47 1.04]] 23142.9 0.5} ok
# With b at 0.4785 V, 7100 ohm centres the range from 0.301 to 1.399 V, just inside the window;
# with b at 0.4715 V, 6900 ohm spreads it from 0.299 to 1.401 V, just past it.
test "holds Q2's VCE just inside its window" {near [meltap::sizing::feed_resistor [feed_corners 1.47 0.4785]] 7100 0.5} ok
test "holds Q2's VCE just inside its window, corners in the other order" {
    set corners [feed_corners 1.47 0.4785]
    near [meltap::sizing::feed_resistor [dict create b [dict get $corners b] a [dict get $corners a]]] 7100 0.5
} ok
test "refuses Q2's VCE just past its window" {
    meltap::sizing::feed_resistor [feed_corners 1.47 0.4715]
} error "*no feed resistor holds Q2's VCE between 0.3 and 1.4 V*6900 ohm it is 0.299 V at b and 1.401 V at a*"
test "refuses Q2's VCE just past its window, corners in the other order" {
    set corners [feed_corners 1.47 0.4715]
    meltap::sizing::feed_resistor [dict create b [dict get $corners b] a [dict get $corners a]]
} error "*6900 ohm it is 0.299 V at b and 1.401 V at a*"
test "leaves out the feed resistor when Q2 sits low with none" {near [meltap::sizing::feed_resistor [dict create a {vce_q2_v 0.8 q2_ma 0.01} b {vce_q2_v 0.7 q2_ma 0.02}]] 0 0} ok

# Transient window: P1dB of two unequal corners and the peak VCE of a third, at four loads
# In log load between 60 and 80 ohm, slow crosses 5 dBm at 0.5/0.9 of the step, 70.40 ohm, and slower
# at half of it, 69.28 ohm, so slow sets the lower edge. Between 100 and 120 ohm, hot crosses 1.6 V at
# a quarter of the step, 104.66 ohm, before slow falls under 5 dBm at 0.6 of it, 111.56 ohm.
proc transients {slow slower hot} {
    set found {}
    foreach load {60 80 100 120} a $slow b $slower v $hot {
        dict set found slow $load [dict create p1db_dbm $a vce_peak_v 1.0]
        dict set found slower $load [dict create p1db_dbm $b vce_peak_v 1.0]
        dict set found hot $load [dict create p1db_dbm 9.0 vce_peak_v $v]
    }
    return $found
}
set found [transients {4.5 5.4 5.3 4.8} {4.8 5.2 5.6 5.4} {1.40 1.50 1.58 1.66}]
foreach order {{slow slower} {slower slow}} {
    test "picks the transient window's edges, power corners $order" {
        set window [meltap::sizing::transient_window $found $order hot 5.0 1.6]
        near [dict get $window low] 70.40 0.15
        near [dict get $window high] 104.66 0.2
        if {[dict get $window low_corner] ne "slow" || [dict get $window high_corner] ne "hot"} {
            error "edges from [dict get $window low_corner] and [dict get $window high_corner]"
        }
        near [dict get $window centre] [expr {sqrt(70.40 * 104.66)}] 0.2
    } ok
}
# With slower at 4.6 dBm at 60 ohm and 5.1 dBm at 80 ohm, it crosses at 0.8 of the step, 75.53 ohm, and binds.
set swapped [transients {4.5 5.4 5.3 4.8} {4.6 5.1 5.6 5.4} {1.40 1.50 1.58 1.66}]
foreach order {{slow slower} {slower slow}} {
    test "picks the binding slower corner, power corners $order" {
        set window [meltap::sizing::transient_window $swapped $order hot 5.0 1.6]
        near [dict get $window low] 75.53 0.15
        expr {[dict get $window low_corner] eq "slower" ? 1 : [error "lower edge from [dict get $window low_corner]"]}
    } ok
}
test "leaves an edge open at the last load it ran" {
    set window [meltap::sizing::transient_window [transients {5.1 5.4 5.3 4.8} {5.2 5.2 5.6 5.4} {1.40 1.50 1.58 1.66}] {slow slower} hot 5.0 1.6]
    near [dict get $window low] 60 1e-6
    expr {[dict get $window low_corner] eq "" ? 1 : [error "lower edge from [dict get $window low_corner]"]}
} ok
test "finds the window empty when the peak VCE rises first" {
    set window [meltap::sizing::transient_window [transients {4.5 5.4 5.3 4.8} {4.8 5.2 5.6 5.4} {1.62 1.66 1.70 1.80}] {slow slower} hot 5.0 1.6]
    if {[dict get $window open]} {
        error "open from [dict get $window low] to [dict get $window high] ohm"
    }
    dict get $window binding
} ok
test "refuses transients of a corner missing" {
    meltap::sizing::transient_window [dict remove $found hot] {slow slower} hot 5.0 1.6
} error "*no figures for hot*"
test "refuses transients at different loads" {
    set uneven $found
    dict set uneven hot 90 {p1db_dbm 9 vce_peak_v 1.5}
    meltap::sizing::transient_window $uneven {slow slower} hot 5.0 1.6
} error "*hot ran at loads 60, 80, 90, 100, 120*"

# Name each corner that misses its goal at a load
test "names the corners that miss at a load" {
    set shortfalls {}
    foreach load {60 80} {
        foreach {name p1db vce} {slow_hot 4.5 1.2 slow_cold_low 4.8 1.2 fast_hot_low 6.0 1.2 fast_cold 8.0 1.62 fast_hot_high 7.0 1.5} {
            dict set shortfalls $name $load [dict create p1db_dbm $p1db vce_peak_v $vce]
        }
    }
    set text [meltap::sizing::misses $shortfalls 60 5.0 1.6]
    expr {$text eq "4.50 dBm at slow_hot, 4.80 dBm at slow_cold_low, 1.620 V at fast_cold" ? 1 : [error $text]}
} ok

# Hold the chosen load's transients to each limit, just inside and just past
proc chosen {name key value} {
    set at_load {}
    foreach corner [concat $meltap::sizing::power_corners $meltap::sizing::vce_corners] {
        dict set at_load $corner 90.0 [dict create p1db_dbm 5.5 vce_peak_v 1.5 largest_q2_least_v 0.5 largest_q2_v 1.0 largest_v 0.05]
    }
    dict set at_load $name 90.0 $key $value
    meltap::sizing::check_load $at_load 90.0
}
test "accepts P1dB of 5.0 dBm at slow_hot" {chosen slow_hot p1db_dbm 5.0} ok
test "refuses P1dB of 4.99 dBm at slow_hot" {chosen slow_hot p1db_dbm 4.99} error "*P1dB at slow_hot is 4.99 dBm, under 5.0 dBm*"
test "accepts a peak VCE of 1.6 V at fast_cold" {chosen fast_cold vce_peak_v 1.6} ok
test "refuses a peak VCE of 1.601 V at fast_cold" {chosen fast_cold vce_peak_v 1.601} error "*peak VCE at fast_cold is 1.601 V, over 1.6 V*"
test "accepts Q2 at 0.3 V at the largest drive" {chosen slow_hot largest_q2_least_v 0.3} ok
test "refuses Q2 at 0.299 V at the largest drive" {chosen slow_hot largest_q2_least_v 0.299} error "*Q2's VCE reaches 0.299 V at slow_hot at the largest drive*"
test "accepts Q2 at 1.4 V at the largest drive" {chosen fast_cold largest_q2_v 1.4} ok
test "refuses Q2 at 1.401 V at the largest drive" {chosen fast_cold largest_q2_v 1.401} error "*Q2's VCE reaches 1.401 V at fast_cold*"

# Find 1 dB of compression between levels given in either order
# Levels at -0.8 and -1.2 dB put P1dB halfway between them in every figure.
proc level {amplitude output} {
    dict create amplitude $amplitude output_v $output vce_q0_v [expr {$amplitude * 10}] vce_q1_v 1.0 vce_q2_v 0.5 vce_q2_least_v 0.4 vce_diode_v 0.7
}
set below [level 0.04 [expr {0.4 * pow(10.0, -0.8 / 20.0)}]]
set past [level 0.05 [expr {0.5 * pow(10.0, -1.2 / 20.0)}]]
foreach {name levels} [list "in order" [list $below $past] "in reverse" [list $past $below]] {
    test "interpolates P1dB between two levels $name" {
        set p1db [meltap::load_check::at_p1db $levels 10.0 100.0]
        near [dict get $p1db amplitude] 0.045 1e-9
        near [dict get $p1db vce_q0_v] 0.45 1e-9
    } ok
}
test "finds no P1dB when no level reaches 1 dB" {
    expr {[meltap::load_check::at_p1db [list $below] 10.0 100.0] eq "" ? 1 : [error "found a P1dB"]}
} ok

# Fail a load check whose ngspice fails or prints nothing
test "fails a load check whose ngspice fails" {
    meltap::ngspice::batch [list [list $scratch/check_broken run "* broken\nX1 a b nosuch\n.control\nset num_threads=1\nop\n.endc\n.end" {output_v}]]
} error "*ngspice failed on *check_broken/run.sp: the log says*nosuch*"
test "fails a load check whose ngspice prints nothing" {
    meltap::ngspice::batch [list [list $scratch/check_silent run "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end" {output_v}]]
} error "*ngspice failed on *check_silent/run.sp: ngspice printed no value for output_v*"

# Stand simple decks in for the half's, so that the search meets circuits of known compression
# The limiter gives 10 a / sqrt(1 + (a / 50 mV)^2), which is 1 dB down at a = 50 mV x sqrt(10^0.1 - 1)
# = 25.442 mV with 226.75 mV out, -2.889 dBm in 100 ohm.
set stub_gain "* stub gain\nV1 a 0 dc 0 ac 1\nR1 a 0 1k\n.control\nset num_threads=1\nac lin 1 1e9 1e9\nlet gain_v = 10 * mag(v(a))\nlet vbe_v = 0.01\nlet q0_ma = 8\nprint gain_v vbe_v q0_ma\n.endc\n.end"
set stub_figures "let vce_q0_v = 1 + v(a)\nlet vce_q1_v = 1\nlet vce_q2_v = 0.5\nlet vce_q2_least_v = 0.4\nlet vce_diode_v = 0.7\nlet q0_average_ma = 8\nprint output_v vce_q0_v vce_q1_v vce_q2_v vce_q2_least_v vce_diode_v q0_average_ma"
set stub_decks [dict create \
    limiter "* stub limiter\nV1 a 0 AMPLITUDE\nR1 a 0 1k\n.control\nset num_threads=1\nop\nlet output_v = 10 * v(a) / sqrt(1 + (v(a) / 0.05)^2)\n$stub_figures\n.endc\n.end" \
    linear "* stub linear\nV1 a 0 AMPLITUDE\nR1 a 0 1k\n.control\nset num_threads=1\nop\nlet output_v = 10 * v(a)\n$stub_figures\n.endc\n.end" \
    halved "* stub halved\nV1 a 0 AMPLITUDE\nR1 a 0 1k\n.control\nset num_threads=1\nop\nlet output_v = 5 * v(a)\n$stub_figures\n.endc\n.end" \
    broken "* stub broken\nV1 a 0 AMPLITUDE\nX1 a b nosuch\n.control\nset num_threads=1\nop\n.endc\n.end" \
    silent "* stub silent\nV1 a 0 AMPLITUDE\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end"]
rename meltap::load_check::deck meltap::load_check::half_deck
rename meltap::load_check::gain_deck meltap::load_check::half_gain_deck
proc meltap::load_check::gain_deck {driver values corner load} {
    return $::stub_gain
}
proc meltap::load_check::deck {driver values corner load amplitude} {
    string map [list AMPLITUDE $amplitude] [dict get $::stub_decks $corner]
}
set stub_swing [dict create vcc 1.2 emitter 0.45 q0 1e-3 factor 1.0 knee 0.12]
proc stub_search {kind} {
    global scratch stub_swing
    meltap::load_check::search {} {} [dict create $kind $stub_swing] [list [list $kind 100.0]] $scratch/stub_$kind
}
test "finds P1dB of a limiter by hand" {
    set p1db [dict get [stub_search limiter] limiter 100.0]
    near [dict get $p1db amplitude] 0.025442 0.0001
    near [dict get $p1db p1db_dbm] -2.889 0.02
    near [dict get $p1db vce_q0_v] 1.025442 0.0001
} ok
test "fails a load check that never reaches 1 dB of compression" {stub_search linear} error "*linear at 100.0 ohm never reaches 1 dB of compression in 8 drive levels*"
test "fails a load check that stays 6 dB compressed at every drive" {stub_search halved} error "*halved at 100.0 ohm has no drive level under 1 dB of compression in 8 drive levels*"
test "fails a load check whose drive level ngspice fails" {stub_search broken} error "*ngspice failed on *level_1/run.sp: the log says*nosuch*"
test "fails a load check whose drive level prints nothing" {stub_search silent} error "*printed no value for output_v*"
rename meltap::load_check::deck {}
rename meltap::load_check::gain_deck {}
rename meltap::load_check::half_deck meltap::load_check::deck
rename meltap::load_check::half_gain_deck meltap::load_check::gain_deck

# Hold R1's rsil share to the kit's model at 27 C and -40 C within 2 %. By hand the sizing's
# 300 ohm drops 300 mV at 1 mA at 27 C, and at -40 C 1 + 3100e-6 (-67) + 0.3e-6 (67)^2 of it,
# 238.09 mV. The model reads about 0.5 % low at 2 um, since it adds its 0.01 um width bias to a
# width that the kit's subcircuit has already widened by as much.
proc rsil_drop {temperature} {
    global scratch
    set corner [meltap::sizing::corner $meltap::driver::driver typical]
    set lines [list "* MELTAP test, R1's rsil share at $temperature C" {*}[meltap::sizing::models $corner] \
        ".temp $temperature" "Iforce 0 r1s 1m" {*}[meltap::sizing::rsil_lines XR1S r1s 0 r1_rsil 300.0] \
        ".control" "set num_threads=1" "op" "let drop_mv = 1000 * v(r1s)" "print drop_mv" ".endc" ".end"]
    dict get [meltap::ngspice::run $scratch/rsil_$temperature run [join $lines \n] drop_mv] drop_mv
}
test "gives R1's rsil share by hand at 27 C and -40 C" {
    set warm [rsil_drop 27]
    set cold [rsil_drop -40]
    set hand [expr {300.0 * (1.0 + 3100e-6 * -67.0 + 0.3e-6 * 67.0 * 67.0)}]
    puts [format "  (%.2f mV at 27 C and %.2f mV at -40 C, 300.00 and %.2f mV by hand)" $warm $cold $hand]
    near $warm 300.0 6.0
    near $cold $hand [expr {0.02 * $hand}]
} ok

# Refuse a vbias without headroom, just past and just inside 2 VBE plus the drop
# The first step runs Q0 at 24 mA / 2 / (1 + 1/8) / 1.4 = 7.619 mA, so each of 64 units at 119 uA.
puts "  (reading VBE at the first step's unit current for the headroom cases)"
set first [expr {24e-3 / 2.0 / (1.0 + 1.0 / [dict get $good ratio]) / 1.4 / [dict get $good units]}]
set device [meltap::ngspice::run $scratch/device run [meltap::sizing::device_deck $good $first 1.0] {vbe_v knee_v}]
set edge [expr {2.0 * [dict get $device vbe_v] + [dict get $good drop]}]
test "refuses vbias 1.2 V for headroom" {
    meltap::sizing::size [dict replace $good vbias 1.2] $scratch/low
} error "*vbias 1.2 V leaves no headroom for R1*"
test "refuses vbias 5 mV under 2 VBE plus the drop" {
    meltap::sizing::size [dict replace $good vbias [expr {$edge - 0.005}]] $scratch/under
} error "*leaves no headroom for R1*"
test "passes the headroom check 5 mV over 2 VBE plus the drop" {
    catch {meltap::sizing::size [dict replace $good vbias [expr {$edge + 0.005}]] $scratch/over} message
    if {[string match *headroom* $message]} {
        error $message
    }
} ok

# Size the released dict once, and hold it against hand values
puts "  (sizing the released dict at its operating points)"
set sized [catch {meltap::sizing::size $good $scratch/released} sizing]
test "sizes the released block" [list if $sized [list error $sizing]] ok
if {!$sized} {
    set values [dict get $sizing values]
    set corners [dict get $sizing corners]
    set typical [dict get $corners typical]
    set ratio [dict get $good ratio]
    set units [dict get $good units]
    set target [dict get $values target]

    # Q0 within 2 % of its target at typical, and Iq between 24.0 and 24.5 mA at fast_hot_high
    test "holds Q0 within 2 % of its target" {near [expr {[dict get $typical q0_ma] * 1e-3 / $target}] 1.0 0.02} ok
    test "holds Iq at fast_hot_high between 24.0 and 24.5 mA" {near [dict get $corners fast_hot_high iq_ma] 24.25 0.25} ok

    # X = 2 VBE + drop, less VT ln(Iu / IQ2) since Q2 carries only the base currents,
    # plus the drops of Q2's own ballast and of R3
    test "holds X against its hand value" {
        set unit [expr {$target / $units}]
        set q2 [expr {[dict get $typical q2_ma] * 1e-3}]
        set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
        set hand [expr {2.0 * [dict get $values vbe] + [dict get $good drop] - $thermal * log($unit / $q2) \
            + $q2 * [dict get $values ballast] + $q2 * $ratio / ($ratio + 1.0) * [dict get $good feed]}]
        near [dict get $typical x_v] $hand 0.015
    } ok

    # R1 from equation (3) with X from the operating point in place of 2 VBE, within 3 %
    test "holds R1 against equation (3) with the simulated X" {
        set hand [meltap::sizing::equation3 [dict get $good vbias] [expr {[dict get $typical x_v] / 2.0}] $ratio $target]
        near [expr {[dict get $values r1] / $hand}] 1.0 0.03
    } ok

    # Equation (3) alone sets R1 high, so Q0 low, as the review found
    test "finds equation (3) alone too high" {
        expr {[dict get $values r1_equation] > 1.05 * [dict get $values r1] ? 1 : [error "R1 by equation (3) is not above the simulated R1"]}
    } ok

    # Q1's VCE centred on 0.95 V and Q2's on 0.85 V over the corners
    foreach {device key middle} {Q1 vce_q1_v 0.95 Q2 vce_q2_v 0.85} {
        test "centres $device's VCE over the corners" {
            set least Inf
            set most -Inf
            dict for {name result} $corners {
                set least [expr {min($least, [dict get $result $key])}]
                set most [expr {max($most, [dict get $result $key])}]
            }
            near [expr {($least + $most) / 2.0}] $middle 0.03
        } ok
    }

    # Small-signal output of the load check against gm RL: the output amplitude per volt of source is
    # IC0 / VT times the first unit's VBE per volt of source, times the load
    test "holds the load check's small-signal output against gm RL" {
        set load 90.0
        set run [list $scratch/small_signal run [meltap::load_check::gain_deck $good $values typical $load] {gain_v vbe_v q0_ma}]
        set small [dict get [meltap::ngspice::batch [list $run]] $scratch/small_signal]
        set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
        set hand [expr {[dict get $small q0_ma] * 1e-3 / $thermal * [dict get $small vbe_v] * $load}]
        puts [format "  (gain %.3f V/V against gm RL %.3f V/V)" [dict get $small gain_v] $hand]
        near [expr {[dict get $small gain_v] / $hand}] 1.0 0.3
    } ok

    # Fundamental of a small drive level against ngspice's own Fourier analysis of the last cycle,
    # and its gain against the AC analysis that sets the compression's reference
    test "holds a small drive level's fundamental against ngspice's Fourier and the AC gain" {
        set deck [string map [list ".endc" "fourier 0.9e9 v(load)\n.endc"] [meltap::load_check::deck $good $values typical 90.0 0.002]]
        set runs [list [list $scratch/fundamental run $deck {output_v}] \
            [list $scratch/fundamental_gain run [meltap::load_check::gain_deck $good $values typical 90.0] {gain_v}]]
        set results [meltap::ngspice::batch $runs]
        set output [dict get $results $scratch/fundamental output_v]
        set channel [open $scratch/fundamental/run.log]
        set log [read $channel]
        close $channel
        if {![regexp -line {^\s*1\s+9e\+08\s+(\S+)\s} $log -> fourier]} {
            error "no first harmonic in $scratch/fundamental/run.log"
        }
        puts [format "  (fundamental %.5f V, Fourier %.5f V, AC gain times drive %.5f V)" $output $fourier \
            [expr {[dict get $results $scratch/fundamental_gain gain_v] * 0.002}]]
        near [expr {$output / $fourier}] 1.0 0.01
        near [expr {$output / ([dict get $results $scratch/fundamental_gain gain_v] * 0.002)}] 1.0 0.02
    } ok
}

# Read the sizing that make sizing wrote for the released dict
set generated $root/build/sizing/driver.tcl
set read [catch {
    namespace eval meltap::sized {}
    source $generated
    set made $meltap::sized::driver
} message]
test "reads the sizing that make sizing wrote" [list if $read [list error "cannot read $generated: $message"]] ok
if {!$read} {
    set transient [dict get $made transient]
    set load [dict get $made values load]

    # Window at the specification's limits, with the load inside it and each corner holding its limit there
    test "opens the window at the specification's limits" {
        set limits [dict get $transient limits]
        expr {[dict get $limits open] && $load > [dict get $limits low] && $load < [dict get $limits high] ? 1 : [error "window $limits, load $load"]}
    } ok
    test "holds P1dB and the peak VCE to the limits at the load" {
        foreach name $meltap::sizing::power_corners {
            if {[dict get $transient chosen $name $load p1db_dbm] < 5.0} {
                error "P1dB [dict get $transient chosen $name $load p1db_dbm] dBm at $name"
            }
        }
        foreach name $meltap::sizing::vce_corners {
            if {[dict get $transient chosen $name $load vce_peak_v] > 1.6} {
                error "peak VCE [dict get $transient chosen $name $load vce_peak_v] V at $name"
            }
        }
    } ok
    test "holds Q2's VCE in its window at the largest drive" {
        dict for {name loads} [dict get $transient chosen] {
            set figures [dict get $loads $load]
            foreach key {largest_q2_least_v largest_q2_v} {
                if {[dict get $figures $key] < 0.3 || [dict get $figures $key] > 1.4} {
                    error "$key [dict get $figures $key] V at $name"
                }
            }
        }
    } ok

    # Estimate against the transient at each bounding corner, tight enough to catch a factor of 2 in power
    test "holds the estimated P1dB within 1.5 dB of the transient's" {
        foreach name [concat $meltap::sizing::power_corners $meltap::sizing::vce_corners] {
            near [dict get $made corners $name p1db_dbm] [dict get $transient chosen $name $load p1db_dbm] 1.5
        }
    } ok

    # The plan's margins, 6 dBm and 1.5 V
    test "sizes the released dict with the plan's margins" {
        if {[llength [dict get $transient unmet]]} {
            error "unmet: [dict get $transient unmet]"
        }
    } ok

    # Match over the band: each load in the window, every node Q under the limit, the first shunt at its floor
    set match [dict get $made match]
    set limits [dict get $transient limits]
    test "holds the output ladder's load in the window at 0.9, 1.9 and 2.4 GHz" {
        meltap::sizing::check_window [dict get $match output elements] [dict get $limits low] [dict get $limits high]
    } ok
    test "holds every node's Q of the output ladder at or under the limit" {
        expr {[dict get $match output node_q] <= [dict get $match q] ? 1 : [error "node Q [dict get $match output node_q]"]}
    } ok
    test "holds the output ladder's first shunt at its floor" {
        set shunt [lindex [dict get $match output elements] end 1]
        expr {$shunt >= [dict get $match output floor] * (1.0 - 1e-9) ? 1 : [error "first shunt $shunt F under [dict get $match output floor] F"]}
    } ok
    test "reads a collector capacitance between 0.2 and 2 pF" {near [dict get $match collector_c] 1.1e-12 0.9e-12} ok
    test "reports the input's return loss at every point of the band" {
        set losses [dict get $match input return_loss]
        near [llength $losses] 34 0
        foreach {frequency loss} $losses {
            if {!($loss > 0)} {
                error "return loss $loss dB at $frequency Hz"
            }
        }
    } ok

    # Both halves through the ladder and the balun at the three frequencies, against the limits and the margins
    test "holds P1dB and the peak VCE to the limits through the ladder at 0.9, 1.9 and 2.4 GHz" {
        set limits [lsearch -all -inline -index 5 [dict get $made band unmet] 1]
        if {[llength $limits]} {
            error "unmet: $limits"
        }
    } ok
    test "checks the band with the plan's margins" {
        if {[llength [dict get $made band unmet]]} {
            error "unmet: [dict get $made band unmet]"
        }
    } ok
    test "runs the band check at every bounding corner and frequency" {
        foreach name [concat $meltap::sizing::power_corners $meltap::sizing::vce_corners] {
            foreach frequency $meltap::sizing::check_frequencies {
                dict get $made band found $name $frequency p1db_dbm
            }
        }
    } ok

    # Committed include, the one that make sizing writes
    set channel [open $root/build/sizing/match.inc]
    set include [read $channel]
    close $channel
    test "keeps the committed match include as make sizing writes it" {
        set channel [open $root/benches/match.inc]
        set committed [read $channel]
        close $channel
        if {$committed ne $include} {
            error "benches/match.inc differs from build/sizing/match.inc; copy it after make sizing"
        }
    } ok
    test "ends the output match on the device, less the collectors' capacitance" {
        set elements [dict get $match output elements]
        set count [expr {[llength $elements] / 2}]
        if {![regexp -line "^C$count device 0 (\\S+)p$" $include -> value]} {
            error "C$count is not on the device:\n$include"
        }
        near $value [expr {([lindex $elements end 1] - [dict get $match output absorbed]) * 1e12}] 0.001
    } ok

    # The input deck's node inp has a DC path through its source, so no DC stepping fails
    test "finds the input deck's operating point by DC stepping" {
        set channel [open $root/build/sizing/runs/input/run.log]
        set log [read $channel]
        close $channel
        if {[regexp -line {^.*stepping failed.*$} $log line]} {
            error "build/sizing/runs/input/run.log says '[string trim $line]'"
        }
    } ok
}

# Fail the match when an AC analysis fails or prints nothing
if {!$read} {
    foreach {deck name broken} {
        collector_deck "fails" "* broken\nX1 a b nosuch\n.control\nset num_threads=1\nop\n.endc\n.end"
        collector_deck "prints nothing" "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end"
        input_deck "fails" "* broken\nX1 a b nosuch\n.control\nset num_threads=1\nop\n.endc\n.end"
        input_deck "prints nothing" "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end"
    } {
        rename meltap::sizing::$deck meltap::sizing::kept_$deck
        proc meltap::sizing::$deck {args} [list return $broken]
        set pattern [expr {$name eq "fails" ? "*ngspice failed on *the log says*nosuch*" : "*ngspice failed on *printed no value for *"}]
        test "fails the match when the [string map {_deck {}} $deck] analysis $name" {
            meltap::sizing::match $made $scratch/match_broken
        } error $pattern
        rename meltap::sizing::$deck {}
        rename meltap::sizing::kept_$deck meltap::sizing::$deck
    }
}

# Hold every ngspice deck that the project writes to one thread
test "writes one thread into every deck's control section" {
    set decks [list sizing_op [meltap::sizing::op_deck $good [dict create ballast 3000 r1 1200 collector 500 q2_feed 20000] typical] \
        sizing_device [meltap::sizing::device_deck $good 1e-4 1.0] \
        sizing_input [meltap::sizing::input_deck $good [dict create ballast 3000 r1 1200 collector 500 q2_feed 20000 bypass 6e-13 c1 2e-11 block 2e-11 load 90 feedback_capacitor 3e-12] {0.9e9 1.386e9}] \
        sizing_collector [meltap::sizing::collector_deck $good [dict create ballast 3000 r1 1200 collector 500 q2_feed 20000 bypass 6e-13 c1 2e-11 block 2e-11] 1.386e9] \
        band_check [meltap::band_check::deck $good [dict create ballast 3000 r1 1200 collector 500 q2_feed 20000 bypass 6e-13 c1 2e-11 block 2e-11] ".subckt match_output port device\n.ends" typical 0.9e9 {0.01 0.02}] \
        band_check_gain [meltap::band_check::gain_deck $good [dict create ballast 3000 r1 1200 collector 500 q2_feed 20000 bypass 6e-13 c1 2e-11 block 2e-11] ".subckt match_output port device\n.ends" typical 0.9e9] \
        load_check [meltap::load_check::deck $good [dict create ballast 3000 r1 1200 collector 500 q2_feed 20000 bypass 6e-13 c1 2e-11 block 2e-11] typical 90 0.01] \
        load_check_gain [meltap::load_check::gain_deck $good [dict create ballast 3000 r1 1200 collector 500 q2_feed 20000 bypass 6e-13 c1 2e-11 block 2e-11] typical 90]]
    foreach file [concat [glob -nocomplain $root/build/benches/*.sp] [glob -nocomplain $root/benches/*.sp]] {
        set channel [open $file]
        lappend decks [file tail $file] [read $channel]
        close $channel
    }
    if {[llength $decks] < 15} {
        error "found only [expr {[llength $decks] / 2}] decks; make tiles writes the tile benches, and benches/ holds the driver's"
    }
    foreach {name text} $decks {
        if {![regexp {\.control\n(.*?)\.endc} $text -> control] || ![regexp -line {^set num_threads=1$} $control]} {
            error "$name has no 'set num_threads=1' in its control section"
        }
    }
} ok

# Run the script on dict files: a missing one, a garbled one and one without headroom
test "the sizing script refuses a missing dict file" {
    exec tclsh $root/scripts/sizing.tcl $scratch/script_missing $root/tests/cases/no_such.dict 2>@1
} error "*cannot read the dict file*"
test "the sizing script refuses a garbled dict file" {
    exec tclsh $root/scripts/sizing.tcl $scratch/script_garbled $root/tests/cases/sizing_garbled.dict 2>@1
} error "*'drop' is '0,25'*not a number*"
test "the sizing script refuses vbias 1.2 V naming the headroom" {
    exec tclsh $root/scripts/sizing.tcl $scratch/script_low $root/tests/cases/sizing_vbias_1p2.dict 2>@1
} error "*vbias 1.2 V leaves no headroom for R1*"
test "the sizing script refuses JOBS 0" {
    exec env JOBS=0 tclsh $root/scripts/sizing.tcl $scratch/script_jobs 2>@1
} error "*JOBS is '0'*"
