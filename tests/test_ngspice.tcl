# ngspice runner: refusals, figures and CPU times

source $root/lib/meltap/ngspice.tcl

set runner_scratch $root/build/tests/ngspice
file delete -force $runner_scratch
file mkdir $runner_scratch

# Give a small deck of one source and resistor with some control lines
proc runner_deck {control {threads "set num_threads=1"}} {
    join [list "* runner test" "V1 a 0 1" "R1 a 0 1k" ".control" $threads "op" {*}$control ".endc" ".end"] \n
}

# Run a deck with a changed environment, putting it back afterwards
proc runner_with {name value body} {
    global env
    set saved $env($name)
    set env($name) $value
    set code [catch {uplevel 1 $body} result]
    set env($name) $saved
    return -code $code $result
}

# Read a real deck's figure, and the same figure by hand from its log
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set diode [join [list "* one npn13G2 at 100 uA" ".lib $kit/cornerHBT.lib hbt_typ" ".temp 27" \
    "Id 0 d 100u" "XD d d 0 0 npn13G2 Nx=1" \
    ".control" "set num_threads=1" "op" "let vbe_v = v(d)" "print vbe_v" ".endc" ".end"] \n]
test "runner reads a kit deck's figure as its log prints it" {
    set read [dict get [meltap::ngspice::run $runner_scratch/diode run $diode vbe_v] vbe_v]
    set channel [open $runner_scratch/diode/run.log]
    set log [read $channel]
    close $channel
    if {![regexp -line {^vbe_v = (\S+)$} $log -> by_hand]} {
        error "no line vbe_v in $runner_scratch/diode/run.log"
    }
    puts "  (VBE $read V by the runner, $by_hand V by hand)"
    if {$read != $by_hand || $read < 0.7 || $read > 0.95} {
        error "the runner read $read V, the log says $by_hand V"
    }
} ok
test "runner records the CPU time of a run" {
    if {![file readable $runner_scratch/diode/run.cpu]} {
        error "no run.cpu beside the log"
    }
    set seconds [meltap::ngspice::cpu_seconds $runner_scratch/diode]
    puts "  ($seconds CPU-seconds)"
    expr {$seconds >= 0 ? $seconds : [error "$seconds CPU-seconds"]}
} ok

# Fail a deck that ngspice cannot run, and a log with an error line after a clean exit
test "runner fails a deck that ngspice fails on" {
    meltap::ngspice::run $runner_scratch/broken run [join [list "* broken" "X1 a b nosuch" ".control" "set num_threads=1" "op" ".endc" ".end"] \n] {x_v}
} error "ngspice failed on */broken/run.sp: the log says*nosuch*; see */broken/run.log"
test "runner fails a log that holds an error line" {
    meltap::ngspice::run $runner_scratch/error_line run [runner_deck {"let x_v = 1" "print x_v" "echo Error: planted by the test of the runner"}] {x_v}
} error "ngspice failed on */error_line/run.sp: the log says 'Error: planted by the test of the runner'; see */error_line/run.log"
test "runner fails an exit code without an error line" {
    runner_with PATH $root/tests/cases/failing_ngspice:$env(PATH) {
        meltap::ngspice::run $runner_scratch/exit_code run [runner_deck {"let x_v = 1" "print x_v"}] {x_v}
    }
} error "ngspice failed on */exit_code/run.sp: ngspice ended with exit code '3' and no error line; see */exit_code/run.log"

# Fail a run that prints nothing, leaves a figure out or prints a word
test "runner fails a run that prints nothing" {
    meltap::ngspice::run $runner_scratch/silent run [runner_deck {}] {x_v}
} error "ngspice failed on */silent/run.sp: ngspice printed no value for x_v; see */silent/run.log"
test "runner fails a figure that is not printed beside one that is" {
    meltap::ngspice::run $runner_scratch/one_of_two run [runner_deck {"let y_v = 2" "print y_v"}] {x_v y_v}
} error "ngspice failed on */one_of_two/run.sp: ngspice printed no value for x_v*"
test "runner fails a word where a figure's number stands" {
    meltap::ngspice::run $runner_scratch/word run [runner_deck {"echo x_v = high"}] {x_v}
} error "ngspice failed on */word/run.sp: ngspice printed 'high' for x_v*"

