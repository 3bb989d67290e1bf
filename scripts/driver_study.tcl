# Small-signal study of the driver's candidates

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/driver_schematic.tcl
source $root/lib/meltap/study.tcl
source $root/lib/meltap/driver.tcl

# Stop with a message
proc fail {message} {
    puts stderr "driver_study.tcl: $message"
    exit 1
}

# Configurations as unit counts and ratio, with R1's width where one straight rppd of 5 um
# cannot hold it, the feedback resistors and the bypass forms of the grid
set configurations {
    u32r8  {driver {units 32 ratio 8} r1_width 5.0}
    u64r8  {driver {units 64 ratio 8} r1_width 5.0}
    u64r16 {driver {units 64 ratio 16} r1_width 3.0}
}
set feedbacks {225 250 300}
set forms {ground differential}

# Attempts at K beyond the grid, each on one configuration and feedback: the bypass scaled,
# the stopper raised, rppd shunts with 8 pF of cap_cmim on each half's base feed and collector,
# and rppd alone from each input to vss and each collector to vcc, where no DC flows
set attempts {
    bypass_x4       {configuration u64r8 feedback 250 bypass_scale 4.0}
    bypass_none     {configuration u64r8 feedback 250 bypass_scale 0.0}
    stopper_2k      {configuration u64r8 feedback 250 stopper 2000}
    shunts          {configuration u64r8 feedback 250 shunts {feed_a vss 50 8e-12 feed_b vss 50 8e-12 outp vss 150 8e-12 outn vss 150 8e-12}}
    loading         {configuration u64r8 feedback 250 shunts {inp vss 30 0 inn vss 30 0 outp vcc 100 0 outn vcc 100 0}}
    loading_600     {configuration u64r8 feedback 600 shunts {inp vss 30 0 inn vss 30 0 outp vcc 100 0 outn vcc 100 0}}
}

# Tile areas in um2, the bounding boxes of the built swept set: the 64-unit array, the mirrors
# with 8 and 4 replicas a side (cc_mirror_n8 and cc_mirror_n16), the largest unit tile and the
# enable switch. No 32-unit array is built, so its area takes the geometric mean of the 16- and
# 64-unit arrays' area a unit (1227 and 1545 um2).
set tiles {array_64 98907 array_32 44058 mirror_8 22823 mirror_4 13790 unit 1433 enable 1909}

# Read the folder, the generated dict and the configurations asked for
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/driver_study.tcl FOLDER GENERATED_DICT \[CONFIGURATION...\]"
}
set folder [file normalize [lindex $argv 0]]
if {[catch {source [lindex $argv 1]} message] || ![info exists meltap::sized::driver]} {
    fail "cannot read the generated dict [lindex $argv 1]: $message"
}
set released $meltap::sized::driver
set asked [lrange $argv 2 end]
if {$asked eq ""} {
    set asked [dict keys $configurations]
}
foreach name $asked {
    if {![dict exists $configurations $name]} {
        fail "'$name' is not a configuration ([join [dict keys $configurations] {, }])"
    }
}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set meltap::ngspice::jobs $jobs

# Run signoff sim on a candidate's netlist and benches, giving its values and its CPU seconds
proc simulate {config benches candidate out args} {
    global root jobs
    set command [list signoff sim $config {*}$benches --schematic -j $jobs --out $out \
        -D netlists=$candidate -D benches=$candidate/benches {*}$args]
    set script "cd [list $root] && TIMEFORMAT='%3U %3S' && time ([join $command] > [list $out.log] 2>&1)"
    file delete -force $out

    # signoff sim exits 1 when a row is missed, so only its values decide
    catch {exec bash -c $script 2>@1} times
    if {![regexp -line {^(\d+\.\d+) (\d+\.\d+)$} $times -> user system]} {
        error "signoff sim on $candidate gave no CPU times, see $out.log"
    }
    list [meltap::study::values $out/spec/values.csv] [expr {$user + $system}]
}

# Write a candidate's netlist and a copy of the benches beside its match include
proc write_candidate {candidate lines include} {
    global root
    file mkdir $candidate/benches
    set channel [open $candidate/driver.spice w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open $candidate/benches/match.inc w]
    puts $channel $include
    close $channel
    foreach file {op.sp sparam.sp mc.sp .spiceinit} {
        file copy -force $root/benches/$file $candidate/benches/$file
    }
}

