MELTAP driver, S-parameters from 0.1 to 10 GHz through the ideal baluns and the generated match
.param vbias=3.3
Vvcc vcc 0 {vdd}
Vvbias vbias 0 {vbias}
Ven en 0 {vdd}
Xdut inp inn outp outn vcc vbias en 0 driver
.include match.inc

* Drive both inputs in antiphase from port 1 through the input ladder and an ideal balun,
* whose centre tap is ground
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Xinput port1 primary match_input
Vsense_inp tap_inp inp 0
Vsense_inn tap_inn inn 0
Einput_p tap_inp 0 primary 0 0.5
Einput_n tap_inn 0 primary 0 -0.5
Finput_p 0 primary Vsense_inp -0.5
Finput_n 0 primary Vsense_inn 0.5

* Feed both collectors from vcc through an ideal centre-tapped balun, so that the even mode sees
* a short at the centre tap, and its secondary through the output ladder to port 2
Vsense_outp tap_outp outp 0
Vsense_outn tap_outn outn 0
Eoutput_p tap_outp vcc secondary 0 0.5
Eoutput_n tap_outn vcc secondary 0 -0.5
Foutput_p 0 secondary Vsense_outp -0.5
Foutput_n 0 secondary Vsense_outn 0.5
Xoutput port2 secondary match_output
V2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp dec 40 0.1G 10G

* Take the transducer gain over the band and Rollett's K and Edwards-Sinsky's mu over the sweep
let gain_db = db(s_2_1)
let delta_re = real(s_1_1) * real(s_2_2) - imag(s_1_1) * imag(s_2_2) - real(s_1_2) * real(s_2_1) + imag(s_1_2) * imag(s_2_1)
let delta_im = real(s_1_1) * imag(s_2_2) + imag(s_1_1) * real(s_2_2) - real(s_1_2) * imag(s_2_1) - imag(s_1_2) * real(s_2_1)
let loop = mag(s_1_2) * mag(s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta_re^2 + delta_im^2) / (2 * loop)
let conj_re = real(s_2_2) - (real(s_1_1) * delta_re + imag(s_1_1) * delta_im)
let conj_im = imag(s_2_2) - (real(s_1_1) * delta_im - imag(s_1_1) * delta_re)
let mu = (1 - mag(s_1_1)^2) / (sqrt(conj_re^2 + conj_im^2) + loop)
meas sp gain_min_db min gain_db from=0.8G to=2.4G
meas sp k_min min k
meas sp mu_min min mu
meas sp gain_0p9_db find gain_db at=0.9G
meas sp gain_1p9_db find gain_db at=1.9G
meas sp gain_2p4_db find gain_db at=2.4G
.endc
.end