# Fail a figure printed twice with different values, in both orders, and take one printed twice alike
foreach {first second} {1 2 2 1} {
    test "runner fails a figure printed as $first and then $second" [list meltap::ngspice::run $runner_scratch/twice_$first run \
        [runner_deck [list "let x_v = $first" "print x_v" "let x_v = $second" "print x_v"]] {x_v}] \
        error "ngspice failed on */twice_$first/run.sp: ngspice printed x_v twice, ${first}.000000e+00 and ${second}.000000e+00*"
}
test "runner takes a figure printed twice with one value" {
    set values [meltap::ngspice::run $runner_scratch/twice_alike run [runner_deck {"let x_v = 3" "print x_v" "print x_v"}] {x_v}]
    expr {[dict get $values x_v] == 3 ? 1 : [error "read $values"]}
} ok

# Refuse a deck that would run two threads, before ngspice runs
test "runner refuses a deck without a control section" {
    meltap::ngspice::run $runner_scratch/no_control run "* no control\nV1 a 0 1\nR1 a 0 1k\n.op\n.end" {}
} error "ngspice failed on */no_control/run.sp: the deck has no 'set num_threads=1' in its control section*"
test "runner refuses a control section without set num_threads=1" {
    meltap::ngspice::run $runner_scratch/no_threads run [runner_deck {} "set filetype=ascii"] {}
} error "ngspice failed on */no_threads/run.sp: the deck has no 'set num_threads=1'*"
test "runner refuses set num_threads=2" {
    meltap::ngspice::run $runner_scratch/two_threads run [runner_deck {} "set num_threads=2"] {}
} error "ngspice failed on */two_threads/run.sp: the deck has no 'set num_threads=1'*"
test "runner refuses set num_threads=1 outside the control section" {
    meltap::ngspice::run $runner_scratch/outside run "* outside\nV1 a 0 1\nset num_threads=1\n.control\nop\n.endc\n.end" {}
} error "ngspice failed on */outside/run.sp: the deck has no 'set num_threads=1'*"
test "runner leaves no log of a refused deck" {
    if {[file exists $runner_scratch/no_control/run.log]} {
        error "no_control/run.log exists"
    }
} ok

# Fail without the kit's start-up file or without ngspice
test "runner fails without the kit's .spiceinit" {
    file mkdir $runner_scratch/nokit
    runner_with PDK_ROOT $runner_scratch/nokit {
        meltap::ngspice::run $runner_scratch/nokit_run run [runner_deck {}] {}
    }
} error "ngspice failed on */nokit_run/run.sp: no file */nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit, so PDK_ROOT holds no ihp-sg13g2 kit"
test "runner fails when ngspice is missing" {
    runner_with PATH $root/tests/cases/fake_tools {
        meltap::ngspice::run $runner_scratch/missing run [runner_deck {}] {}
    }
} error "ngspice failed on */missing/run.sp: ngspice is not on the PATH"

# Run several decks in the background, and fail the batch on the one deck that fails
test "runner batch reads each of three decks, two at a time" {
    set runs [lmap value {1 2 3} {list $runner_scratch/batch_$value run [runner_deck [list "let x_v = $value" "print x_v"]] {x_v}}]
    set results [meltap::ngspice::batch $runs]
    foreach value {1 2 3} {
        if {[dict get $results $runner_scratch/batch_$value x_v] != $value} {
            error "batch_$value read [dict get $results $runner_scratch/batch_$value]"
        }
    }
} ok
test "runner batch fails naming the one deck that fails" {
    set runs [lmap value {1 2 3} {list $runner_scratch/failing_$value run [runner_deck [list "let x_v = $value" [expr {$value == 2 ? "echo x_v = two" : "print x_v"}]]] {x_v}}]
    meltap::ngspice::batch $runs
} error "ngspice failed on */failing_2/run.sp: ngspice printed 'two' for x_v*"

# Add the CPU times that each run's shell writes, 5.5 + 0.25 + 62 + 0.25 s, and refuse a garbled one
test "runner adds the CPU times of every run" {
    file mkdir $runner_scratch/cpu/a/b
    foreach {file text} {cpu/a/run.cpu "0m0.01s 0m0.00s\n0m5.50s 0m0.25s" cpu/a/b/gain.cpu "0m0.010000s 0m0.000000s\n1m2.000000s 0m0.250000s"} {
        set channel [open $runner_scratch/$file w]
        puts $channel $text
        close $channel
    }
    near [meltap::ngspice::cpu_seconds $runner_scratch/cpu] 68.0 1e-9
} ok
test "runner refuses a garbled CPU time" {
    set channel [open $runner_scratch/cpu/a/run.cpu w]
    puts $channel "0m0.01s 0m0.00s\nfive seconds"
    close $channel
    meltap::ngspice::cpu_seconds $runner_scratch/cpu
} error "*cannot read the CPU times in */cpu/a/run.cpu"
