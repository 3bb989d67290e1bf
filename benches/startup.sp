MELTAP driver, start-up from en rising and the supply current with en low
.param vbias=3.3
Vvcc vcc 0 {vdd}
Vvbias vbias 0 {vbias}
Ven en 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0 6u 0)
Xdut inp inn outp outn vcc vbias en 0 driver
.include match.inc

* End port 1 in 50 ohm through the input ladder and an ideal balun, whose centre tap is ground
Rsource port1 0 50
Xinput port1 primary match_input
Vsense_inp tap_inp inp 0
Vsense_inn tap_inn inn 0
Einput_p tap_inp 0 primary 0 0.5
Einput_n tap_inn 0 primary 0 -0.5
Finput_p 0 primary Vsense_inp -0.5
Finput_n 0 primary Vsense_inn 0.5

* Feed both collectors from vcc through an ideal centre-tapped balun and the output ladder into 50 ohm
Vsense_outp tap_outp outp 0
Vsense_outn tap_outn outn 0
Eoutput_p tap_outp vcc secondary 0 0.5
Eoutput_n tap_outn vcc secondary 0 -0.5
Foutput_p 0 secondary Vsense_outp -0.5
Foutput_n 0 secondary Vsense_outn 0.5
Xoutput port2 secondary match_output
Rload port2 0 50

* Give every node 1 Tohm to ground, a picoampere or so, so that the operating point with en low
* converges. With the bias off the base feed floats behind junctions that conduct nothing.
.option rshunt=1e12

.control
set num_threads=1

* Run en low for 1 us, high for 3 us and low again for 2 us
let rise = 1e-6
let fall = 4e-6
let finish = 6e-6
tran 1n $&finish 0 1n

* Sum every supply pin's current
let iq = -(vvcc#branch + vvbias#branch + ven#branch)
let magnitude = abs(vvcc#branch) + abs(vvbias#branch) + abs(ven#branch)

* Take the final current as its mean over the last 200 ns with en high
let final_from = fall - 200e-9
meas tran iq_final avg iq from=$&final_from to=$&fall

* Find the last time with en high that the current lies outside 2 % of its final value
let outside = (abs(iq - iq_final) gt 0.02 * abs(iq_final)) * (time gt rise) * (time lt fall)
let last_outside = vecmax(time * outside)
let t_on_ns = 1e9 * (last_outside - rise)

* Read the current with en low as it settles before en rises, and the tail 2 us after en falls
meas tran off_current avg magnitude from=0.8u to=0.99u
meas tran tail_current avg magnitude from=5.8u to=$&finish
let i_off_ua = 1e6 * off_current
let i_tail_ua = 1e6 * tail_current
let iq_ma = 1000 * iq_final
print t_on_ns i_off_ua i_tail_ua iq_ma
.endc
.end
