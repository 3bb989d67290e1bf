# Unit dict refusals and device sizes

source $root/lib/meltap/unit_hbt.tcl
source $root/lib/meltap/points.tcl

set good {emitters 1 ballast 700 bypass 0 stopper 100}

# Accept the swept set
dict for {point unit} $meltap::points::unit_hbt {
    test "accepts $point" {meltap::unit_hbt::check [dict get $meltap::points::unit_hbt $point]} ok
}

# Refuse a missing key, naming it
foreach key {emitters ballast bypass stopper} {
    test "refuses a dict without $key" [list meltap::unit_hbt::check [dict remove $good $key]] error "*'$key' is missing*"
}

# Refuse garbled input
test "refuses a value with a unit" {meltap::unit_hbt::check [dict replace $good bypass 1.25pF]} error "*'bypass' is '1.25pF'*not a number*"
test "refuses an empty value" {meltap::unit_hbt::check [dict replace $good ballast {}]} error "*'ballast'*not a number*"
test "refuses an odd-length list" {meltap::unit_hbt::check {emitters 1 ballast}} error "*not a list of key and value pairs*"
test "refuses an unknown key" {meltap::unit_hbt::check [dict replace $good balast 700]} error "*'balast' is not a key*"
test "accepts the sizing keys" {meltap::unit_hbt::check [dict replace $good ratio 8 vcc 1.2 vbias 3.3]} ok

# Hold emitters to the model's 1 to 10
test "refuses emitters 0" {meltap::unit_hbt::check [dict replace $good emitters 0]} error "*'emitters' is 0*1 to 10*"
test "accepts emitters 1" {meltap::unit_hbt::check [dict replace $good emitters 1]} ok
test "accepts emitters 10" {meltap::unit_hbt::check [dict replace $good emitters 10]} ok
test "refuses emitters 11" {meltap::unit_hbt::check [dict replace $good emitters 11]} error "*'emitters' is 11*1 to 10*"
test "refuses emitters 2.5" {meltap::unit_hbt::check [dict replace $good emitters 2.5]} error "*'emitters' is 2.5*whole number*"

# Refuse a non-positive resistor
foreach key {ballast stopper} {
    test "refuses $key 0" [list meltap::unit_hbt::check [dict replace $good $key 0]] error "*'$key' is 0 ohm*positive*"
    test "refuses $key -1" [list meltap::unit_hbt::check [dict replace $good $key -1]] error "*'$key' is -1 ohm*positive*"
}

# Refuse resistors outside one straight rppd: 1 um ballast from 199.3 to 12,992 ohm, 2 um stopper from 99.8 to 6,515 ohm
test "refuses ballast 199" {meltap::unit_hbt::check [dict replace $good ballast 199]} error "*'ballast' is 199 ohm, below*shortest*"
test "accepts ballast 200" {meltap::unit_hbt::check [dict replace $good ballast 200]} ok
test "accepts ballast 12990" {meltap::unit_hbt::check [dict replace $good ballast 12990]} ok
test "refuses ballast 13000" {meltap::unit_hbt::check [dict replace $good ballast 13000]} error "*'ballast' is 13000 ohm, above*longest*"
test "refuses stopper 99" {meltap::unit_hbt::check [dict replace $good stopper 99]} error "*'stopper' is 99 ohm, below*"
test "accepts stopper 100" {meltap::unit_hbt::check [dict replace $good stopper 100]} ok
test "refuses stopper 6600" {meltap::unit_hbt::check [dict replace $good stopper 6600]} error "*'stopper' is 6600 ohm, above*"

# Hold the bypass to none or one cap_cmim from 2.13 fF to 8 pF
test "refuses bypass -1e-15" {meltap::unit_hbt::check [dict replace $good bypass -1e-15]} error "*'bypass' is -1e-15 F*"
test "accepts bypass 0" {meltap::unit_hbt::check [dict replace $good bypass 0]} ok
test "refuses bypass 2.0e-15" {meltap::unit_hbt::check [dict replace $good bypass 2.0e-15]} error "*'bypass' is 2.0e-15 F, below*"
test "accepts bypass 2.2e-15" {meltap::unit_hbt::check [dict replace $good bypass 2.2e-15]} ok
test "accepts bypass 8e-12" {meltap::unit_hbt::check [dict replace $good bypass 8e-12]} ok
test "refuses bypass 8.1e-12" {meltap::unit_hbt::check [dict replace $good bypass 8.1e-12]} error "*'bypass' is 8.1e-12 F, above*"

# Compare the sizes with hand values
# Ballast 700 ohm at 1 um: l = (700 - 2 x 35 ohm) x 1.006 um / 260 ohm = 2.4376 um, on the 5 nm grid 2.44 um.
test "sizes a 700 ohm ballast by hand" {near [meltap::unit_hbt::rppd_length ballast 700 1.0] 2.44 0.001} ok
# Stopper 1 kohm at 2 um: l = (1000 - 2 x 17.5 ohm) x 2.006 um / 260 ohm = 7.4454 um.
test "sizes a 1 kohm stopper by hand" {near [meltap::unit_hbt::rppd_length stopper 1000 2.0] 7.445 0.001} ok
# Bypass 1.25 pF: 1.5 fF/um2 s^2 + 0.16 fF/um s = 1250 fF gives s = (-0.16 + sqrt(0.0256 + 7500)) / 3 = 28.814 um.
test "sizes a 1.25 pF bypass by hand" {near [meltap::unit_hbt::cmim_side 1.25e-12] 28.815 0.003} ok
# The PCell itself reports 683.056 ohm for w = 2 um, l = 5 um.
test "gives the PCell's rppd resistance" {near [meltap::unit_hbt::rppd_ohms 2.0 5.0] 683.056 0.01} ok
# rsil 300 ohm at 1 um: l = (300 - 2 x 4.5 ohm) x 1.01 um / 7 ohm = 41.987 um, on the 5 nm grid 41.985 um.
test "sizes a 300 ohm rsil by hand" {near [meltap::unit_hbt::rsil_length r1_rsil 300 1.0] 41.985 0.001} ok
# The kit's rsil symbol gives 9 ohm + 7 ohm x 42 um / 1.01 um = 300.089 ohm for w = 1 um, l = 42 um.
test "gives the symbol's rsil resistance" {near [meltap::unit_hbt::rsil_ohms 1.0 42.0] 300.089 0.01} ok

# Hold a straight rsil 1 um wide between 0.5 and 50 um, 12.47 to 355.53 ohm
test "refuses an rsil just under the shortest strip" {meltap::unit_hbt::rsil_length r1_rsil 12 1.0} error "*'r1_rsil' is 12 ohm, below the 12 ohm of the shortest rsil*"
test "sizes an rsil just over the shortest strip" {meltap::unit_hbt::rsil_length r1_rsil 13 1.0} ok
test "sizes an rsil just inside the longest straight strip" {meltap::unit_hbt::rsil_length r1_rsil 355 1.0} ok
test "refuses an rsil just past the longest straight strip" {meltap::unit_hbt::rsil_length r1_rsil 357 1.0} error "*'r1_rsil' is 357 ohm, above the 356 ohm of the longest straight rsil*"
test "round-trips a 2.4 kohm ballast" {near [meltap::unit_hbt::rppd_ohms 1.0 [meltap::unit_hbt::rppd_length ballast 2400 1.0]] 2400 1.5} ok
