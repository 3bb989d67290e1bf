# Shielded strap: dict refusals, the kit's stack, the hand capacitance and the bench's measure

source $root/lib/meltap/points.tcl
source $root/lib/meltap/shielded_strap.tcl
set strap_cases $root/tests/cases/shielded_strap
set strap_scratch $root/build/tests_shielded_strap
file delete -force $strap_scratch
file mkdir $strap_scratch
set strap_good {metal 3 width 1 length 400 spacing 1 shield 1}

# Check a dict changed from the good one
proc strap_with {args} {
    global strap_good
    meltap::shielded_strap::check [dict merge $strap_good $args]
}

# Pass every swept point
dict for {point strap} $meltap::points::shielded_strap {
    test "strap dict $point passes" {meltap::shielded_strap::check $strap} ok
}

# Refuse a missing key, an unknown key, a garbled value and a dict that is not pairs
test "strap refuses a dict without spacing" {
    meltap::shielded_strap::check {metal 3 width 1 length 400 shield 1}
} error "*key 'spacing' is missing*"
test "strap refuses an unknown key" {strap_with gap 1} error "*key 'gap' is not a key of the shielded strap*"
test "strap refuses a garbled width" {strap_with width 1um} error "*key 'width' is '1um', which is not a number*"
test "strap refuses a dict that is not pairs" {
    meltap::shielded_strap::check {metal 3 width}
} error "*not a list of key and value pairs*"

# Hold the levels: Metal2 to TopMetal2, and a plane below the strap
test "strap passes Metal2" {strap_with metal 2} ok
test "strap refuses Metal1, which has no metal below for its ties" {strap_with metal 1} error "*key 'metal' is 1; give a level from 2*"
test "strap passes TopMetal2" {strap_with metal 7 width 2 shield 2 spacing 2} ok
test "strap refuses a level above TopMetal2" {strap_with metal 8} error "*key 'metal' is 8*"
test "strap refuses a level that is not whole" {strap_with metal 3.5} error "*key 'metal' is 3.5*"
test "strap passes a plane on the level below" {strap_with plane 2} ok
test "strap refuses a plane on the strap's level" {strap_with plane 3} error "*key 'plane' is 3; give a level from 1 to 2*"
test "strap passes a plane on Metal1" {strap_with plane 1} ok
test "strap refuses a plane under Metal1" {strap_with plane 0} error "*key 'plane' is 0*"

# Hold the kit's least widths on each side of the limit
test "strap passes a Metal3 strap 0.2 um wide" {strap_with width 0.2 shield 0.2 spacing 0.21} ok
test "strap refuses a Metal3 strap 0.195 um wide" {strap_with width 0.195 shield 0.2 spacing 0.21} error "*key 'width' is 0.195 um, under the 0.2 um least width of Metal3*"
test "strap passes a TopMetal1 shield 1.64 um wide" {strap_with metal 6 width 2 shield 1.64 spacing 1.64} ok
test "strap refuses a TopMetal1 shield 1.635 um wide" {strap_with metal 6 width 2 shield 1.635 spacing 1.64} error "*key 'shield' is 1.635 um, under the 1.64 um least width of TopMetal1*"
test "strap passes a TopMetal2 strap 2 um wide" {strap_with metal 7 width 2 shield 2 spacing 2} ok
test "strap refuses a TopMetal2 strap 1.995 um wide" {strap_with metal 7 width 1.995 shield 2 spacing 2} error "*key 'width' is 1.995 um, under the 2.0 um least width of TopMetal2*"

