# Large-signal and start-up study of the driver's candidates

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/driver_schematic.tcl
source $root/lib/meltap/study.tcl
source $root/lib/meltap/driver.tcl

# Stop with a message
proc fail {message} {
    puts stderr "large_signal_study.tcl: $message"
    exit 1
}

# Candidates as changes to the released dict: the stability study's two, then the attempts on
# the levers of the load line. A change of the bias sizes the bias again, with R1's width where
# one straight rppd of 5 um cannot hold it and the sizing's Iq target and floor where they move.
set candidates {
    released      {}
    bypass_4      {network {bypass_factor 4 termination 50}}
    feedback_1000 {network {feedback 1000}}
    feedback_400  {network {feedback 400}}
    drop_0p40     {bias {drop 0.40}}
    iq_24p9       {bias {} iq_target 24.9e-3 iq_floor 24.7e-3}
    ratio_16      {bias {units 64 ratio 16} r1_width 3.0}
    rsil_0p15     {bias {r1_rsil_share 0.15}}
    rsil_0p25     {bias {r1_rsil_share 0.25}}
    rsil_0p35     {bias {r1_rsil_share 0.35}}
}

# Corners of each run: the locked three, and the crossings that bound P1dB, the peak VCE and start-up
set pcomp_crossings slow_cold_low,fast_hot_low,fast_hot_high
set startup_crossings slow_cold_low,fast_hot_high

# Read the folder, the generated dict and the candidates asked for
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/large_signal_study.tcl FOLDER GENERATED_DICT \[table | CANDIDATE...\]"
}
set folder [file normalize [lindex $argv 0]]
if {[catch {source [lindex $argv 1]} message] || ![info exists meltap::sized::driver]} {
    fail "cannot read the generated dict [lindex $argv 1]: $message"
}
set released $meltap::sized::driver
set released_widths $meltap::sizing::widths
set asked [lrange $argv 2 end]
set table_only [expr {$asked eq "table"}]
if {$asked eq "" || $table_only} {
    set asked [dict keys $candidates]
}
foreach name $asked {
    if {![dict exists $candidates $name]} {
        fail "'$name' is not a candidate ([join [dict keys $candidates] {, }])"
    }
}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set meltap::ngspice::jobs 1

# Run commands in the study's folder, and write signoff sim's commands from the project's root
proc run_all {commands title} {
    global jobs folder
    meltap::study::run_all $commands $title $folder/scripts/[string map {" " _} $title] $jobs
}
proc simulate_command {args} {
    global root
    meltap::study::simulate_command $root {*}$args
}

# Size a candidate from the released dict and write its dict and benches
proc write_candidate {name change} {
    global root released released_widths folder
    set path $folder/$name
    file delete -force $path
    file mkdir $path/benches
    set sizing $released
    set widths $released_widths
    set change [dict merge {network {}} $change]
    set driver [dict merge [dict get $sizing driver] [dict get $change network]]
    if {[dict exists $change bias]} {
        set driver [dict merge $driver [dict get $change bias]]
    }
    if {[dict exists $change r1_width]} {
        dict set widths r1 [dict get $change r1_width]
    }
    meltap::sizing::take_widths $widths

    # Size the bias again where it moves, at the released load
    if {[dict exists $change bias]} {
        set saved $meltap::sizing::iq_target
        set floor $meltap::sizing::iq_floor
        if {[dict exists $change iq_target]} {
            set meltap::sizing::iq_target [dict get $change iq_target]
            set meltap::sizing::iq_floor [dict get $change iq_floor]
        }
        puts "large_signal_study.tcl: $name, sizing the bias"
        set code [catch {meltap::sizing::size $driver $path/sizing} sized]
        set meltap::sizing::iq_target $saved
        set meltap::sizing::iq_floor $floor
        if {$code} {
            error $sized
        }
        dict set sized values load [dict get $released values load]
        foreach key {match transient band} {
            dict set sized $key [dict get $released $key]
        }
        set sizing $sized
    }
    set driver [meltap::sizing::check $driver]
    dict set sizing driver $driver
    dict set sizing values feedback_capacitor [meltap::sizing::feedback_capacitor [dict get $driver feedback]]
    dict set sizing values bypass [expr {[dict get $driver bypass_factor] * [dict get $sizing values bypass_rule]}]
    dict set sizing widths $widths

    set channel [open $path/sized.tcl w]
    puts $channel "namespace eval meltap::sized \{\n    variable driver [list $sizing]\n\}"
    close $channel
    foreach file {op.sp sparam.sp mc.sp pcomp.sp startup.sp .spiceinit} {
        file copy -force $root/benches/$file $path/benches/$file
    }

    # Name a 64-unit candidate's unit vectors in its copy of pcomp
    set units [dict get $driver units]
    set replicas [expr {$units / [dict get $driver ratio]}]
    set channel [open $path/benches/pcomp.sp]
    set text [read $channel]
    close $channel
    set text [string map [list "set q0 = 32" "set q0 = $units" "set q1 = 4" "set q1 = $replicas"] $text]
    set channel [open $path/benches/pcomp.sp w]
    puts -nonewline $channel $text
    close $channel
}

# Read a candidate's generated dict
proc source_sized {file} {
    namespace eval ::meltap::sized {}
    source $file
    return $meltap::sized::driver
}

