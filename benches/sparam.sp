MELTAP driver, S-parameters from 0.1 to 10 GHz through the ideal baluns and the generated match
.param vbias=3.3
Vvcc vcc 0 {vdd}
Vvbias vbias 0 {vbias}
Ven en 0 {vdd}
Xdut inp inn outp outn vcc vbias en 0 driver
Xbare bare_inp bare_inn bare_outp bare_outn vcc vbias en 0 driver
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

* Drive the second instance from port 3 through the same ideal balun, with no ladder. K and mu
* are read at its ports, since the lossless ladders pass nothing above about 6 GHz, and mu through
* them is then one over |S22|, which is one.
V3 port3 0 dc 0 ac 0 portnum 3 z0 50
Vsense_bare_inp bare_tap_inp bare_inp 0
Vsense_bare_inn bare_tap_inn bare_inn 0
Ebare_input_p bare_tap_inp 0 port3 0 0.5
Ebare_input_n bare_tap_inn 0 port3 0 -0.5
Fbare_input_p 0 port3 Vsense_bare_inp -0.5
Fbare_input_n 0 port3 Vsense_bare_inn 0.5

* End its collectors' balun in port 4
Vsense_bare_outp bare_tap_outp bare_outp 0
Vsense_bare_outn bare_tap_outn bare_outn 0
Ebare_output_p bare_tap_outp vcc port4 0 0.5
Ebare_output_n bare_tap_outn vcc port4 0 -0.5
Fbare_output_p 0 port4 Vsense_bare_outp -0.5
Fbare_output_n 0 port4 Vsense_bare_outn 0.5
V4 port4 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
sp dec 40 0.1G 10G

* Take the transducer gain through the match
let gain_db = db(s_2_1)
meas sp gain_min_db min gain_db from=0.8G to=2.4G
meas sp gain_0p9_db find gain_db at=0.9G
meas sp gain_1p9_db find gain_db at=1.9G
meas sp gain_2p4_db find gain_db at=2.4G

* Take Rollett's K and Edwards-Sinsky's mu through the match, ports 1 and 2
let ladder_delta_re = real(s_1_1) * real(s_2_2) - imag(s_1_1) * imag(s_2_2) - real(s_1_2) * real(s_2_1) + imag(s_1_2) * imag(s_2_1)
let ladder_delta_im = real(s_1_1) * imag(s_2_2) + imag(s_1_1) * real(s_2_2) - real(s_1_2) * imag(s_2_1) - imag(s_1_2) * real(s_2_1)
let ladder_loop = mag(s_1_2) * mag(s_2_1)
let k_ladder = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + ladder_delta_re^2 + ladder_delta_im^2) / (2 * ladder_loop)
let ladder_conj_re = real(s_2_2) - (real(s_1_1) * ladder_delta_re + imag(s_1_1) * ladder_delta_im)
let ladder_conj_im = imag(s_2_2) - (real(s_1_1) * ladder_delta_im - imag(s_1_1) * ladder_delta_re)
let mu_ladder = (1 - mag(s_1_1)^2) / (sqrt(ladder_conj_re^2 + ladder_conj_im^2) + ladder_loop)
let s22_ladder = mag(s_2_2)
meas sp k_ladder_1p9 find k_ladder at=1.9G
meas sp mu_ladder_8g find mu_ladder at=8G
meas sp s22_ladder_8g find s22_ladder at=8G

* Take K and mu at the block's ports, ports 3 and 4
let port_delta_re = real(s_3_3) * real(s_4_4) - imag(s_3_3) * imag(s_4_4) - real(s_3_4) * real(s_4_3) + imag(s_3_4) * imag(s_4_3)
let port_delta_im = real(s_3_3) * imag(s_4_4) + imag(s_3_3) * real(s_4_4) - real(s_3_4) * imag(s_4_3) - imag(s_3_4) * real(s_4_3)
let port_loop = mag(s_3_4) * mag(s_4_3)
let k_port = (1 - mag(s_3_3)^2 - mag(s_4_4)^2 + port_delta_re^2 + port_delta_im^2) / (2 * port_loop)
let port_conj_re = real(s_4_4) - (real(s_3_3) * port_delta_re + imag(s_3_3) * port_delta_im)
let port_conj_im = imag(s_4_4) - (real(s_3_3) * port_delta_im - imag(s_3_3) * port_delta_re)
let mu_port = (1 - mag(s_3_3)^2) / (sqrt(port_conj_re^2 + port_conj_im^2) + port_loop)
meas sp k_min min k_port
meas sp mu_min min mu_port
meas sp k_port_1p9 find k_port at=1.9G
meas sp mu_port_1p9 find mu_port at=1.9G

* Take the maximum gain at the block's ports over the band, available where K passes 1 and
* stable where it does not, as the most that a lossless match could give
let port_stable = k_port ge 1
let port_excess = port_stable * (k_port^2 - 1)
let gain_max = (db(s_4_3) - db(s_3_4)) / 2 + 10 * log10(port_stable * (k_port - sqrt(port_excess)) + 1 - port_stable)
meas sp gain_max_db min gain_max from=0.8G to=2.4G
.endc
.end