# Hold the spacing of Mn.b, Mn.e beside lines over 0.39 um and Mn.f beside lines of 10 um or more
test "strap passes 0.21 um beside lines 0.39 um wide" {strap_with width 0.39 shield 0.39 spacing 0.21} ok
test "strap refuses 0.205 um beside lines 0.39 um wide" {strap_with width 0.39 shield 0.39 spacing 0.205} error "*key 'spacing' is 0.205 um, under the 0.21 um that Metal3 needs*"
test "strap refuses 0.235 um beside a strap 0.395 um wide" {strap_with width 0.395 shield 0.39 spacing 0.235} error "*key 'spacing' is 0.235 um, under the 0.24 um that Metal3 needs*"
test "strap refuses 0.235 um beside a shield 0.395 um wide" {strap_with width 0.39 shield 0.395 spacing 0.235} error "*key 'spacing' is 0.235 um, under the 0.24 um*"
test "strap passes 0.24 um beside lines 10 um wide" {strap_with width 10 shield 1 spacing 0.24} ok
test "strap refuses 0.595 um beside a strap 10.005 um wide" {strap_with width 10.005 shield 1 spacing 0.595} error "*key 'spacing' is 0.595 um, under the 0.6 um that Metal3 needs*"
test "strap passes 1.64 um on TopMetal1" {strap_with metal 6 width 2 shield 2 spacing 1.64} ok
test "strap refuses 1.635 um on TopMetal1" {strap_with metal 6 width 2 shield 2 spacing 1.635} error "*key 'spacing' is 1.635 um, under the 1.64 um that TopMetal1 needs*"
test "strap refuses 1.995 um on TopMetal2" {strap_with metal 7 width 2 shield 2 spacing 1.995} error "*key 'spacing' is 1.995 um, under the 2.0 um that TopMetal2 needs*"

# Hold the tile's bounds and the grid
test "strap passes a width of 20 um" {strap_with width 20 spacing 0.6} ok
test "strap refuses a width of 20.005 um" {strap_with width 20.005 spacing 0.6} error "*key 'width' is 20.005 um, above the 20.0 um of the tile*"
test "strap refuses a spacing of 20.005 um" {strap_with spacing 20.005} error "*key 'spacing' is 20.005 um, above*"
test "strap passes a length of 10 um" {strap_with length 10} ok
test "strap refuses a length of 9.995 um" {strap_with length 9.995} error "*key 'length' is 9.995 um; give 10.0 to 2000.0 um*"
test "strap passes a length of 2000 um" {strap_with length 2000} ok
test "strap refuses a length of 2000.005 um" {strap_with length 2000.005} error "*key 'length' is 2000.005 um*"
test "strap passes a length of four shields" {strap_with length 20 shield 5} ok
test "strap refuses a length under four shields" {strap_with length 20 shield 5.005} error "*key 'length' is 20 um, under four shield widths (20.02 um)*"
test "strap refuses a width off the grid" {strap_with width 1.0025} error "*key 'width' is 1.0025 um, off the 0.005 um grid*"

# Read the kit's stack: heights above the foot of Activ from the ITF's thicknesses, summed by hand
set strap_stack [meltap::shielded_strap::stack]
test "stack puts Metal1 on the dielectrics below it" {
    near [lindex [dict get $strap_stack conductors Metal1] 0] [expr {0.4 + 0.04 + 0.64}] 1e-9
} ok
test "stack puts Metal3 3.03 um up" {
    near [lindex [dict get $strap_stack conductors Metal3] 0] [expr {0.4 + 0.04 + 0.64 + 0.92 + 1.03}] 1e-9
} ok
test "stack puts TopMetal2 11.23 um up, 3 um thick" {
    lassign [dict get $strap_stack conductors TopMetal2] bottom thickness
    near $bottom [expr {0.4 + 0.04 + 0.64 + 0.92 + 3 * 1.03 + 1.34 + 4.8}] 1e-9
    near $thickness 3.0 1e-9
} ok
test "stack takes air above its top and oxide beside TopMetal2" {
    near [meltap::shielded_strap::permittivity $strap_stack 14.23 17.23 parallel] [expr {(0.4 * 6.6 + 2.6) / 3}] 1e-9
    near [meltap::shielded_strap::permittivity $strap_stack 11.23 14.23 parallel] 4.1 1e-9
} ok

