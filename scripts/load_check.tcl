# Held-drive load check of one half, by hand at chosen corners and loads

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/sizing.tcl
source $root/lib/meltap/driver.tcl

# Stop with a message
proc fail {message} {
    puts stderr "load_check.tcl: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh scripts/load_check.tcl FOLDER CORNER\[,CORNER...\] LOAD... (ohm per collector)"
}
set loads [lassign $argv folder names]
set names [split $names ,]
foreach load $loads {
    if {![string is double -strict $load] || $load <= 0} {
        fail "load '$load' is not a positive number of ohms"
    }
}
if {[info exists env(JOBS)]} {
    set meltap::ngspice::jobs $env(JOBS)
}

# Size the block of the released dict
if {[catch {meltap::sizing::size $meltap::driver::driver $folder/sizing} sizing]} {
    fail $sizing
}
set driver [dict get $sizing driver]
set values [dict get $sizing values]
set swings [dict map {name result} [dict get $sizing corners] {dict get $result swing}]

# Search P1dB at every corner and load
set pairs {}
foreach name $names {
    if {![dict exists $swings $name]} {
        fail "'$name' is not a corner ([join [dict keys $swings] {, }])"
    }
    foreach load $loads {
        lappend pairs [list $name $load]
    }
}
if {[catch {meltap::load_check::search $driver $values $swings $pairs $folder/runs} found]} {
    fail $found
}

# Print every level, then P1dB and the peak VCE of each device at it
dict for {name byload} $found {
    dict for {load figures} $byload {
        set estimate [meltap::sizing::large_signal [dict get $swings $name] $load]
        puts ""
        puts [format "%s, %.1f ohm per collector, small-signal gain %.2f dB" $name $load [dict get $figures gain_db]]
        puts [format "%10s %10s %10s %10s %10s %10s %10s %10s" "drive V" "output V" "compr. dB" "Q0 VCE" "Q1 VCE" "Q2 VCE" "Q2 least" "diode"]
        foreach level [dict get $figures table] {
            puts [format "%10.4f %10.4f %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f" [dict get $level amplitude] \
                [dict get $level output_v] [dict get $level compression_db] [dict get $level vce_q0_v] \
                [dict get $level vce_q1_v] [dict get $level vce_q2_v] [dict get $level vce_q2_least_v] [dict get $level vce_diode_v]]
        }
        puts [format "load_check: %s at %.1f ohm: P1dB %.2f dBm (estimate %.2f dBm), peak VCE at P1dB %.3f V of Q0 (estimate %.3f V), %.3f V of Q1, %.3f V of Q2, %.3f V of the diode unit" \
            $name $load [dict get $figures p1db_dbm] [dict get $estimate p1db_dbm] [dict get $figures vce_q0_v] \
            [dict get $estimate vce_peak] [dict get $figures vce_q1_v] [dict get $figures vce_q2_v] [dict get $figures vce_diode_v]]
    }
}
puts [format "load_check: %.1f CPU-seconds of ngspice" [meltap::ngspice::cpu_seconds $folder]]
