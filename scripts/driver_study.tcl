# Stability study of the driver's candidates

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
# cannot hold it
set configurations {
    u32r8  {driver {units 32 ratio 8} r1_width 5.0}
    u64r8  {driver {units 64 ratio 8} r1_width 5.0}
    u64r16 {driver {units 64 ratio 16} r1_width 3.0}
}

# Grid of the network: feedback, the bypass as a factor on the first rule, the input termination
# and one damping branch, at the base feeds or at the collectors
set feedbacks {600 1000}
set factors {1 1.5 2 3 4}
set terminations {20 30 40 50}
set dampings {
    feed_3r_10p        {feed_damping 3 feed_damping_capacitor 10e-12}
    feed_5r_8p         {feed_damping 5 feed_damping_capacitor 8e-12}
    feed_10r_3p        {feed_damping 10 feed_damping_capacitor 3e-12}
    collector_20r_0p15 {collector_damping 20 collector_damping_capacitor 0.15e-12}
    collector_30r_0p3  {collector_damping 30 collector_damping_capacitor 0.3e-12}
    collector_50r_0p5  {collector_damping 50 collector_damping_capacitor 0.5e-12}
}
set cleared {feed_damping 0 feed_damping_capacitor 0 collector_damping 0 collector_damping_capacitor 0}

# Screen at the corner of the least K and the corner of the least gain, then run the best of each
# bypass factor and damping form fully
set screen_corners fast_cold,slow_hot
set gain_figure gain_max_db
set full_count 4
set band_count 1

# Tile areas in um2, the bounding boxes of the built swept set: the 64-unit array, the mirrors
# with 8 and 4 replicas a side (cc_mirror_n8 and cc_mirror_n16), the largest unit tile and the
# enable switch. No 32-unit array is built, so its area takes the geometric mean of the 16- and
# 64-unit arrays' area a unit (1227 and 1545 um2). The built arrays' units hold 0.619 pF of bypass.
set tiles {array_64 98907 array_32 44058 mirror_8 22823 mirror_4 13790 unit 1433 enable 1909 bypass 0.619e-12}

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
set channel [open $root/benches/match.inc]
set released_include [read $channel]
close $channel

# Run commands in the study's folder, and write signoff sim's commands from the project's root
proc run_all {commands title} {
    global jobs folder
    meltap::study::run_all $commands $title $folder/[string map {" " _} $title] $jobs
}
proc simulate_command {args} {
    global root
    meltap::study::simulate_command $root {*}$args
}

# Read the values of a signoff sim run into a candidate's figures
proc read_values {out} {
    if {![file exists $out/spec/values.csv]} {
        error "signoff sim wrote no values in $out, see $out.log"
    }
    meltap::study::values $out/spec/values.csv
}

# Write a candidate's generated dict, its benches and the released match include
proc write_candidate {candidate sizing widths} {
    global root released_include
    file mkdir $candidate/benches
    dict set sizing widths $widths
    set channel [open $candidate/sized.tcl w]
    puts $channel "namespace eval meltap::sized \{\n    variable driver [list $sizing]\n\}"
    close $channel
    set channel [open $candidate/benches/match.inc w]
    puts $channel $released_include
    close $channel
    foreach file {op.sp sparam.sp mc.sp .spiceinit} {
        file copy -force $root/benches/$file $candidate/benches/$file
    }
}

# Size the bias of a configuration, and take the released load, window and transients
proc size_configuration {name} {
    global configurations released folder
    set configuration [dict get $configurations $name]
    dict set meltap::sizing::widths r1 [dict get $configuration r1_width]
    set driver [dict merge [dict get $released driver] [dict get $configuration driver]]
    puts "driver_study.tcl: $name, sizing the bias"
    set sizing [meltap::sizing::size $driver $folder/$name/sizing]
    dict set sizing values load [dict get $released values load]
    dict set sizing transient [dict get $released transient]
    return $sizing
}

# Give a candidate's sizing with its feedback and network, checked by the sizing's own ranges
proc candidate_sizing {sizing feedback network} {
    global cleared
    set driver [dict merge [dict get $sizing driver] $cleared $network [dict create feedback $feedback]]
    meltap::sizing::check $driver
    dict set sizing driver $driver
    dict set sizing values feedback_capacitor [meltap::sizing::feedback_capacitor $feedback]
    dict set sizing values bypass [expr {[dict get $driver bypass_factor] * [dict get $sizing values bypass_rule]}]
    return $sizing
}

