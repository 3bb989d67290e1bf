# Shared helpers of the project's scripts: messages, whole files and ngspice's raw operating point

namespace eval meltap::script {
    namespace export fail say slurp write_text read_raw
    variable name script
}

# Stop with a message, named by the script that runs
proc meltap::script::fail {message} {
    variable name
    puts stderr "$name: FAIL, $message"
    exit 1
}

# Report progress
proc meltap::script::say {message} {
    variable name
    puts stderr "$name: $message"
}

# Read a whole file
proc meltap::script::slurp {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc meltap::script::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read an ASCII raw file of one operating point into a dict of name and value, names in lower
# case as ngspice folds them
proc meltap::script::read_raw {path} {
    set count ""
    set points ""
    set names {}
    set values {}
    set section header
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- $section {
            header {
                regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
                regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
                if {[string trim $line] eq "Variables:"} {
                    set section variables
                } elseif {[string trim $line] eq "Values:"} {
                    fail "$path has values before its variables"
                }
            }
            variables {
                if {[string trim $line] eq "Values:"} {
                    set section values
                } elseif {[regexp {^\s*\d+\s+(\S+)\s+\S+\s*$} $line -> name]} {
                    lappend names [string tolower $name]
                } else {
                    fail "$path: unparsed variable line '$line'"
                }
            }
            values {
                set words [regexp -all -inline {\S+} $line]
                set value [lindex $words end]
                if {[llength $words] > 2 || ![string is double -strict $value]} {
                    fail "$path: unparsed value line '$line'"
                }
                lappend values $value
            }
        }
    }
    if {$section ne "values"} {
        fail "$path has no Values section"
    }
    if {$points ne "1"} {
        fail "$path holds '$points' points, not the one of an operating point"
    }
    if {$count eq "" || [llength $names] != $count || [llength $values] != $count} {
        fail "$path names '$count' variables, lists [llength $names] and gives [llength $values] values"
    }
    set raw [dict create]
    foreach name $names value $values {
        dict set raw $name $value
    }
    return $raw
}
