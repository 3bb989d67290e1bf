# ngspice runs of the project

namespace eval meltap::ngspice {
    # Words of a log line that mean the run went wrong, whatever ngspice's exit code. A singular
    # matrix is not one of them, since the half circuit's operating points warn of one at the diode
    # unit's node before gmin stepping finds them.
    variable errors {error fatal aborted cannot can't unknown {not found} {too small}}

    # Runs at a time in a batch
    variable jobs 2
}

# Give the kit's start-up file, which every run folder gets a copy of
proc meltap::ngspice::spiceinit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
    if {![file readable $path]} {
        error "no file $path, so PDK_ROOT holds no ihp-sg13g2 kit"
    }
    return $path
}

# Tell whether a program is on the PATH, looked up afresh each time since auto_execok keeps
# what it found before
proc meltap::ngspice::on_path {program} {
    foreach directory [split $::env(PATH) :] {
        if {$directory ne "" && [file executable [file join $directory $program]]} {
            return 1
        }
    }
    return 0
}

# Stop with the one message of a failed run, naming its deck and, once there is one, its log
proc meltap::ngspice::fail {folder name reason} {
    set message "ngspice failed on $folder/$name.sp: $reason"
    if {[file exists $folder/$name.log]} {
        append message "; see $folder/$name.log"
    }
    error $message
}

# Write a deck and the kit's start-up file into a run folder, refusing a deck that would run two threads
proc meltap::ngspice::prepare {folder name deck} {
    file mkdir $folder
    foreach suffix {log cpu status status.tmp} {
        file delete -force $folder/$name.$suffix
    }
    set channel [open $folder/$name.sp w]
    puts $channel $deck
    close $channel
    if {![regexp {(?w)^\.control\s*$(.*?)^\.endc\s*$} $deck -> control] || ![regexp {(?n)^\s*set num_threads=1\s*$} $control]} {
        fail $folder $name "the deck has no 'set num_threads=1' in its control section, and ngspice would run two busy threads"
    }
    if {[catch {spiceinit} start]} {
        fail $folder $name $start
    }
    file copy -force $start $folder/.spiceinit
    if {![on_path ngspice]} {
        fail $folder $name "ngspice is not on the PATH"
    }
}

# Start ngspice on a prepared deck, in the background or not
# The shell writes the exit code and the run's CPU times beside the log, so that neither is lost.
# SPICE_USERINIT_DIR points at the run folder, since signoff points it at a start-up file of its own.
proc meltap::ngspice::launch {folder name background} {
    set command [list /bin/sh -c {cd "$1" && { PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$1" OMP_NUM_THREADS=1 ngspice -b "$2.sp" > "$2.log" 2>&1; code=$?; times > "$2.cpu"; echo $code > "$2.status.tmp"; mv "$2.status.tmp" "$2.status"; }} /bin/sh [file normalize $folder] $name]
    if {$background} {
        exec {*}$command &
    } elseif {[catch {exec {*}$command} message]} {
        fail $folder $name "the shell that runs it failed, '$message'"
    }
}

# Tell whether a started run has ended
proc meltap::ngspice::ended {folder name} {
    file exists $folder/$name.status
}

# Judge an ended run and read its figures, each a number printed once as "name = value"
proc meltap::ngspice::finish {folder name figures} {
    variable errors
    if {![file readable $folder/$name.status] || ![file readable $folder/$name.log]} {
        fail $folder $name "the run left no exit code or no log"
    }
    set channel [open $folder/$name.status]
    set code [string trim [read $channel]]
    close $channel
    set channel [open $folder/$name.log]
    set log [read $channel]
    close $channel

    # Scan the log for an error line, with the two lines after one that ends in a colon
    set pattern "(?i)\\m([join $errors |])\\M"
    set lines [split $log \n]
    set first [lsearch -regexp $lines $pattern]
    if {$first >= 0} {
        set line [string trim [lindex $lines $first]]
        if {[string match *: $line]} {
            append line " " [join [lmap next [lrange $lines $first+1 $first+2] {string trim $next}]]
        }
        fail $folder $name "the log says '[string trim $line]'"
    }
    if {$code ne "0"} {
        fail $folder $name "ngspice ended with exit code '$code' and no error line"
    }

    # Read each figure, refusing one that is missing, not a number or printed twice apart
    set values {}
    foreach line $lines {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> figure value]} {
            continue
        }
        set figure [string tolower $figure]
        if {$figure ni $figures} {
            continue
        }
        if {![string is double -strict $value]} {
            fail $folder $name "ngspice printed '$value' for $figure"
        }
        if {[dict exists $values $figure] && [dict get $values $figure] != $value} {
            fail $folder $name "ngspice printed $figure twice, [dict get $values $figure] and $value"
        }
        dict set values $figure $value
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            fail $folder $name "ngspice printed no value for $figure"
        }
    }
    return $values
}

# Run one deck in the foreground and give its figures
proc meltap::ngspice::run {folder name deck {figures {}}} {
    prepare $folder $name $deck
    launch $folder $name 0
    finish $folder $name $figures
}

# Run several decks, a few at a time in the background, and give each folder's figures
# Each run is a folder, a name, a deck and its figures. Every run ends before any is judged.
proc meltap::ngspice::batch {runs} {
    variable jobs
    foreach run $runs {
        lassign $run folder name deck
        prepare $folder $name $deck
    }
    set waiting $runs
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting run]
            lassign $run folder name
            launch $folder $name 1
            lappend running [list $folder $name]
        }
        after 100
        set still {}
        foreach started $running {
            if {![ended {*}$started]} {
                lappend still $started
            }
        }
        set running $still
    }
    set results {}
    foreach run $runs {
        lassign $run folder name - figures
        dict set results $folder [finish $folder $name $figures]
    }
    return $results
}

# Add up the CPU seconds of every run under a folder, from the times that each run's shell wrote
proc meltap::ngspice::cpu_seconds {folder} {
    set total 0.0
    foreach file [glob -nocomplain -directory $folder -type f *.cpu] {
        set channel [open $file]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $lines 1] -> user_minutes user_seconds system_minutes system_seconds]} {
            error "ngspice: cannot read the CPU times in $file"
        }
        set total [expr {$total + 60.0 * $user_minutes + $user_seconds + 60.0 * $system_minutes + $system_seconds}]
    }
    foreach inner [glob -nocomplain -directory $folder -type d *] {
        set total [expr {$total + [cpu_seconds $inner]}]
    }
    return $total
}

package provide meltap::ngspice 0.1