# Refuse a stack that is missing, garbled or without its footing
test "stack refuses a missing ITF" {meltap::shielded_strap::stack $strap_cases/no_such.itf} error "*no ITF stack at *no_such.itf*"
test "stack refuses a layer without its thickness" {meltap::shielded_strap::stack $strap_cases/no_thickness.itf} error "*no thickness in 'CONDUCTOR Metal3*"
test "stack refuses a dielectric without its permittivity" {meltap::shielded_strap::stack $strap_cases/no_permittivity.itf} error "*no permittivity in 'DIELECTRIC ox3*"
test "stack refuses a layer line it cannot read" {meltap::shielded_strap::stack $strap_cases/garbled.itf} error "*unparsed layer line 'CONDUCTOR Metal3 THICKNESS=0.49'*"
test "stack refuses a stack without Activ" {meltap::shielded_strap::stack $strap_cases/no_activ.itf} error "*has no Activ*"
test "stack refuses a file without layers" {meltap::shielded_strap::stack $strap_cases/empty.itf} error "*holds no layer*"
test "capacitance refuses a stack without the strap's metal" {
    meltap::shielded_strap::capacitance {metal 4 width 1 length 400 spacing 1 shield 1} [meltap::shielded_strap::stack $strap_cases/no_metal4.itf]
} error "*the ITF stack has no Metal4*"

# Give K(k) by the arithmetic-geometric mean, apart from the library's series
proc agm_elliptic {k} {
    set a 1.0
    set b [expr {sqrt(1.0 - $k * $k)}]
    for {set step 0} {$step < 30} {incr step} {
        lassign [list [expr {($a + $b) / 2}] [expr {sqrt($a * $b)}]] a b
    }
    expr {acos(-1) / (2 * $a)}
}

# Hold the Metal3 strap over the substrate to a hand value: 1 um strap, spacing and shields,
# 0.49 um thick at 3.03 um, oxide of 4.1 above and beside, the fox and nitride below, and the
# Metal2 bridges 0.54 um under it at both ends
test "capacitance of the Metal3 strap over the substrate agrees with a hand value" {
    set epsilon [expr {8.8541878128e-3 * 4.1}]
    set below [expr {3.03 / (0.4 / 3.95 + 0.04 / 6.5 + 2.59 / 4.1)}]
    set k_above [expr {0.5 / 1.5 * sqrt((1 - (1.5 / 2.5) ** 2) / (1 - (0.5 / 2.5) ** 2))}]
    set pi [expr {acos(-1)}]
    set k_below [expr {tanh($pi * 0.5 / 6.06) / tanh($pi * 1.5 / 6.06)}]
    set upper [expr {2 * $epsilon * [agm_elliptic $k_above] / [agm_elliptic [expr {sqrt(1 - $k_above ** 2)}]]}]
    set lower [expr {2 * 8.8541878128e-3 * $below * [agm_elliptic $k_below] / [agm_elliptic [expr {sqrt(1 - $k_below ** 2)}]]}]
    set hand [expr {400 * ($upper + $lower + 2 * $epsilon * 0.49) + 2 * $epsilon * 1 * 1 / 0.54}]
    set value [dict get [meltap::shielded_strap::capacitance [dict get $meltap::points::shielded_strap shielded_strap_m3_l400]] total_ff]
    near $value $hand [expr {0.002 * $hand}]
} ok

