MELTAP driver, quiescent current with no RF drive
.param vbias=3.3
Vvcc vcc 0 {vdd}
Vvbias vbias 0 {vbias}
Ven en 0 {vdd}
Xdut inp inn outp outn vcc vbias en 0 driver

* Feed each collector through the testbench's ideal choke, and end each input in the source's 50 ohm
Vsense_a vcc choke_a 0
Vsense_b vcc choke_b 0
Lchoke_a choke_a outp 1u
Lchoke_b choke_b outn 1u
Rinput_a inp 0 50
Rinput_b inn 0 50

.control
set num_threads=1
op
let iq_ma = -1000 * (i(vvcc) + i(vvbias) + i(ven))
let vcc_ma = -1000 * i(vvcc)
let vbias_ma = -1000 * i(vvbias)
let q0_a_ma = 1000 * i(vsense_a)
let q0_b_ma = 1000 * i(vsense_b)
print iq_ma vcc_ma vbias_ma q0_a_ma q0_b_ma
.endc
.end