# Size every configuration
set sized [dict create]
set notes [dict create]
foreach name $asked {
    if {[catch {size_configuration $name} sizing]} {
        puts "driver_study.tcl: $name refused: $sizing"
        dict set notes $name $sizing
        continue
    }
    dict set sized $name $sizing
}

# Write every candidate of the grid
set candidates [dict create]
dict for {name sizing} $sized {
    set widths $meltap::sizing::widths
    dict set widths r1 [dict get $configurations $name r1_width]
    foreach feedback $feedbacks {
        foreach factor $factors {
            foreach termination $terminations {
                dict for {damping network} $dampings {
                    set key ${name}_f${feedback}_b${factor}_t${termination}_$damping
                    dict set network bypass_factor $factor
                    dict set network termination $termination
                    if {[catch {candidate_sizing $sizing $feedback $network} trial]} {
                        dict set notes $key $trial
                        continue
                    }
                    write_candidate $folder/$key $trial $widths
                    dict set candidates $key [dict create configuration $name sizing $trial]
                }
            }
        }
    }
}
puts "driver_study.tcl: [dict size $candidates] candidates of the grid"

# Netlist each candidate and screen it on sparam at the screen's corners
set commands {}
dict for {key candidate} $candidates {
    set path $folder/$key
    lappend commands "cd [list $root] && tclsh scripts/driver_schematic.tcl $path/sized.tcl $path/driver.spice > $path/netlist.log 2>&1 && [simulate_command signoff/driver.toml sparam $path $path/screen --corner $screen_corners]"
}
set cpu [dict create screen [run_all $commands "screen"]]
set screen [dict create]
set gains [dict create]
dict for {key candidate} $candidates {
    if {[catch {
        dict set screen $key [read_values $folder/$key/screen]
        dict set gains $key [meltap::study::figure $folder/$key/screen/spec/sparam/slow_hot/run.log $gain_figure]
    } message]} {
        dict set notes $key $message
        dict unset screen $key
    }
}

# Size each chosen candidate's own match and run op and sparam at every corner and crossing
set full {}
foreach factor $factors {
    foreach form {feed collector} {
        lappend full {*}[meltap::study::screened [dict filter $screen key u*_b${factor}_*_$form*] $gains $full_count]
    }
}
set commands {}
foreach key $full {
    set path $folder/$key
    lappend commands "cd [list $root] && JOBS=1 tclsh scripts/study_candidate.tcl match $path > $path/match.log 2>&1 && [simulate_command signoff/driver.toml {op sparam} $path $path/driver] && [simulate_command signoff/crossings.toml {op sparam} $path $path/crossings]"
}

# Run the mismatch once a configuration, since neither the network nor the feedback moves the bias
set mismatch_runs [dict create]
dict for {name sizing} $sized {
    set first [lsearch -inline -glob $full ${name}_*]
    if {$first ne ""} {
        dict set mismatch_runs $name $folder/$first
        lappend commands [simulate_command signoff/driver.toml mc $folder/$first $folder/$first/mc]
    }
}
dict set cpu full [run_all $commands "full runs"]
set table [dict create]
foreach key $full {
    if {![file exists $folder/$key/match.tcl]} {
        dict set notes $key [exec tail -n 1 $folder/$key/match.log]
        continue
    }
    if {[catch {
        set found [read_values $folder/$key/driver]
        dict for {row pairs} [read_values $folder/$key/crossings] {
            foreach pair $pairs {
                dict lappend found $row $pair
            }
        }
        set channel [open $folder/$key/match.tcl]
        set match [read $channel]
        close $channel
        set configuration [dict get $candidates $key configuration]
        if {[dict exists $mismatch_runs $configuration]} {
            set found [dict merge $found [read_values [dict get $mismatch_runs $configuration]/mc]]
        }
        dict set found match $match
    } message]} {
        dict set notes $key $message
        continue
    }
    dict set table $key $found
}

