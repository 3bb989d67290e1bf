# Held-drive transients of one half, against the load window's estimate

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/sizing.tcl
source $root/lib/meltap/driver.tcl

# Stop with a message
proc fail {message} {
    puts stderr "load_check.tcl: $message"
    exit 1
}

if {[llength $argv] < 4} {
    fail "usage: tclsh scripts/load_check.tcl FOLDER CORNER LOAD AMPLITUDE... (volts at the source)"
}
set amplitudes [lassign $argv folder name load]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set frequency 0.9e9

# Size the block of the released dict
if {[catch {meltap::sizing::size $meltap::driver::driver $folder/sizing} sizing]} {
    fail $sizing
}
set driver [dict get $sizing driver]
set values [dict get $sizing values]

# Settle for five time constants of R1 and C1, then keep ten cycles
set settle [expr {5.0 * [dict get $values r1] * [dict get $values c1]}]
set period [expr {1.0 / $frequency}]
set stop [expr {$settle + 10.0 * $period}]
puts [format "load_check: %s, %.1f ohm per collector, %.1f ns of settling, %d drive levels, %d at a time" \
    $name $load [expr {$settle * 1e9}] [llength $amplitudes] $jobs]

# Write one deck for each drive level: the testbench's ideal choke, load, bias bypass and DC block
foreach amplitude $amplitudes {
    set lines [meltap::sizing::head $driver $name "MELTAP load check, one half at $name, $load ohm, $amplitude V (written by scripts/load_check.tcl)"]
    lappend lines {*}[meltap::sizing::loaded_netlist $driver $values $load]
    lappend lines "C1 x 0 [dict get $values c1]" "Cblock drive b0 [dict get $values block]" \
        "Rsource source drive 10" "Vsource source 0 dc 0 sin(0 $amplitude $frequency)" \
        ".option reltol=1e-4" ".control" \
        [format "tran %.4g %.6g 0" [expr {$period / 100.0}] $stop] \
        "let vce = v(c0) - v(xq0_1.ei)" \
        [format "meas tran vce_peak_v max vce from=%.6g to=%.6g" [expr {$stop - 10.0 * $period}] $stop] \
        [format "meas tran q0_average_ma avg i(vq0) from=%.6g to=%.6g" [expr {$stop - 10.0 * $period}] $stop] \
        "let q0_average_ma = 1000 * q0_average_ma" "print q0_average_ma" \
        "fourier $frequency v(load)" \
        ".endc" ".end"
    meltap::sizing::prepare $folder/$amplitude [join $lines \n]
    file delete $folder/$amplitude/failed
}

# Run the decks, a few at a time
set queue $amplitudes
while {[llength $queue]} {
    set batch [lrange $queue 0 [expr {$jobs - 1}]]
    set queue [lrange $queue $jobs end]
    set script ""
    foreach amplitude $batch {
        append script "(cd [list $folder/$amplitude] && ngspice -b deck.sp > run.log 2>&1 || echo failed > failed) & "
    }
    append script "wait"
    puts "load_check: running [join $batch {, }] V"
    exec sh -c $script
    foreach amplitude $batch {
        if {[file exists $folder/$amplitude/failed]} {
            fail "ngspice failed in $folder/$amplitude"
        }
    }
}

# Read the fundamental from ngspice's Fourier table and the measured figures
set rows {}
foreach amplitude $amplitudes {
    set channel [open $folder/$amplitude/run.log]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -glob $lines "Fourier analysis for v(load)*"]
    set output ""
    foreach line [lrange $lines $start [expr {$start + 8}]] {
        if {$start >= 0 && [regexp {^\s*1\s+\S+\s+(\S+)\s} $line -> output]} {
            break
        }
    }
    if {![string is double -strict $output] || $output eq ""} {
        fail "no fundamental in $folder/$amplitude/run.log"
    }
    set measured [meltap::sizing::figures $folder/$amplitude {vce_peak_v q0_average_ma}]
    lappend rows [list $amplitude $output [dict get $measured vce_peak_v] [dict get $measured q0_average_ma]]
}

# Print gain against the smallest drive, output power of both halves and the peak VCE
set reference [expr {[lindex $rows 0 1] / [lindex $rows 0 0]}]
puts [format "%10s %10s %10s %10s %10s %10s" "drive V" "output V" "gain dB" "Pout dBm" "VCE pk V" "Q0 avg mA"]
set previous ""
set p1db ""
foreach row $rows {
    lassign $row amplitude output vce average
    set compression [expr {20.0 * log10($output / $amplitude / $reference)}]
    set power [expr {10.0 * log10($output * $output / $load / 1e-3)}]
    puts [format "%10.4f %10.4f %10.3f %10.2f %10.3f %10.3f" $amplitude $output $compression $power $vce $average]

    # Interpolate the output power and peak VCE at 1 dB of compression
    if {$previous ne "" && $p1db eq "" && $compression <= -1.0} {
        lassign $previous last_compression last_power last_vce
        set fraction [expr {(-1.0 - $last_compression) / ($compression - $last_compression)}]
        set p1db [expr {$last_power + $fraction * ($power - $last_power)}]
        set vce_p1db [expr {$last_vce + $fraction * ($vce - $last_vce)}]
    }
    set previous [list $compression $power $vce]
}
if {$p1db eq ""} {
    fail "the drive levels never reach 1 dB of compression"
}
puts [format "load_check: %s at %.1f ohm: P1dB %.2f dBm, peak VCE %.3f V at P1dB" $name $load $p1db $vce_p1db]
