# RF loss of a tree-fed array against its schematic, on netlists without layout

set rf_cases $root/tests/cases/rf_loss
set rf_scratch $root/build/tests_rf_loss
set rf_kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
file delete -force $rf_scratch
file mkdir $rf_scratch

# Write the typical corner's header as signoff does
set channel [open $rf_scratch/header.spice w]
puts $channel [join [list "* typical" \
    ".lib $rf_kit/models/cornerRES.lib res_typ" \
    ".lib $rf_kit/models/cornerCAP.lib cap_typ" \
    ".lib $rf_kit/models/cornerHBT.lib hbt_typ" \
    ".temp 27" \
    ".param vdd=1.2"] \n]
close $channel

# Run the loss script on one netlist in its own folder, and give its figures as lists by name
proc rf_loss {case netlist {cell tree_array_u4}} {
    global root rf_scratch
    if {[catch {exec env SIGNOFF_DIR=$rf_scratch/$case SIGNOFF_HEADER=$rf_scratch/header.spice \
            SIGNOFF_NETLIST=$netlist tclsh $root/scripts/rf_loss.tcl $cell 2>@1} output]} {
        error "exit non-zero: $output"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict lappend figures $name $value
    }
    return $figures
}

# Run the lumped bench in a deck of its own, and give the gains with and without the resistors
# It places the schematic as xschem wrote it, with the two resistors in the bench itself, and
# measures with meas, so that it shares neither the script's deck nor its reading.
proc rf_lumped_gains {base emitter} {
    global root rf_scratch rf_kit
    set folder $rf_scratch/independent
    file mkdir $folder
    set deck [list "* Lumped trees of tree_array_u4 against its schematic" \
        ".include \"$rf_scratch/header.spice\"" \
        ".include \"$root/build/xschem/tree_array_u4.spice\"" \
        "Vsource source 0 dc 0 ac 1"]
    foreach copy {lumped plain} {
        lappend deck \
            "Vbias_$copy bias_$copy 0 1.046" \
            "Lbase_$copy bias_$copy base_$copy 1u" \
            "Vcc_$copy vcc_$copy 0 {vdd}" \
            "Lcollector_$copy vcc_$copy collector_$copy 1u" \
            "Rsource_$copy source source_$copy 10" \
            "Cblock_$copy source_$copy base_$copy 1n" \
            "Cload_$copy collector_$copy load_$copy 1n" \
            "Rload_$copy load_$copy 0 90"
    }
    lappend deck \
        "Rbase base_lumped array_base $base" \
        "Remitter array_emitter 0 $emitter" \
        "Xlumped collector_lumped array_base array_emitter 0 tree_array_u4" \
        "Xplain collector_plain base_plain 0 0 tree_array_u4" \
        ".control" "set num_threads=1" "ac lin 3 0.8G 2.4G"
    foreach copy {lumped plain} {
        foreach label {0p8 1p6 2p4} frequency {0.8e9 1.6e9 2.4e9} {
            lappend deck "meas ac ${copy}_$label find vdb(load_$copy) at=$frequency"
        }
    }
    lappend deck ".endc" ".end"
    set channel [open $folder/lumped.sp w]
    puts $channel [join $deck \n]
    close $channel
    file copy -force $rf_kit/.spiceinit $folder/.spiceinit
    set log [exec sh -c "cd '$folder' && PDK=ihp-sg13g2 SPICE_USERINIT_DIR='$folder' ngspice -b lumped.sp 2>&1"]
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "the lumped deck failed: $line"
    }
    set gains [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $log] {
        dict set gains [string tolower $name] $value
    }
    return $gains
}

# Fail a cell that is no tree array, a missing netlist and one without the cell's subckt
test "loss fails a cell that is no tree array" {rf_loss mirror $rf_cases/lumped_u4.spice cc_mirror_n4} error "*is a point of cc_mirror, not of tree_array*"
test "loss fails without a netlist" {rf_loss missing $rf_scratch/missing.spice} error "*no file*missing.spice*"
test "loss fails a netlist without the cell's subckt" {rf_loss other_cell $rf_cases/other_cell.spice} error "*holds no subckt tree_array_u4, only 'tree_array_u16'*"

# Fail a deck that ngspice cannot run, with ngspice's own words
test "loss fails a deck whose simulation fails" {rf_loss unknown_model $rf_cases/unknown_model.spice} error "*FAIL, ngspice failed on */unknown_model/rf_loss.sp: the log says*no_such_model*could not find a valid modelname*; see */unknown_model/rf_loss.log*"

# Fail without the kit's start-up file, before ngspice runs
test "loss fails without the kit's .spiceinit" {
    file mkdir $rf_scratch/nokit
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $rf_scratch/nokit
    set code [catch {rf_loss nokit_run $rf_cases/lumped_u4.spice} message]
    set env(PDK_ROOT) $saved
    if {$code} {
        error $message
    }
} error "*FAIL, ngspice failed on */nokit_run/rf_loss.sp: no file */nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit*"

# Hold the second simulation, the schematic with its trees' common resistances lumped in,
# to an independent run of the same bench. The loss there is -0.5 to -1.1 dB, so 0.002 dB
# fails a loss of twice or half the size and one of the wrong sign.
test "loss of the lumped trees matches an independent run" {
    set figures [rf_loss lumped $rf_cases/lumped_u4.spice]
    set gains [rf_lumped_gains 6.94 8.99]
    if {[llength [dict get $figures rf_loss_db]] != 3} {
        error "[llength [dict get $figures rf_loss_db]] values of rf_loss_db, not 3"
    }
    foreach label {0p8 1p6 2p4} loss [dict get $figures rf_loss_db] {
        set lumped [dict get $gains lumped_$label]
        set plain [dict get $gains plain_$label]
        near [dict get $figures gain_extracted_${label}_db] $lumped 0.002
        near [dict get $figures gain_schematic_${label}_db] $plain 0.002
        near [dict get $figures rf_loss_${label}_db] $loss 0
        near $loss [expr {$lumped - $plain}] 0.002
    }
} ok