# Run the sizing's load window and the band check on the best candidate of each bypass factor and
# damping form through its own ladder, since a larger bypass and the collector's damping both
# spend P1dB
set best {}
foreach factor $factors {
    foreach form {feed collector} {
        set ranked [dict filter $table script {key found} {
            expr {[string match *_b${factor}_*_$form* $key] && [dict exists $found mismatch]}
        }]
        lappend best {*}[meltap::study::shortlist $ranked $band_count $meltap::study::targets]
    }
}
set commands {}
foreach key $best {
    lappend commands "cd [list $root] && JOBS=2 tclsh scripts/study_candidate.tcl band $folder/$key > $folder/$key/band.log 2>&1"
}
set saved $jobs
set jobs [expr {max(1, $jobs / 2)}]
dict set cpu band [run_all $commands "band checks"]
set jobs $saved
set banded [dict create]
set windows [dict create]
foreach key $best {
    if {[catch {open $folder/$key/band.tcl} channel]} {
        dict set notes $key "the band check wrote nothing, see $folder/$key/band.log"
        continue
    }
    set record [read $channel]
    close $channel
    dict set banded $key [dict get $record found]
    dict set windows $key [dict get $record window]
}

# Give a candidate's least P1dB over the band check's P1dB corners, with where it stands
proc band_margin {found} {
    set least Inf
    set where ""
    dict for {corner byfrequency} $found {
        if {$corner eq "fast_cold"} {
            continue
        }
        dict for {frequency figures} $byfrequency {
            set value [dict get $figures p1db_dbm]
            if {$value < $least} {
                set least $value
                set where [format "%s, %.1f GHz" $corner [expr {$frequency / 1e9}]]
            }
        }
    }
    list $least $where
}

# Choose of those whose load window the sizing finds open, since the sizing refuses the others,
# first those that hold every binding row and 5 dBm of P1dB, then by the greatest least margin to
# the plan's targets, P1dB included
set choice {}
set margins [dict create]
dict for {key found} $banded {
    set p1db [expr {([lindex [band_margin $found] 0] - $meltap::study::p1db_goal) / $meltap::study::p1db_goal}]
    set margin [expr {min([lindex [meltap::study::least_margin [dict get $table $key] $meltap::study::targets] 0], $p1db)}]
    set holds [expr {min([lindex [meltap::study::least_margin [dict get $table $key]] 0], $p1db) >= 0}]
    dict set margins $key $margin
    if {[dict get $windows $key open]} {
        lappend choice [list $key [expr {$holds + $margin}]]
    }
}
set choice [lmap pair [lsort -real -decreasing -index 1 $choice] {lindex $pair 0}]

# Short one bypass cap_cmim of half A on the chosen candidate, at every corner and crossing
set shorted [dict create]
set chosen [lindex $choice 0]
if {$chosen ne ""} {
    set path $folder/$chosen
    set channel [open $path/driver.spice]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file mkdir $path/shorted/benches
    set channel [open $path/shorted/driver.spice w]
    puts $channel [join [meltap::study::shorted $lines] \n]
    close $channel
    foreach file {op.sp sparam.sp mc.sp .spiceinit match.inc} {
        file copy -force $path/benches/$file $path/shorted/benches/$file
    }
    dict set cpu shorted [run_all [list [simulate_command signoff/driver.toml sparam $path/shorted $path/shorted/driver] \
        [simulate_command signoff/crossings.toml sparam $path/shorted $path/shorted/crossings]] "shorted bypass"]
    foreach config {driver crossings} {
        if {![catch {read_values $path/shorted/$config} found]} {
            dict for {row pairs} $found {
                foreach pair $pairs {
                    dict lappend shorted $row $pair
                }
            }
        }
    }
}

# Give a candidate's area with the bypass, the damping and every other cap_cmim outside the units
proc candidate_area {candidate} {
    global tiles
    set sizing [dict get $candidate sizing]
    set driver [dict get $sizing driver]
    set values [dict get $sizing values]
    set pieces {}
    foreach {role piece} [meltap::driver_schematic::capacitors $driver $values] {
        lassign $piece count farads
        lappend pieces {*}[lrepeat [expr {2 * $count}] $farads]
    }
    meltap::study::area $tiles [dict get $driver units] [dict get $values q1_units] ground [dict get $values bypass] $pieces
}