# Take a configuration's width of R1
proc widths {name} {
    global configurations
    dict set meltap::sizing::widths r1 [dict get $configurations $name r1_width]
}

# Size the bias of a configuration, and take the released load and window for its match
proc size_configuration {name} {
    global configurations released folder
    set configuration [dict get $configurations $name]
    widths $name
    set driver [dict merge [dict get $released driver] [dict get $configuration driver]]
    puts "driver_study.tcl: $name, sizing the bias"
    set sizing [meltap::sizing::size $driver $folder/$name/sizing]
    dict set sizing values load [dict get $released values load]
    dict set sizing transient [dict get $released transient]
    return $sizing
}

# Match one feedback resistor and netlist the schematic of a sized configuration. An attempt
# keeps its candidate's match, since K and mu do not move with a lossless match.
proc prepare {name configuration sizing feedback options {include ""}} {
    global root folder
    widths $configuration
    dict set sizing driver feedback $feedback
    dict set sizing values feedback_capacitor [meltap::sizing::feedback_capacitor $feedback]
    if {[dict exists $options stopper]} {
        dict set sizing driver stopper [dict get $options stopper]
    }
    if {[dict exists $options bypass_scale]} {
        dict set sizing values bypass [expr {[dict get $sizing values bypass] * [dict get $options bypass_scale]}]
    }
    if {$include eq ""} {
        set sizing [meltap::sizing::match $sizing $folder/$name/match]
        set include [meltap::sizing::include_text [dict get $sizing match] "the study's candidate $name"]
    }
    set lines [meltap::driver_schematic::netlist $root [dict get $sizing driver] [dict get $sizing values] \
        $meltap::driver::enable $folder/$name/scratch driver.spice]
    if {[dict exists $options shunts]} {
        set lines [meltap::study::shunts $lines [dict get $options shunts]]
    }
    list $sizing $lines $include
}

# Run op and sparam at the locked corners and the crossings, and sparam with the bypass shorted
proc run_candidate {candidate lines include} {
    write_candidate $candidate $lines $include
    puts "driver_study.tcl: [file tail $candidate]"
    lassign [simulate signoff/driver.toml {op sparam} $candidate $candidate/driver] found
    lassign [simulate signoff/crossings.toml {op sparam} $candidate $candidate/crossings] crossings
    dict for {row pairs} $crossings {
        foreach pair $pairs {
            dict lappend found $row $pair
        }
    }

    # Short the bypass where there is one
    if {[catch {meltap::study::shorted $lines} shorted]} {
        puts "driver_study.tcl: [file tail $candidate] has no bypass to short: $shorted"
        return $found
    }
    write_candidate $candidate/shorted $shorted $include
    lassign [simulate signoff/driver.toml sparam $candidate/shorted $candidate/shorted_run \
        --corner typical,slow_hot,fast_cold] shorted
    dict set found shorted_k [dict get $shorted stability_k]
    return $found
}

# Give the cap_cmim pieces outside the units, both halves, for the area
proc capacitors {values} {
    set pieces {}
    foreach {role piece} [meltap::driver_schematic::capacitors $values] {
        lassign $piece count farads
        lappend pieces {*}[lrepeat [expr {2 * $count}] $farads]
    }
    return $pieces
}

set table [dict create]
set areas [dict create]
set notes [dict create]
set sized [dict create]
set includes [dict create]
foreach name $asked {
    if {[catch {size_configuration $name} sizing]} {
        puts "driver_study.tcl: $name refused: $sizing"
        dict set notes $name $sizing
        continue
    }
    dict set sized $name $sizing
    foreach feedback $feedbacks {
        if {[catch {prepare ${name}_f$feedback $name $sizing $feedback {}} prepared]} {
            puts "driver_study.tcl: $name with $feedback ohm refused: $prepared"
            dict set notes ${name}_f$feedback $prepared
            continue
        }
        lassign $prepared trial lines include
        dict set includes ${name}_f$feedback $include
        foreach form $forms {
            set candidate ${name}_f${feedback}_$form
            set values [dict get $trial values]
            if {$form eq "differential"} {
                set lines_form [meltap::study::differential $lines [dict get $values bypass]]
            } else {
                set lines_form $lines
            }
            dict set table $candidate [run_candidate $folder/$candidate $lines_form $include]
            dict set areas $candidate [meltap::study::area $tiles [dict get $trial driver units] \
                [dict get $values q1_units] $form [dict get $values bypass] [capacitors $values]]
        }
    }

    # Run the mismatch once a configuration, since neither the feedback nor the bypass moves the bias
    set candidate $folder/${name}_f[lindex $feedbacks 0]_ground
    if {[file exists $candidate/driver.spice]} {
        puts "driver_study.tcl: [file tail $candidate], mismatch"
        lassign [simulate signoff/driver.toml mc $candidate $candidate/mc] mismatch
        foreach key [dict keys $table ${name}_*] {
            dict set table $key [dict merge [dict get $table $key] $mismatch]
        }
    }
}

