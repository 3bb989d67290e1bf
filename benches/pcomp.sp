MELTAP driver, output power at 1 dB compression, second harmonic, peak VCE and PAE through the ideal baluns and the generated match
.param vbias=3.3 fin=0.9e9
Vvcc vcc 0 {vdd}
Vvbias vbias 0 {vbias}
Ven en 0 {vdd}
Xdut inp inn outp outn vcc vbias en 0 driver
.include match.inc

* Drive port 1 from a 50 ohm source whose amplitude the control section holds at each level.
* Vsmall carries the AC analysis's unit drive and nothing in the transient.
Vfrequency frequency 0 dc {fin}
Venvelope envelope 0 dc 0
Bsource drive 0 v = v(envelope) * sin(2 * pi * {fin} * time)
Vsmall source drive dc 0 ac 1
Rsource source port1 50

* Take port 1 through the input ladder and an ideal balun, whose centre tap is ground
Xinput port1 primary match_input
Vsense_inp tap_inp inp 0
Vsense_inn tap_inn inn 0
Einput_p tap_inp 0 primary 0 0.5
Einput_n tap_inn 0 primary 0 -0.5
Finput_p 0 primary Vsense_inp -0.5
Finput_n 0 primary Vsense_inn 0.5

* Feed both collectors from vcc through an ideal centre-tapped balun, so that the even mode and
* with it the second harmonic of each half see a short at the centre tap
Vsense_outp tap_outp outp 0
Vsense_outn tap_outn outn 0
Eoutput_p tap_outp vcc secondary 0 0.5
Eoutput_n tap_outn vcc secondary 0 -0.5
Foutput_p 0 secondary Vsense_outp -0.5
Foutput_n 0 secondary Vsense_outn 0.5
Xoutput port2 secondary match_output
Rload port2 0 50

.control
set num_threads=1
set specwindow=none

* Name the unit vectors that the released size draws, Q0 and Q1 of each half
set q0 = 32
set q1 = 4
let q0_count = $q0
let q1_count = $q1
set open = "["
define larger(a, b) a * (a ge b) + b * (b gt a)
define smaller(a, b) a * (a le b) + b * (b lt a)

* Set the held levels: the gain-change level at -10 dBm, the search's first guess from the band
* check's P1dB, and at most six levels of search
let gain_change_dbm = -10
let first_guess_dbm = 5.5
let tolerance_db = 0.05
let most_search = 6
let largest_step_db = 3

* Time each level: settle once for 30 ns, then 12 cycles a level, and read the last 4 of each
let frequency = @vfrequency[dc]
let period = 1 / frequency
let settle = ceil(30e-9 * frequency) * period
let hold = 12 * period
let window = 4 * period
let sample = period / 64
let stop_time = settle + 12 * hold
let step = period / 100

* Take the small-signal gain from an AC analysis at the drive frequency. A transient level
* cannot give it, since the driver compresses gradually and is already about 0.1 dB down at -20 dBm.
ac lin 1 $&frequency $&frequency
set ac_plot = $curplot
let ac_gain = 20 * log10(2 * mag(v(port2)))
setplot const
let small_signal_db = {$ac_plot}.ac_gain
destroy $ac_plot
echo pcomp: small-signal gain $&small_signal_db dB from the AC analysis

* Start at the gain-change level
let level = 0
let search = 0
let input_dbm = gain_change_dbm
let amplitude = sqrt(8 * 50 * 1e-3 * 10^(input_dbm / 10))
alter venvelope dc = $&amplitude
let window_end = settle
stop when time > $&window_end
tran $&step $&stop_time 0
set tran_plot = $curplot
let gain_small = small_signal_db