# Print the screen, then a row of figures for each candidate run fully
puts ""
puts [format "%-40s %8s %8s %12s" screened "K" "mu" "max gain dB"]
dict for {key found} $screen {
    lassign [meltap::study::worst stability_k $found] k
    lassign [meltap::study::worst stability_mu $found] mu
    puts [format "%-40s %8.3f %8.3f %12.2f" $key $k $mu [dict get $gains $key]]
}
proc row_text {key found area} {
    lassign [meltap::study::worst gain $found] gain gain_at
    lassign [meltap::study::worst stability_k $found] k k_at
    lassign [meltap::study::worst stability_mu $found] mu mu_at
    set iq [lindex [meltap::study::worst iq $found] 0]
    set mismatch [expr {[dict exists $found mismatch] ? [format %.2f [lindex [meltap::study::worst mismatch $found] 0]] : "-"}]
    set corners [expr {[dict exists $found mismatch_corners] ? [format %.2f [lindex [meltap::study::worst mismatch_corners $found] 0]] : "-"}]
    set match [dict get $found match]
    format "%-40s %7.2f %-22s %7.3f %-22s %7.3f %-22s %7.2f %6s %6s %6.2f %6.3f %8.0f" $key $gain $gain_at $k $k_at $mu $mu_at \
        $iq $mismatch $corners [dict get $match return_loss] [dict get $match collector_q] $area
}
puts ""
set heading [format "%-40s %7s %-22s %7s %-22s %7s %-22s %7s %6s %6s %6s %6s %8s" candidate "gain dB" where K where mu where \
    "Iq mA" "mc %" "mc c %" "RL dB" "node Q" "area um2"]
puts $heading
dict for {key found} $table {
    puts [row_text $key $found [candidate_area [dict get $candidates $key]]]
}

# Print the band check of the best few, with the gain-change row's estimate at fast_cold
puts ""
puts [format "%-40s %-16s %8s %9s %8s %8s" candidate corner GHz "P1dB dBm" "VCE V" "gain dB"]
dict for {key found} $banded {
    dict for {corner byfrequency} $found {
        dict for {frequency figures} $byfrequency {
            puts [format "%-40s %-16s %8.1f %9.2f %8.3f %8.2f" $key $corner [expr {$frequency / 1e9}] \
                [dict get $figures p1db_dbm] [dict get $figures vce_peak_v] [dict get $figures gain_db]]
        }
    }
    lassign [band_margin $found] least where
    puts [format "%s: least P1dB %.2f dBm at %s, least margin to the targets %.3f" $key $least $where [dict get $margins $key]]
    set window [dict get $windows $key]
    if {[dict get $window open]} {
        puts [format "%s: the sizing's load window is open from %.1f to %.1f ohm" $key [dict get $window low] [dict get $window high]]
    } else {
        puts "$key: the sizing refuses it: [dict get $window message]"
    }
    set cold [dict create]
    foreach {frequency name} {0.9e9 gain_0p9_db 1.9e9 gain_1p9_db 2.4e9 gain_2p4_db} {
        catch {dict set cold $frequency [meltap::study::figure $folder/$key/driver/spec/sparam/fast_cold/run.log $name]}
    }
    if {[dict exists $found fast_cold] && ![catch {meltap::study::headroom [dict map {frequency figures} [dict get $found fast_cold] {dict get $figures p1db_dbm}] $cold} room]} {
        puts [format "%s: gain-change row at fast_cold, the output at %.0f dBm of input lies %.2f dB under P1dB at %.1f GHz, against the %.1f dB it needs" \
            $key $meltap::study::drive_dbm [lindex $room 0] [expr {[lindex $room 1] / 1e9}] $meltap::study::headroom_db]
    } else {
        puts "$key: no estimate of the gain-change row at fast_cold"
    }
}

# Print the chosen candidate with and without its bypass shorted, the refusals and the CPU time
puts ""
puts "chosen on the gain, K, mu and P1dB targets: [join $choice {, }]"
if {$chosen ne "" && [dict size $shorted] > 0} {
    foreach row {stability_k stability_mu} {
        lassign [meltap::study::worst $row [dict get $table $chosen]] clean clean_at
        lassign [meltap::study::worst $row $shorted] short short_at
        puts [format "%s of %s: %.3f at %s, and %.3f at %s with one bypass cap_cmim shorted" $row $chosen $clean $clean_at $short $short_at]
    }
}
dict for {key message} $notes {
    puts "refused: $key: [lindex [split $message \n] 0]"
}
puts "candidates: [dict size $candidates] of the grid screened, [llength $full] run fully, [dict size $banded] band-checked"
dict for {step seconds} $cpu {
    puts [format "CPU time of the %s: %.0f s" $step $seconds]
}
