# One step of the stability study on one candidate

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/sizing.tcl
source $root/lib/meltap/study.tcl

# Stop with a message
proc fail {message} {
    puts stderr "study_candidate.tcl: $message"
    exit 1
}

# Read the step, the candidate's folder and its generated dict
if {[llength $argv] != 2 || [lindex $argv 0] ni {match band}} {
    fail "usage: tclsh scripts/study_candidate.tcl match|band FOLDER"
}
lassign $argv step folder
set folder [file normalize $folder]
if {[catch {source $folder/sized.tcl} message] || ![info exists meltap::sized::driver]} {
    fail "cannot read the candidate's dict $folder/sized.tcl: $message"
}
set sizing $meltap::sized::driver
if {[info exists env(JOBS)]} {
    set meltap::ngspice::jobs $env(JOBS)
}
meltap::sizing::take_widths [dict get $sizing widths]

# Size the candidate's own match and write its include beside the benches
if {$step eq "match"} {
    puts "study_candidate.tcl: [file tail $folder], match"
    if {[catch {meltap::sizing::match $sizing $folder/match} sized]} {
        fail $sized
    }
    set match [dict get $sized match]
    set channel [open $folder/benches/match.inc w]
    puts $channel [meltap::sizing::include_text $match "the study's candidate [file tail $folder]"]
    close $channel
    set channel [open $folder/match.tcl w]
    puts $channel [list collector_q [dict get $match collector_q] \
        return_loss [tcl::mathfunc::min {*}[dict values [dict get $match input return_loss]]] \
        output_deviation [dict get $match output deviation]]
    close $channel
    exit 0
}

# Search the load window at the specification's limits as the sizing does, and keep its refusal
puts "study_candidate.tcl: [file tail $folder], load window"
if {[catch {meltap::sizing::load $sizing $folder/window} windowed]} {
    set window [dict create open 0 message $windowed]
} else {
    set limits [dict get $windowed transient limits]
    set window [dict create open 1 low [dict get $limits low] high [dict get $limits high] load [dict get $windowed values load]]

    # Match the window's own load, which the sizing refuses where the ladder leaves the window
    if {[catch {meltap::sizing::match $windowed $folder/window_match} message]} {
        set window [dict create open 0 message $message]
    }
}

# Run the band check through the candidate's own output ladder at the study's pairs
puts "study_candidate.tcl: [file tail $folder], band check"
set channel [open $folder/benches/match.inc]
set include [read $channel]
close $channel
set driver [dict get $sizing driver]
set values [dict get $sizing values]
set load [dict get $values load]
set estimates [dict map {name loads} [dict get $sizing transient chosen] {dict get $loads $load p1db_dbm}]
set pairs {}
foreach name $meltap::study::band_corners {
    foreach frequency $meltap::sizing::check_frequencies {
        lappend pairs [list $name $frequency]
    }
}
if {[catch {meltap::band_check::search $driver $values $include $estimates $pairs $folder/band} found]} {
    fail $found
}
set brief [dict map {name byfrequency} $found {
    dict map {frequency figures} $byfrequency {
        dict filter $figures key p1db_dbm vce_peak_v gain_db runs
    }
}]
set channel [open $folder/band.tcl w]
puts $channel [list found $brief window $window cpu [meltap::ngspice::cpu_seconds $folder/band]]
close $channel