let done = 0
let found = 0
let hd2_level = 0
let least_q2 = 10
while done eq 0
  let window_start = window_end - window

  * Read the fundamental and second harmonic at port 2 by FFT over the window, 256 samples on
  * whole cycles with no window function. ngspice's default Hanning window leaks the
  * fundamental into the second harmonic's bin at about -72 dBc.
  let lin-tstart = window_start
  let lin-tstop = window_end - sample
  let lin-tstep = sample
  linearize v(port2) v(port1) v(source) vvcc#branch vvbias#branch ven#branch vsense_outp#branch vsense_outn#branch
  set linear_plot = $curplot
  let input_w = mean((v(source) - v(port1)) * v(port1)) / 50
  let supply_w = -(mean(vvcc#branch) * @vvcc[dc] + mean(vvbias#branch) * @vvbias[dc] + mean(ven#branch) * @ven[dc])
  let collector_a = mean(vsense_outp#branch)
  let collector_b = mean(vsense_outn#branch)
  fft v(port2) vsense_outp#branch vsense_outn#branch
  set spectrum_plot = $curplot
  let spectrum = mag(v(port2))
  let half_spectrum = mag(vsense_outp#branch)
  let difference_spectrum = mag(vsense_outp#branch - vsense_outn#branch)
  setplot $tran_plot
  let fundamental = {$spectrum_plot}.spectrum[4]
  let second = {$spectrum_plot}.spectrum[8]
  let half_fundamental = {$spectrum_plot}.half_spectrum[4]
  let half_second = {$spectrum_plot}.half_spectrum[8]
  let difference_second = {$spectrum_plot}.difference_spectrum[8]
  let input_w = {$linear_plot}.input_w
  let supply_w = {$linear_plot}.supply_w
  let collector_a = {$linear_plot}.collector_a
  let collector_b = {$linear_plot}.collector_b
  destroy $linear_plot $spectrum_plot
  let output_w = fundamental^2 / 100
  let output_dbm = 10 * log10(output_w / 1e-3)
  let gain_db = output_dbm - input_dbm

  * Take the peak VCE of every npn13G2 in the window: Q0 and Q1 units, Q2 and the diode unit
  let outside = 100 * (1 - (time ge window_start) * (time le window_end))
  let vce_peak = 0
  let unit = 0
  while unit lt q0_count
    set index = $&unit
    let vce_peak = larger(vce_peak, vecmax(v(outp) - v("xdut.xq0a$q0$open$index].ei") - outside))
    let vce_peak = larger(vce_peak, vecmax(v(outn) - v("xdut.xq0b$q0$open$index].ei") - outside))
    let unit = unit + 1
  end
  let unit = 0
  while unit lt q1_count
    set index = $&unit
    let vce_peak = larger(vce_peak, vecmax(v(xdut.c1_a) - v("xdut.xq1a$q1$open$index].ei") - outside))
    let vce_peak = larger(vce_peak, vecmax(v(xdut.c1_b) - v("xdut.xq1b$q1$open$index].ei") - outside))
    let unit = unit + 1
  end
  let vce_q2 = larger(vecmax(v(xdut.q2c_a) - v(xdut.xq2a.ei) - outside), vecmax(v(xdut.q2c_b) - v(xdut.xq2b.ei) - outside))
  let vce_q2_least = smaller(vecmin(v(xdut.q2c_a) - v(xdut.xq2a.ei) + outside), vecmin(v(xdut.q2c_b) - v(xdut.xq2b.ei) + outside))
  let vce_peak = larger(vce_peak, vce_q2)
  let vce_peak = larger(vce_peak, vecmax(v(xdut.bias) - v(xdut.xda.ei) - outside))
  let vce_peak = larger(vce_peak, vecmax(v(xdut.bias) - v(xdut.xdb.ei) - outside))
  let pae = 100 * (output_w - input_w) / supply_w
  echo pcomp: level $&level at $&input_dbm dBm in, $&output_dbm dBm out, gain $&gain_db dB, peak VCE $&vce_peak V, Q2 $&vce_q2 V, PAE $&pae %
  let largest_q2 = vce_q2
  let least_q2 = smaller(least_q2, vce_q2_least)

  * Take the gain change at -10 dBm, then search
  let compression = gain_small - gain_db
  if hd2_level eq 1
    let hd2_dbc = 20 * log10(second / fundamental)
    let hd2_backoff_db = p1db_dbm - output_dbm

    * Keep half A's own second harmonic, the phasor difference of the halves' second harmonics
    * over half A's, and the halves' mean collector currents. The pair's HD2 follows by hand as
    * hd2_half_dbc + 20 log10(second_mismatch_pct / 200).
    let hd2_half_dbc = 20 * log10(half_second / half_fundamental)
    let second_mismatch_pct = 100 * difference_second / half_second
    let collector_mismatch_pct = 200 * (collector_a - collector_b) / (collector_a + collector_b)
    let done = 1
  else
    if level eq 0
      let am_am_db = abs(compression)
      let gain_change_compression = compression
      let next_dbm = first_guess_dbm - gain_small + 1
    else
      let search = search + 1

      * Step the secant on the compression from the last two levels, at most 3 dB. Where the
      * compression does not rise with the drive, step toward 1 dB instead.
      let slope = (compression - last_compression) / (input_dbm - last_dbm)
      if slope gt 0.01
        let estimate = input_dbm + (1 - compression) / slope
      else
        let estimate = input_dbm + largest_step_db * (1 - 2 * (compression gt 1))
      end
      if abs(compression - 1) le tolerance_db
        let p1db_dbm = estimate + gain_small - 1
        let fraction = (estimate - input_dbm) / (input_dbm - last_dbm)
        let vce_peak_v = vce_peak + (vce_peak - last_vce_peak) * fraction
        let pae_pct = pae + (pae - last_pae) * fraction
        let found = 1

        * Aim the HD2 level at P1dB less 7 dB of input, less the compression there, taken from
        * -10 dBm in proportion to the input power as a third-order term compresses
        if frequency lt 1e9
          let hd2_level = 1
          let target_dbm = estimate - 7
          let next_dbm = target_dbm + gain_change_compression * smaller(10^((target_dbm - gain_change_dbm) / 10), 1)
        else
          let done = 1
        end
      else
        if search ge most_search
          let done = 1
        else
          let next_dbm = smaller(larger(estimate, input_dbm - largest_step_db), input_dbm + largest_step_db)
        end
      end
    end
    let last_dbm = input_dbm
    let last_compression = compression
    let last_vce_peak = vce_peak
    let last_pae = pae
  end

  * Hold the next level for 12 cycles and read its last 4
  if done eq 0
    let level = level + 1
    let input_dbm = next_dbm
    let amplitude = sqrt(8 * 50 * 1e-3 * 10^(input_dbm / 10))
    alter venvelope dc = $&amplitude
    let window_end = window_end + hold
    delete all
    stop when time > $&window_end
    resume
  end
end

* Print the figures, or say why there are none
if found eq 1
  print p1db_dbm vce_peak_v pae_pct am_am_db gain_small
  if hd2_level eq 1
    print hd2_dbc hd2_backoff_db hd2_half_dbc second_mismatch_pct collector_mismatch_pct
  end
else
  echo pcomp: no level within $&tolerance_db dB of 1 dB compression in $&most_search levels of search
end
let vce_q2_largest_v = largest_q2
let vce_q2_least_v = least_q2
print vce_q2_largest_v vce_q2_least_v
.endc
.end
