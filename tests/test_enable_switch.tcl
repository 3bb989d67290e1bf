# Enable switch dict refusals, netlist, bench and on-resistance

source $root/lib/meltap/points.tcl
source $root/lib/meltap/enable_switch.tcl

set switch {width 1000 pullup 80000}
set switch_point enable_switch_w1000_r80k
set switch_scratch $root/build/tests_enable_switch
set switch_kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
file delete -force $switch_scratch
file mkdir $switch_scratch

# Accept the swept set
dict for {point values} $meltap::points::enable_switch {
    test "switch accepts $point" [list meltap::enable_switch::check $values] ok
}

# Refuse missing keys and garbled values, naming the key
foreach key {width pullup} {
    test "switch refuses a dict without $key" [list meltap::enable_switch::check [dict remove $switch $key]] error "*'$key' is missing*"
}
test "switch refuses an unknown key" {meltap::enable_switch::check [dict replace $switch length 0.4]} error "*'length' is not a key of the enable switch*"
test "switch refuses a width with a unit" {meltap::enable_switch::check [dict replace $switch width 1000u]} error "*'width' is '1000u'*not a number*"
test "switch refuses a pull-up with a unit" {meltap::enable_switch::check [dict replace $switch pullup 80k]} error "*'pullup' is '80k'*not a number*"
test "switch refuses an odd-length list" {meltap::enable_switch::check {width 1000 pullup}} error "*not a list of key and value pairs*"

# Hold the PMOS to two fingers of 0.3 um at least and 100 fingers of 10 um at most
test "switch refuses a width of 0.595 um" {meltap::enable_switch::check [dict replace $switch width 0.595]} error "*'width' is 0.595 um*0.6 to 1000 um*"
test "switch accepts a width of 0.6 um" {meltap::enable_switch::check [dict replace $switch width 0.6]} ok
test "switch accepts a width of 1000 um" {meltap::enable_switch::check [dict replace $switch width 1000]} ok
test "switch refuses a width of 1000.005 um" {meltap::enable_switch::check [dict replace $switch width 1000.005]} error "*'width' is 1000.005 um*0.6 to 1000 um*"

# Refuse a width whose fingers fall off the grid, which the PCell would round
test "switch refuses 333 um in 34 fingers" {meltap::enable_switch::check [dict replace $switch width 333]} error "*'width' is 333 um in 34 fingers of 9.79412 um, off the 0.005 um grid*"
test "switch splits 999 um into 100 fingers of 9.99 um" {
    lassign [meltap::enable_switch::fingers 999] count finger
    if {$count != 100 || $finger != 9.99} {
        error "$count fingers of $finger um"
    }
} ok
test "switch splits 20 um into 2 fingers of 10 um" {
    lassign [meltap::enable_switch::fingers 20] count finger
    if {$count != 2 || $finger != 10.0} {
        error "$count fingers of $finger um"
    }
} ok

# Hold the pull-up to a straight rhigh from 0.96 to 50 um at 0.5 um wide, 3158 to 148146 ohm
test "switch refuses a pull-up of 3155 ohm" {meltap::enable_switch::check [dict replace $switch pullup 3155]} error "*'pullup' is 3155 ohm, below the 3158 ohm of the shortest rhigh*"
test "switch accepts a pull-up of 3160 ohm" {meltap::enable_switch::check [dict replace $switch pullup 3160]} ok
test "switch accepts a pull-up of 148000 ohm" {meltap::enable_switch::check [dict replace $switch pullup 148000]} ok
test "switch refuses a pull-up of 148300 ohm" {meltap::enable_switch::check [dict replace $switch pullup 148300]} error "*'pullup' is 148300 ohm, above the 148146 ohm of the longest straight rhigh*"
test "switch refuses a pull-up of 0 ohm" {meltap::enable_switch::check [dict replace $switch pullup 0]} error "*'pullup' is 0 ohm*positive*"
test "switch refuses a negative pull-up" {meltap::enable_switch::check [dict replace $switch pullup -80000]} error "*'pullup' is -80000 ohm*positive*"

# Compare the rhigh's length with a hand value: 80 kohm less 320 ohm of heads at 1360 ohm over 0.46 um
test "switch pull-up length matches a hand value" {
    near [dict get [meltap::enable_switch::geometry $switch] pullup_l] [expr {(80000 - 320) * 0.46 / 1360}] 0.005
} ok

