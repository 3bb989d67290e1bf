# MELTAP unit tests

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set missed 0
set failures {}
set ran {}

# Read the listed misses, which are reported but do not fail the run
set misses {}
if {[file readable $root/tests/misses.txt]} {
    set channel [open $root/tests/misses.txt]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s].*?)\s*$} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

# Run one case; expect is "ok" or "error" followed by a pattern that the message must match
proc test {name body expect {pattern *}} {
    global passed failed missed failures misses ran
    lappend ran $name
    set code [catch {uplevel #0 $body} result]
    switch -- $expect {
        ok {
            set good [expr {$code == 0}]
            set why "raised: $result"
        }
        error {
            set good [expr {$code == 1 && [string match -nocase $pattern $result]}]
            set why [expr {$code ? "message '$result' does not match '$pattern'" : "passed, but must fail"}]
        }
        default {
            error "test $name: expect ok or error, not $expect"
        }
    }
    if {$good && $name in $misses} {
        incr failed
        lappend failures $name
        puts "  FAIL $name: passes now, so take it off tests/misses.txt"
    } elseif {$good} {
        incr passed
        puts "  pass $name"
    } elseif {$name in $misses} {
        incr missed
        puts "  miss $name (listed in tests/misses.txt): $why"
    } else {
        incr failed
        lappend failures $name
        puts "  FAIL $name: $why"
    }
}

# Compare a number with a hand value
proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$value is not within $tolerance of $expected"
    }
    return $value
}

# Run every test file
foreach file [lsort [glob -directory $root/tests test_*.tcl]] {
    puts "[file tail $file]"
    source $file
}

# Keep the list of misses true
foreach name $misses {
    if {$name ni $ran} {
        incr failed
        lappend failures $name
        puts "  FAIL $name: listed in tests/misses.txt but no such case ran"
    }
}
puts ""
if {$failures ne ""} {
    puts "failed: [join $failures {, }]"
}
if {$missed} {
    puts "listed misses: $missed"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