# Run the attempts at K, with the bypass to ground
set tried [dict create]
dict for {name attempt} $attempts {
    set configuration [dict get $attempt configuration]
    if {![dict exists $sized $configuration]} {
        continue
    }
    set base ${configuration}_f[dict get $attempt feedback]
    set include [expr {[dict exists $includes $base] ? [dict get $includes $base] : ""}]
    if {[catch {prepare attempt_$name $configuration [dict get $sized $configuration] [dict get $attempt feedback] $attempt \
            $include} prepared]} {
        puts "driver_study.tcl: attempt $name refused: $prepared"
        dict set notes $name $prepared
        continue
    }
    lassign $prepared trial lines include
    dict set tried $name [run_candidate $folder/attempt_$name $lines $include]
}

# Time one run of each bench at typical on the first candidate, mc over ten samples
set timing [dict create]
set first $folder/[lindex [dict keys $table] 0]
foreach {bench arguments runs} {op {} 1 sparam {} 1 mc {--samples 10} 10} {
    if {![catch {simulate signoff/driver.toml $bench $first $first/time_$bench --corner typical {*}$arguments} result]} {
        dict set timing $bench [expr {[lindex $result 1] / $runs}]
    }
}

# Print a row of figures for each candidate and attempt
proc row_text {name found area} {
    lassign [meltap::study::worst gain $found] gain gain_at
    lassign [meltap::study::worst stability_k $found] k k_at
    lassign [meltap::study::worst stability_mu $found] mu mu_at
    set iq [lindex [lsearch -inline -index 0 [dict get $found iq] fast_hot_high] 1]
    set shorted [expr {[dict exists $found shorted_k] ? [format %.3f [tcl::mathfunc::min {*}[lmap pair [dict get $found shorted_k] {lindex $pair 1}]]] : "-"}]
    set mismatch [expr {[dict exists $found mismatch] ? [format %.2f [lindex [meltap::study::worst mismatch $found] 0]] : "-"}]
    set corners [expr {[dict exists $found mismatch_corners] ? [format %.2f [lindex [meltap::study::worst mismatch_corners $found] 0]] : "-"}]
    set least [expr {[dict exists $found mismatch] ? [format %.3f [lindex [meltap::study::least_margin $found] 0]] : "-"}]
    format "%-28s %7.2f %-14s %7.3f %-14s %7.3f %-14s %7s %7.2f %7s %7s %8s %8s" $name $gain $gain_at $k $k_at $mu $mu_at \
        $shorted $iq $mismatch $corners $least [expr {$area eq "" ? "-" : [format %.0f $area]}]
}
set heading [format "%-28s %7s %-14s %7s %-14s %7s %-14s %7s %7s %7s %7s %8s %8s" candidate "gain dB" where K where mu where \
    "K short" "Iq mA" "mc %" "mc c %" margin "area um2"]
puts ""
puts $heading
dict for {name found} $table {
    puts [row_text $name $found [dict get $areas $name]]
}
puts ""
puts [string map {candidate "attempt  "} $heading]
dict for {name found} $tried {
    puts [row_text $name $found ""]
}
dict for {name message} $notes {
    puts "refused: $name: $message"
}
set complete [dict filter [meltap::study::choose_forms $table] script {name found} {dict exists $found mismatch}]
puts "bypass forms chosen on K and gain: [join [dict keys $complete] {, }]"
puts "shortlist: [join [meltap::study::shortlist $complete 2] {, }]"
dict for {bench seconds} $timing {
    puts [format "CPU time of one run of %s at typical, signoff sim included: %.1f s" $bench $seconds]
}
