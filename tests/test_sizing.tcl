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
    set ladder [meltap::sizing::ladder 50 100 0.86603 1.38564e9]
    near [dict get $ladder count] 2 0
    near [dict get $ladder q] 0.64359 1e-5
    lassign [dict get $ladder sections] first second
    near [dict get $first inductance] 3.695e-9 2e-12
    near [dict get $first capacitance] 1.045e-12 2e-15
    near [dict get $second inductance] 5.226e-9 2e-12
    near [dict get $second capacitance] 0.739e-12 2e-15
} ok
# A step of 1 + Q^2 = 1.75 fits one section, and a step just past it needs two.
test "matches 50 to 87.5 ohm in one section" {near [dict get [meltap::sizing::ladder 50 87.5 0.86603 1.38564e9] count] 1 0} ok
test "matches 50 to 87.6 ohm in two sections" {near [dict get [meltap::sizing::ladder 50 87.6 0.86603 1.38564e9] count] 2 0} ok
test "matches down as up" {
    set down [meltap::sizing::ladder 100 50 0.86603 1.38564e9]
    near [dict get [lindex [dict get $down sections] 0] inductance] 3.695e-9 2e-12
} ok
test "refuses a match to 0 ohm" {meltap::sizing::ladder 50 0 0.86603 1.38564e9} error "*positive resistances*"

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

# Load window: two crossings a side, just inside and just past, in both orders
# At 1.14 V, 0.2 V of drop, 6 mA and a knee of 0.12 V, 6 dBm needs 3.981 mW / (6 mA)^2 = 110.6 ohm.
# At 1.26 V, 0.25 V of drop and a knee of 0.12 V, the swing is knee-limited at 1.89 V, so 1.5 V allows 0.49 V / I.
proc swing {vcc emitter q0} {
    dict create vcc $vcc emitter $emitter q0 $q0 factor 1.0 knee 0.12
}
set power_min [expr {1e-3 * pow(10.0, 0.6)}]
set slow [swing 1.14 0.2 6e-3]
set slower [swing 1.14 0.2 5.5e-3]
test "finds the window just inside" {
    set window [meltap::sizing::window [list slow $slow] [list hot [swing 1.26 0.25 [expr {0.49 / 111.0}]]] $power_min 1.5]
    near [dict get $window low] 110.58 0.01
    near [dict get $window high] 111.0 0.01
} ok
test "refuses the window just past" {
    meltap::sizing::window [list slow $slow] [list hot [swing 1.26 0.25 [expr {0.49 / 110.5}]]] $power_min 1.5
} error "*window is empty*at slow needs at least 110.6 ohm*at hot allows at most 110.5 ohm*"
test "takes the larger lower bound, first given last" {
    set window [meltap::sizing::window [list slower $slower slow $slow] [list hot [swing 1.26 0.25 2e-3]] $power_min 1.5]
    expr {[dict get $window low_corner] eq "slower" ? 1 : [error "picked [dict get $window low_corner]"]}
} ok
test "takes the larger lower bound, first given first" {
    set window [meltap::sizing::window [list slow $slow slower $slower] [list hot [swing 1.26 0.25 2e-3]] $power_min 1.5]
    expr {[dict get $window low_corner] eq "slower" ? 1 : [error "picked [dict get $window low_corner]"]}
} ok
test "takes the smaller upper bound, first given first" {
    set window [meltap::sizing::window [list slow $slow] [list hotter [swing 1.26 0.25 3e-3] hot [swing 1.26 0.25 2.5e-3]] $power_min 1.5]
    expr {[dict get $window high_corner] eq "hotter" ? 1 : [error "picked [dict get $window high_corner]"]}
} ok
test "takes the smaller upper bound, first given last" {
    set window [meltap::sizing::window [list slow $slow] [list hot [swing 1.26 0.25 2.5e-3] hotter [swing 1.26 0.25 3e-3]] $power_min 1.5]
    expr {[dict get $window high_corner] eq "hotter" ? 1 : [error "picked [dict get $window high_corner]"]}
} ok
test "sets no upper bound where the knee holds the peak VCE" {
    set window [meltap::sizing::window [list slow $slow] [list low [swing 1.0 0.25 20e-3]] $power_min 1.5]
    near [dict get $window high] [expr {0.82 * 0.82 / $power_min}] 0.01
} ok
test "refuses a window where no load gives P1dB" {
    meltap::sizing::window [list starved [swing 1.14 0.2 1e-3]] {} $power_min 1.5
} error "*window is empty, since at starved no load gives 6.00 dBm*"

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

# Fail an ngspice run that errs, prints nothing, prints a word or cannot start
test "fails an ngspice deck with an error" {
    meltap::sizing::simulate $scratch/broken "* broken\nX1 a b nosuch\n.end" {x_v}
} error "*ngspice*"
test "fails an ngspice run that prints no value" {
    meltap::sizing::simulate $scratch/silent "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end" {x_v}
} error "*printed no value for x_v*"
test "fails an ngspice run that prints a word" {
    meltap::sizing::simulate $scratch/word "* word\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho x_v = high\n.endc\n.end" {x_v}
} error "*printed 'high' for x_v*"
test "fails when ngspice is missing" {
    set path $env(PATH)
    set env(PATH) $root/tests/cases/fake_tools
    set code [catch {meltap::sizing::simulate $scratch/missing "* missing\n.end" {x_v}} message]
    set env(PATH) $path
    if {$code} {
        error $message
    }
} error "*ngspice failed*"

