# Array study: its refusals of missing and wrong inputs

set study_scratch $root/build/tests_array_study
file delete -force $study_scratch
file mkdir $study_scratch/netlists

# Run the study and raise its FAIL line
proc array_study {args} {
    global root
    if {[catch {exec tclsh $root/scripts/array_study.tcl {*}$args 2>@1} output]} {
        error "exit non-zero: [lindex [regexp -all -inline -line {^array_study\.tcl: FAIL.*$} $output] end]"
    }
    return $output
}

# Write a header that names a corner, and empty netlists where the study looks for them
foreach corner {typical slow_hot} {
    set channel [open $study_scratch/$corner.spice w]
    puts $channel "* $corner\n.param vdd=1.2"
    close $channel
}
foreach cell {tree_array_u64 cc_mirror_n8} {
    close [open $study_scratch/netlists/$cell.spice w]
}

test "array study refuses a call without its three inputs" {
    array_study $study_scratch/netlists
} error "*FAIL, give the folder of extracted netlists, a typical model header and the output folder*"
test "array study fails a folder without the extracted netlists" {
    array_study $study_scratch/none $study_scratch/typical.spice $study_scratch/out
} error "*FAIL, no file */none/tree_array_u64.spice*"
test "array study fails a missing header" {
    array_study $study_scratch/netlists $study_scratch/none.spice $study_scratch/out
} error "*FAIL, no file */none.spice*"
test "array study fails a header of another corner" {
    array_study $study_scratch/netlists $study_scratch/slow_hot.spice $study_scratch/out
} error "*FAIL, */slow_hot.spice names no typical corner*"
test "array study fails an extracted netlist that ngspice cannot read" {
    array_study $study_scratch/netlists $study_scratch/typical.spice $study_scratch/out
} error "*FAIL, ngspice failed on */out/cap_extracted.sp: the log says 'Error: unknown subckt: xarray c b 0 0 tree_array_u64'; see */out/cap_extracted.log"