# Hang the PMOS from vbias to bias, the pull-down from its gate to vss and the ring's tap, in both netlists
foreach {lvs names} {0 {XMP XMC XMN XRP XRT} 1 {MMP MMC MMN RRP RRT}} {
    test "switch [expr {$lvs ? {CDL} : {SPICE}}] holds its devices on their nets" {
        set description [meltap::enable_switch::netlist $switch $lvs]
        set devices [dict get $description devices]
        if {[dict get $description ports] ne {vbias bias en vcc vss}} {
            error "ports are [dict get $description ports]"
        }
        if {[lsort [dict keys $devices]] ne [lsort $names]} {
            error "devices are [dict keys $devices]"
        }
        foreach name $names {nodes model} {
            {bias gate vbias vbias} sg13_hv_pmos
            {gate vcc mid sub} sg13_hv_nmos
            {mid en vss sub} sg13_lv_nmos
            {vbias gate sub} rhigh
            {vss sub} ptap1
        } {
            lassign [dict get $devices $name] found_nodes found_model
            if {$found_nodes ne $nodes || $found_model ne $model} {
                error "$name is '$found_nodes $found_model'"
            }
        }
        lassign [dict get $devices [lindex $names 0]] nodes model sizes
        if {[dict get $sizes w] != 1000e-6 || [dict get $sizes ng] != 100 || [dict get $sizes l] != 0.4e-6} {
            error "the PMOS is $sizes"
        }
    } ok
}

# Write an on copy and an off copy a point into the bench, with the three figures
test "switch bench has two copies and three figures a point" {
    lassign [meltap::enable_switch::bench $meltap::points::enable_switch] title lines control
    set copies [llength [lsearch -all $lines X*]]
    set figures [llength [lsearch -all $control print*]]
    if {$copies != 2 || $figures != 3} {
        error "$copies copies and $figures figures"
    }
} ok

# Run a deck in the scratch folder with the kit's set-up beside it, and give its "name = number" lines
proc switch_ngspice {name lines} {
    global switch_scratch switch_kit
    set channel [open $switch_scratch/$name.sp w]
    puts $channel [join $lines \n]
    close $channel
    file copy -force $switch_kit/.spiceinit $switch_scratch/.spiceinit
    puts "  running ngspice on $name.sp"
    if {[catch {exec sh -c "cd '$switch_scratch' && PDK=ihp-sg13g2 SPICE_USERINIT_DIR='$switch_scratch' ngspice -b $name.sp 2>&1"} log]} {
        error "ngspice failed on $name.sp: [lindex [split $log \n] end]"
    }
    if {[regexp -nocase -line {^.*(error|could not find).*$} $log line]} {
        error "ngspice printed on $name.sp: $line"
    }
    set values [dict create]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set values $key $value
    }
    return $values
}

# Hold the bench's on-resistance, on the schematic at typical, to the small-signal gds of the kit's
# PMOS alone at the bench's own gate and drain voltages. In deep triode at 10 mV of drain voltage
# the two agree within about 0.2 %, so 2 % catches a factor of 2 and a wrong width or finger count.
test "switch on-resistance matches the lone PMOS's gds at typical" {
    set header [list \
        ".lib $switch_kit/models/cornerMOSlv.lib mos_tt" \
        ".lib $switch_kit/models/cornerMOShv.lib mos_tt" \
        ".lib $switch_kit/models/cornerRES.lib res_typ" \
        ".temp 27"]
    set channel [open $root/build/benches/enable_switch_dc.sp]
    set bench [split [string trim [read $channel]] \n]
    close $channel
    set end [lsearch -exact $bench .endc]
    if {$end < 0} {
        error "the bench has no .endc"
    }
    set deck [concat [lrange $bench 0 0] $header [list ".include $root/build/xschem/$switch_point.spice"] \
        [lrange $bench 1 $end-1] \
        [list "let gate_on_v = v(xon1.gate)" "print gate_on_v" "let drain_on_v = v(bias_on1)" "print drain_on_v"] \
        [lrange $bench $end end]]
    set figures [switch_ngspice schematic_bench $deck]
    foreach key {on_resistance_ohm gate_on_v drain_on_v} {
        if {![dict exists $figures $key]} {
            error "the bench printed no $key: $figures"
        }
    }

    set sizes [meltap::enable_switch::geometry $switch]
    set lone [concat [list "* The enable switch's PMOS alone at the bench's bias"] $header [list \
        "Vsource source 0 3.3" \
        "Vgate gate 0 [dict get $figures gate_on_v]" \
        "Vdrain drain 0 [dict get $figures drain_on_v]" \
        "XMP drain gate source source sg13_hv_pmos w=[dict get $sizes pmos_w]u l=[dict get $sizes pmos_l]u ng=[dict get $sizes fingers] m=1" \
        ".control" "set num_threads=1" "op" \
        "let gds = @n.xmp.nsg13_hv_pmos\[gds\]" "print gds" \
        "let drain_ma = 1e3 * i(vdrain)" "print drain_ma" \
        ".endc" ".end"]]
    set alone [switch_ngspice lone_pmos $lone]
    near [dict get $alone drain_ma] 2.0 0.02
    set ohms [dict get $figures on_resistance_ohm]
    near $ohms [expr {1.0 / [dict get $alone gds]}] [expr {0.02 * $ohms}]
} ok