# Refuse a vbias without headroom, just past and just inside 2 VBE plus the drop
# The first step runs Q0 at 24 mA / 2 / (1 + 1/8) / 1.4 = 7.619 mA, so each of 64 units at 119 uA.
puts "  (reading VBE at the first step's unit current for the headroom cases)"
set first [expr {24e-3 / 2.0 / (1.0 + 1.0 / [dict get $good ratio]) / 1.4 / [dict get $good units]}]
set device [meltap::sizing::simulate $scratch/device [meltap::sizing::device_deck $good $first 1.0] {vbe_v knee_v}]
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
puts "  (sizing the released dict)"
set sized [catch {meltap::sizing::size $good $scratch/released} sizing]
test "sizes the released block" [list if $sized [list error $sizing]] ok
if {!$sized} {
    set values [dict get $sizing values]
    set corners [dict get $sizing corners]
    set typical [dict get $corners typical]
    set ratio [dict get $good ratio]
    set units [dict get $good units]
    set target [dict get $values target]

    # Q0 within 2 % of its target at typical, and Iq between 23.5 and 24 mA at fast_hot_high
    test "holds Q0 within 2 % of its target" {near [expr {[dict get $typical q0_ma] * 1e-3 / $target}] 1.0 0.02} ok
    test "holds Iq at fast_hot_high at or under 24 mA" {near [dict get $corners fast_hot_high iq_ma] 23.75 0.25} ok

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

    # Q1's VCE centred on 0.95 V over the corners
    test "centres Q1's VCE over the corners" {
        set least Inf
        set most -Inf
        dict for {name result} $corners {
            set least [expr {min($least, [dict get $result vce_q1_v])}]
            set most [expr {max($most, [dict get $result vce_q1_v])}]
        }
        near [expr {($least + $most) / 2.0}] 0.95 0.03
    } ok

    # The released dict's load window, which the estimate finds empty
    test "finds a load window for the released dict" {meltap::sizing::load $sizing $scratch/released} ok

    # Open the window by hand at the crossings, to run the load, the input and the match
    # The slow crossings need 110.58 ohm and allow 0.82^2 / 3.981 mW = 168.90 ohm, and the hot ones set
    # no bound, so the load is sqrt(110.58 x 168.90) = 136.66 ohm and 50 to 273.3 ohm takes
    # ceil(ln(5.466) / ln(1.75)) = ceil(3.036) = 4 sections.
    set opened $sizing
    foreach name {slow_cold_low fast_hot_low} {
        dict set opened corners $name swing $slow
    }
    foreach name {fast_cold fast_hot_high} {
        dict set opened corners $name swing [swing 1.0 0.25 20e-3]
    }
    set loaded_code [catch {meltap::sizing::load $opened $scratch/opened} loaded]
    test "picks the load at the window's centre" {
        if {$loaded_code} {
            error $loaded
        }
        near [dict get $loaded values load] 136.66 0.05
    } ok
    if {!$loaded_code} {
        set match [dict get $loaded match]
        test "matches the output in four sections" {near [dict get $match output count] 4 0} ok
        test "reads a positive input resistance" {
            expr {[dict get $match input_parallel] > 0 ? 1 : [error "input resistance [dict get $match input_parallel]"]}
        } ok
        set include [meltap::sizing::include_text $match]
        test "writes each section of the output match" {
            set body [lindex [regexp -inline {\.subckt match_output port device\n(.*?)\.ends} $include] 1]
            set first [lindex [dict get $match output sections] 0]
            if {[regexp -all -line {^L\d} $body] != 4 || [regexp -all -line {^C\d} $body] != 4} {
                error "the output subcircuit does not hold 4 L and 4 C:\n$body"
            }
            if {![regexp -line {^L1 port n1 (\S+)n$} $body -> value]} {
                error "no L1 from the port:\n$body"
            }
            near $value [expr {[dict get $first inductance] * 1e9}] 0.001
        } ok
        test "ends the output match on the device" {
            expr {[regexp -line {^C4 device 0 } $include] ? 1 : [error "C4 is not on the device:\n$include"]}
        } ok
        test "writes a generated dict that reads back" {
            namespace eval meltap::sized {}
            eval [meltap::sizing::dict_text $loaded lib/meltap/driver.tcl]
            near [dict get $meltap::sized::driver values load] 136.66 0.05
        } ok
    }
}

# Run the script on dict files: a good file, a missing one and a garbled one
test "the sizing script refuses a missing dict file" {
    exec tclsh $root/scripts/sizing.tcl $scratch/script_missing $root/tests/cases/no_such.dict 2>@1
} error "*cannot read the dict file*"
test "the sizing script refuses a garbled dict file" {
    exec tclsh $root/scripts/sizing.tcl $scratch/script_garbled $root/tests/cases/sizing_garbled.dict 2>@1
} error "*'drop' is '0,25'*not a number*"
test "the sizing script refuses vbias 1.2 V naming the headroom" {
    exec tclsh $root/scripts/sizing.tcl $scratch/script_low $root/tests/cases/sizing_vbias_1p2.dict 2>@1
} error "*vbias 1.2 V leaves no headroom for R1*"
test "the sizing script refuses drop 0.45 V for Q2's VCE" {
    exec tclsh $root/scripts/sizing.tcl $scratch/script_drop $root/tests/cases/sizing_drop_0p45.dict 2>@1
} error "*Q2's VCE is 0.19* V at slow_cold_low, outside 0.3 to 1.4 V*"
