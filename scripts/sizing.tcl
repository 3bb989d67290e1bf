# Sizing of the driver

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/meltap/sizing.tcl
source $root/lib/meltap/driver.tcl

# Stop with a message
proc fail {message} {
    puts stderr "sizing.tcl: $message"
    exit 1
}

# Read the dict, from a file when one is given
if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh scripts/sizing.tcl FOLDER \[DICT_FILE\]"
}
lassign $argv folder source
if {$source eq ""} {
    set driver $meltap::driver::driver
    set origin lib/meltap/driver.tcl
} else {
    if {[catch {open $source} channel]} {
        fail "cannot read the dict file $source"
    }
    set driver [regsub -all -line {^\s*#.*$} [read $channel] {}]
    close $channel
    set origin $source
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on the PATH"
}
if {[info exists env(JOBS)]} {
    if {![string is integer -strict $env(JOBS)] || $env(JOBS) < 1} {
        fail "JOBS is '$env(JOBS)'; give a whole number of ngspice runs at a time"
    }
    set meltap::ngspice::jobs $env(JOBS)
}

# Size the block
puts "sizing: driver dict from $origin"
if {[catch {meltap::sizing::size $driver $folder/runs} sizing]} {
    fail $sizing
}
set power_min [meltap::sizing::power_min]

# Print the table of every corner, with the loads that each would allow
puts ""
puts [format "%-24s %7s %7s %6s %7s %7s %6s %10s %10s" corner "Q0 mA" "Iq mA" "X V" "Q1 VCE" "Q2 VCE" factor "P1dB load" "VCE load"]
dict for {name result} [dict get $sizing corners] {
    lassign [meltap::sizing::corner_bounds [dict get $result swing] $power_min $meltap::sizing::vce_peak_target] power vce
    puts [format "%-24s %7.3f %7.3f %6.3f %7.3f %7.3f %6.3f %10s %10s" $name \
        [dict get $result q0_ma] [dict get $result iq_ma] [dict get $result x_v] \
        [dict get $result vce_q1_v] [dict get $result vce_q2_v] [dict get $result swing factor] \
        [expr {$power eq "" ? "none" : [format ">= %.1f" $power]}] [expr {$vce eq "" ? "any" : [format "<= %.1f" $vce]}]]
}
set values [dict get $sizing values]
set block [dict get $sizing driver]
puts ""
puts [format "Q0 %d units, Q1 %d units, Q0 target %.3f mA per half at typical, ballast drop %.3f V" \
    [dict get $block units] [dict get $values q1_units] [expr {[dict get $values target] * 1e3}] [dict get $block drop]]
puts [format "R1 %.1f ohm (equation (3) gave %.1f ohm), R2 %.1f ohm, R3 %.1f ohm, Q1 collector %.1f ohm, Q2 feed %.0f ohm" \
    [dict get $values r1] [dict get $values r1_equation] [dict get $values r2] [dict get $values r3] [dict get $values collector] [dict get $values q2_feed]]
puts [format "ballast %.1f ohm and bypass %.3f pF per unit, %g times the first rule's %.3f pF, C1 %.2f pF, DC block %.2f pF, feedback %.0f ohm with %.3f pF" \
    [dict get $values ballast] [expr {[dict get $values bypass] * 1e12}] [dict get $block bypass_factor] \
    [expr {[dict get $values bypass_rule] * 1e12}] [expr {[dict get $values c1] * 1e12}] \
    [expr {[dict get $values block] * 1e12}] [dict get $block feedback] [expr {[dict get $values feedback_capacitor] * 1e12}]]
puts [format "stability network: %.1f ohm from each input to vss, base-feed damping %s, collector damping %s" \
    [dict get $block termination] [meltap::sizing::branch_text $block feed_damping] [meltap::sizing::branch_text $block collector_damping]]
puts [format "P1dB load: least load for %.1f dBm; VCE load: greatest load for a peak VCE of %.1f V" \
    [expr {$meltap::sizing::p1db_min_dbm + $meltap::sizing::p1db_margin_db}] $meltap::sizing::vce_peak_target]

# Pick the load from the transients, match it over the band, refusing an empty window, and check both halves
puts ""
foreach step {load match} {
    if {[catch {meltap::sizing::$step $sizing $folder/runs} sizing]} {
        fail $sizing
    }
}
set include [meltap::sizing::include_text [dict get $sizing match] $origin]
if {[catch {meltap::sizing::band $sizing $include $folder/runs/band} checked]} {
    fail $checked
}
lassign $checked sizing band_found
dict with sizing {}

# Print every transient, the chosen load at each bounding corner and the estimate there
puts ""
puts [format "%-16s %8s %8s %8s %8s %8s %8s %10s" corner "load" "P1dB dBm" "Q0 VCE" "Q1 VCE" "Q2 VCE" "diode" "Q2 largest"]
foreach {title found} [list transients [dict get $transient found] chosen [dict get $transient chosen]] {
    dict for {name loads} $found {
        foreach load [lsort -real [dict keys $loads]] {
            set figures [dict get $loads $load]
            puts [format "%-16s %8.1f %8.2f %8.3f %8.3f %8.3f %8.3f %4.2f-%4.2f" $name $load [dict get $figures p1db_dbm] \
                [dict get $figures vce_q0_v] [dict get $figures vce_q1_v] [dict get $figures vce_q2_v] [dict get $figures vce_diode_v] \
                [dict get $figures largest_q2_least_v] [dict get $figures largest_q2_v]]
        }
    }
}
set load [dict get $values load]
puts ""
puts [format "%-16s %12s %12s %12s %12s" corner "P1dB est." "P1dB tran." "VCE est." "VCE tran."]
foreach name [concat $meltap::sizing::power_corners $meltap::sizing::vce_corners] {
    set figures [dict get $transient chosen $name $load]
    puts [format "%-16s %12.2f %12.2f %12.3f %12.3f" $name [dict get $corners $name p1db_dbm] [dict get $figures p1db_dbm] \
        [dict get $corners $name vce_peak_v] [dict get $figures vce_q0_v]]
}
set limits [dict get $transient limits]
set margins [dict get $transient margins]
puts ""
puts [format "load window at the limits %.1f ohm (%s) to %.1f ohm (%s), at the margins %s, load %.1f ohm per collector" \
    [dict get $limits low] [expr {[dict get $limits low_corner] eq "" ? "open" : [dict get $limits low_corner]}] \
    [dict get $limits high] [expr {[dict get $limits high_corner] eq "" ? "open" : [dict get $limits high_corner]}] \
    [expr {[dict get $margins open] ? [format "%.1f to %.1f ohm" [dict get $margins low] [dict get $margins high]] : "empty"}] $load]
foreach miss [dict get $transient unmet] {
    lassign $miss name figure value target by
    if {$figure eq "p1db_dbm"} {
        puts [format "margin unmet: P1dB at %s is %.2f dBm, %.2f dB under the plan's %.1f dBm" $name $value $by $target]
    } else {
        puts [format "margin unmet: the peak VCE at %s is %.3f V, %.3f V over the plan's %.1f V" $name $value $by $target]
    }
}

# Print the ladders, the load per collector and the input's return loss
puts ""
puts [format "match: constant-Q limit %.3f at %.4g GHz, collector of one half %.3f pF and %.2f mS at the centre, wiring %.3f pF, node Q %.3f at the load" \
    [dict get $match q] [expr {[dict get $match centre] / 1e9}] [expr {[dict get $match collector_c] * 1e12}] \
    [expr {[dict get $match collector_g] * 1e3}] [expr {[dict get $match wiring] * 1e12}] [dict get $match collector_q]]
if {[dict get $block collector_damping] > 0} {
    puts [format "match: the collector's damping branch alone holds %.3f pF and %.2f mS at the centre" \
        [expr {[dict get $match damping_c] * 1e12}] [expr {[dict get $match damping_g] * 1e3}]]
}
foreach side {output input} {
    set ladder [dict get $match $side]
    puts [format "%s ladder: %s, node Q at most %.3f, last shunt %.3f pF of which the device holds %.3f pF" $side \
        [join [lmap element [dict get $ladder elements] {
            lassign $element kind value
            format "%s %.3f%s" $kind [expr {$kind eq "L" ? $value * 1e9 : $value * 1e12}] [expr {$kind eq "L" ? "n" : "p"}]
        }] ", "] [dict get $ladder node_q] [expr {[lindex [dict get $ladder elements] end 1] * 1e12}] [expr {[dict get $ladder absorbed] * 1e12}]]
}
puts [format "output ladder: worst deviation %.3f over the band, in series and parallel resistance about %.1f ohm per collector" \
    [dict get $match output deviation] $load]
set network [meltap::sizing::placed [dict get $match output]]
puts [format "%-10s %22s %10s %10s %22s" frequency "load per collector" series parallel "network alone"]
foreach {frequency value} [dict get $match output loads] {
    set impedance [math::complexnumbers::complex {*}$value]
    lassign [meltap::ladder::series_parallel $impedance] series parallel
    set alone [math::complexnumbers::/ [meltap::ladder::impedance $network $meltap::sizing::port $frequency] {2.0 0.0}]
    puts [format "%-10s %22s %10.1f %10.1f %22s" [format "%.1f GHz" [expr {$frequency / 1e9}]] [meltap::sizing::complex_text $impedance] \
        $series $parallel [meltap::sizing::complex_text $alone]]
}
set losses [dict get $match input return_loss]
puts [format "input ladder: both inputs %.1f ohm in parallel with %.3f pF at the centre; return loss %s; least %.2f dB over the band" \
    [dict get $match input parallel] [expr {[dict get $match input absorbed] * 1e12}] \
    [join [lmap frequency $meltap::sizing::check_frequencies {
        set nearest [lindex [lsort -real -index 1 [lmap {f value} $losses {list $value [expr {abs($f - $frequency)}]}]] 0 0]
        format "%.2f dB at %.1f GHz" $nearest [expr {$frequency / 1e9}]
    }] ", "] [tcl::mathfunc::min {*}[dict values $losses]]]

# Print the band check of both halves at each corner and frequency
puts ""
puts [format "%-16s %8s %9s %8s %8s %8s %8s %8s %9s %6s" corner GHz "P1dB dBm" "Q0 VCE" "Q1 VCE" "Q2 VCE" diode "HD2 dBc" "gain dB" runs]
dict for {name byfrequency} $band_found {
    dict for {frequency figures} $byfrequency {
        puts [format "%-16s %8.1f %9.2f %8.3f %8.3f %8.3f %8.3f %8.1f %9.2f %6d" $name [expr {$frequency / 1e9}] \
            [dict get $figures p1db_dbm] [dict get $figures vce_q0_v] [dict get $figures vce_q1_v] [dict get $figures vce_q2_v] \
            [dict get $figures vce_diode_v] [dict get $figures hd2_dbc] [dict get $figures gain_db] [dict get $figures runs]]
    }
}
foreach miss [dict get $sizing band unmet] {
    lassign $miss name frequency figure value goal limit
    set what [expr {$limit ? "the specification's" : "the plan's"}]
    if {$figure eq "p1db_dbm"} {
        puts [format "band %s unmet: P1dB at %s and %.1f GHz is %.2f dBm, under %s %.1f dBm" \
            [expr {$limit ? "limit" : "margin"}] $name [expr {$frequency / 1e9}] $value $what $goal]
    } else {
        puts [format "band %s unmet: the peak VCE at %s and %.1f GHz is %.3f V, over %s %.1f V" \
            [expr {$limit ? "limit" : "margin"}] $name [expr {$frequency / 1e9}] $value $what $goal]
    }
}
puts [format "band check: %.1f CPU-seconds of ngspice" [dict get $sizing band cpu]]
if {[catch {meltap::ngspice::cpu_seconds $folder/runs} cpu]} {
    fail $cpu
}
puts [format "sizing: %.1f CPU-seconds of ngspice" $cpu]

# Write the generated dict and the match include
file mkdir $folder
foreach {file text} [list driver.tcl [meltap::sizing::dict_text $sizing $origin] match.inc $include] {
    set channel [open $folder/$file w]
    puts $channel $text
    close $channel
}
puts "sizing: wrote $folder/driver.tcl and $folder/match.inc"