# Hold the TopMetal2 strap over its Metal5 plane to a hand value: 4 um strap at 5.65 um over the
# plane, 3 um spacing and shields, 3 um thick, nitride and air above, and no bridges
test "capacitance of the TopMetal2 strap over its plane agrees with a hand value" {
    set epsilon0 8.8541878128e-3
    set above [expr {(0.4 * 6.6 + 2.6) / 3}]
    set k_above [expr {2.0 / 5.0 * sqrt((1 - (5.0 / 8.0) ** 2) / (1 - (2.0 / 8.0) ** 2))}]
    set pi [expr {acos(-1)}]
    set k_below [expr {tanh($pi * 2 / 11.3) / tanh($pi * 5 / 11.3)}]
    set upper [expr {2 * $epsilon0 * $above * [agm_elliptic $k_above] / [agm_elliptic [expr {sqrt(1 - $k_above ** 2)}]]}]
    set lower [expr {2 * $epsilon0 * 4.1 * [agm_elliptic $k_below] / [agm_elliptic [expr {sqrt(1 - $k_below ** 2)}]]}]
    set hand [expr {400 * ($upper + $lower + 2 * $epsilon0 * 4.1 * 3.0 / 3.0)}]
    set value [dict get [meltap::shielded_strap::capacitance [dict get $meltap::points::shielded_strap shielded_strap_tm2_l400_p5]] total_ff]
    near $value $hand [expr {0.002 * $hand}]
} ok

# Give more capacitance to a closer plane and to a narrower spacing
proc strap_with_capacitance {args} {
    global strap_good
    meltap::shielded_strap::capacitance [dict merge $strap_good $args]
}
test "capacitance grows as the plane comes closer" {
    set far [dict get [strap_with_capacitance plane 1] total_ff]
    set near [dict get [strap_with_capacitance plane 2] total_ff]
    if {$near <= $far} {
        error "the plane on Metal2 gives $near fF, no more than $far fF on Metal1"
    }
} ok
test "capacitance falls as the spacing widens" {
    set close [dict get [strap_with_capacitance spacing 1] total_ff]
    set wide [dict get [strap_with_capacitance spacing 2] total_ff]
    if {$wide >= $close} {
        error "2 um of spacing gives $wide fF, no less than $close fF at 1 um"
    }
} ok

# Measure an ideal capacitor in the bench's own deck: the hand value reads 0 %, 30 % more reads
# 30 %, and twice the hand value reads 100 %
proc strap_bench_error {name factor} {
    global root strap_scratch env
    set point shielded_strap_m3_l400
    set strap [dict get $meltap::points::shielded_strap $point]
    set hand [dict get [meltap::shielded_strap::capacitance $strap] total_ff]
    lassign [meltap::shielded_strap::bench [dict create $point $strap]] title circuit measures options analysis
    set folder $strap_scratch/$name
    file mkdir $folder
    file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set channel [open $folder/bench.sp w]
    puts $channel [join [list "* $title with an ideal capacitor for the strap" \
        ".subckt $point strap vss" "Cstrap strap vss [expr {$factor * $hand}]f" ".ends" \
        {*}$circuit ".control" "set num_threads=1" $analysis {*}$measures ".endc" ".end"] \n]
    close $channel
    set log [exec sh -c "cd '$folder' && SPICE_USERINIT_DIR='$folder' ngspice -b bench.sp 2>&1"]
    if {![regexp -line {^capacitance_error_pct\s*=\s*(\S+)} $log -> value]} {
        error "the bench printed no capacitance_error_pct: $log"
    }
    return $value
}
test "bench reads the hand value of an ideal capacitor as 0 %" {near [strap_bench_error exact 1.0] 0.0 0.01} ok
test "bench reads 30 % more as 30 %" {near [strap_bench_error over 1.3] 30.0 0.01} ok
test "bench reads twice the hand value as 100 %" {near [strap_bench_error double 2.0] 100.0 0.01} ok
test "bench reads half the hand value as -50 %" {near [strap_bench_error half 0.5] -50.0 0.01} ok

# Keep the row's band narrower than a factor of 2 either way
test "row strap_capacitance fails a capacitance twice or half the hand value" {
    set text [exec sed -n {/^name = "strap_capacitance"/,/^about/p} $root/signoff/tiles.toml]
    if {![regexp -line {^min = (\S+)} $text -> least] || ![regexp -line {^max = (\S+)} $text -> most]} {
        error "signoff/tiles.toml has no band for strap_capacitance"
    }
    if {$most >= 100 || $least <= -50} {
        error "the band $least to $most % passes a factor of 2"
    }
} ok