# Read every figure that a run's logs print, as bench, corner and frequency to name and value
proc read_logs {out} {
    set figures [dict create]
    foreach log [glob -nocomplain $out/spec/*/*/run.log] {
        set bench [file tail [file dirname [file dirname $log]]]
        set where [file tail [file dirname $log]]
        dict set figures $bench $where [meltap::study::printed $log]
    }
    return $figures
}

# Take the candidates that have run, for the table alone
if {$table_only} {
    set ready [lmap name $asked {expr {[file exists $folder/$name/driver/spec/values.csv] ? $name : [continue]}}]
} else {
    # Write and netlist each candidate, then size its own match
    set commands {}
    foreach name $asked {
        if {[catch {write_candidate $name [dict get $candidates $name]} message]} {
            puts "large_signal_study.tcl: $name refused: $message"
            continue
        }
        set path $folder/$name
        if {[catch {exec tclsh $root/scripts/driver_schematic.tcl $path/sized.tcl $path/driver.spice > $path/netlist.log 2>@1}]} {
            puts "large_signal_study.tcl: $name has no netlist, see $path/netlist.log"
            continue
        }
        lappend commands "cd [list $root] && JOBS=1 tclsh scripts/study_candidate.tcl match $path > $path/match.log 2>&1"
    }
    set cpu [dict create prepare [run_all $commands "netlists and matches"]]

    # Run op, sparam, pcomp and startup at the locked corners and the crossings, and mc at the locked corners
    set commands {}
    set ready {}
    foreach name $asked {
        set path $folder/$name
        if {![file exists $path/match.tcl]} {
            puts "large_signal_study.tcl: $name has no match, see $path/match.log"
            continue
        }
        lappend ready $name
        lappend commands [simulate_command signoff/driver.toml {op sparam pcomp startup} $path $path/driver] \
            [simulate_command signoff/crossings.toml {op sparam} $path $path/crossings] \
            [simulate_command signoff/crossings.toml pcomp $path $path/crossings_pcomp --corner $pcomp_crossings] \
            [simulate_command signoff/crossings.toml startup $path $path/crossings_startup --corner $startup_crossings] \
            [simulate_command signoff/driver.toml mc $path $path/mc]
    }
    if {$ready eq ""} {
        fail "no candidate is ready to run"
    }
    dict set cpu runs [run_all $commands "benches"]
}

# Gather each candidate's figures and write them beside its runs
foreach name $ready {
    set figures [dict create]
    foreach out {driver crossings crossings_pcomp crossings_startup} {
        dict for {bench runs} [read_logs $folder/$name/$out] {
            dict for {where found} $runs {
                dict set figures $bench $where $found
            }
        }
    }
    set mismatch [meltap::study::values $folder/$name/mc/spec/values.csv]
    foreach row {mismatch mismatch_corners} {
        dict set figures $row [dict get $mismatch $row]
    }
    set channel [open $folder/$name/match.tcl]
    set matched [read $channel]
    close $channel
    set channel [open $folder/$name/figures.tcl w]
    puts $channel [dict create figures $figures match $matched driver [dict get [source_sized $folder/$name/sized.tcl] driver]]
    close $channel
}
if {!$table_only} {
    puts "large_signal_study.tcl: CPU seconds [dict get $cpu prepare] preparing and [dict get $cpu runs] in the benches"
}

# Give the least or greatest of a figure over a bench's runs, with where it stands
proc extreme {figures bench name sense} {
    set best ""
    dict for {where found} [dict get $figures $bench] {
        if {![dict exists $found $name]} {
            continue
        }
        set value [dict get $found $name]
        if {$best eq "" || ($sense eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $where]
        }
    }
    if {$best eq ""} {
        error "no run of $bench prints $name"
    }
    return $best
}

# Print the table of the worst figures of every candidate that has run
set gathered {}
foreach name [dict keys $candidates] {
    if {[file exists $folder/$name/figures.tcl]} {
        set channel [open $folder/$name/figures.tcl]
        lappend gathered $name [read $channel]
        close $channel
    }
}
set lines {}
foreach {name entry} $gathered {
    set figures [dict get $entry figures]
    lappend lines "$name"
    foreach {bench figure sense} {
        pcomp p1db_dbm least pcomp vce_peak_v greatest pcomp hd2_dbc greatest pcomp pae_pct least
        pcomp am_am_db greatest pcomp gain_small least pcomp vce_q2_largest_v greatest pcomp vce_q2_least_v least
        startup t_on_ns greatest startup i_off_ua greatest startup i_tail_ua greatest
        sparam gain_min_db least sparam k_min least sparam mu_min least op iq_ma greatest
    } {
        if {[catch {extreme $figures $bench $figure $sense} found]} {
            lappend lines [format "    %-18s %s" $figure $found]
        } else {
            lappend lines [format "    %-18s %10.4g  %s" $figure {*}$found]
        }
    }
    foreach row {mismatch mismatch_corners} {
        foreach pair [dict get $figures $row] {
            lappend lines [format "    %-18s %10.4g  %s" $row [lindex $pair 1] [lindex $pair 0]]
        }
    }
}
set channel [open $folder/table.txt w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
