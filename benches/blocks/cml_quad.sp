cml_quad quadrature from the forwarded clock at 1 GHz and 500 MHz
* cells: cml_bias pad_esd ck_ac cml_buf cml2cmos_diff cml_quad cml_pi
.include header.spice
.include cells.spice

* INTERPOLATOR OUTPUT LOAD
* The input pair of cml_dcc, which follows the interpolator.
.subckt dcc_input in_p in_n nbias vdd vss
xm1 vdd in_p tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xm2 vdd in_n tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xm3 tail nbias vss vss sg13_lv_nmos w=12u l=0.3u ng=3 m=1
.ends

.option klu reltol=1e-3

* SUPPLIES, BIAS AND MODES
* Each cml_quad has a supply of its own, so its current is read apart from the chain's.
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vquad_full vdd_quad_full 0 {vdd}
vquad_half vdd_quad_half 0 {vdd}
xbias nbias vdd 0 cml_bias
xw_nbias nbias 0 cparasitic C=40f
vfull full 0 0
vhalf half 0 {vdd}

* INTERPOLATOR CODE 32, QUADRANT 0, CMOS LEVELS
vcode_high code_high_source 0 {vdd}
vcode_low code_low_source 0 0
rcode_high code_high_source code_high 100
rcode_low code_low_source code_low 100

* TEMPERATURE PROBE
* Reads back the temperature that the models run at, so a temperature end that never reached
* them fails the run.
btemperature temperature 0 v = temper

* FORWARDED CLOCK, 1 GHZ
* Each leg 40 ohm push-pull from vddq with 60 ps edges into 250 fF, held at mid-level
* until its first edge so that the coupling starts settled.
vphase_f phase_f 0 pulse(0 1 220p 60p 60p 440p 1n)
bsource_fp source_fp 0 v = v(vddq) * (time < 220p ? 0.5 : v(phase_f))
bsource_fn source_fn 0 v = v(vddq) * (time < 220p ? 0.5 : 1 - v(phase_f))
rdrive_fp source_fp pin_fp 40
rdrive_fn source_fn pin_fn 40
cpin_fp pin_fp 0 250f
cpin_fn pin_fn 0 250f
xesd_fp pin_fp vddq 0 pad_esd
xesd_fn pin_fn vddq 0 pad_esd

* FULL MODE CHAIN
xac_f pin_fp pin_fn a_fp a_fn vdd 0 ck_ac
xbuf_f a_fp a_fn b_fp b_fn nbias vdd 0 cml_buf
xref_f b_fp b_fn ref_f ref_fb vdd 0 cml2cmos_diff
xquad_f b_fp b_fn i_fp i_fn q_fp q_fn nbias full vdd_quad_full 0 cml_quad
xpi_f i_fp i_fn q_fp q_fn code_low code_low code_low code_low code_low code_high code_low code_low full
+ pi_fp pi_fn nbias vdd 0 cml_pi
xload_f pi_fp pi_fn nbias vdd 0 dcc_input
xw_afp a_fp 0 cparasitic C=4f
xw_afn a_fn 0 cparasitic C=4f
xw_bfp b_fp 0 cparasitic C=8f
xw_bfn b_fn 0 cparasitic C=8f
xw_ifp i_fp 0 cparasitic C=6f
xw_ifn i_fn 0 cparasitic C=6f
xw_qfp q_fp 0 cparasitic C=6f
xw_qfn q_fn 0 cparasitic C=6f
xw_rf ref_f 0 cparasitic C=6f
xw_pfp pi_fp 0 cparasitic C=4f
xw_pfn pi_fn 0 cparasitic C=4f
xw_rfb ref_fb 0 cparasitic C=6f

* FORWARDED CLOCK, 500 MHZ
vphase_h phase_h 0 pulse(0 1 470p 60p 60p 940p 2n)
bsource_hp source_hp 0 v = v(vddq) * (time < 470p ? 0.5 : v(phase_h))
bsource_hn source_hn 0 v = v(vddq) * (time < 470p ? 0.5 : 1 - v(phase_h))
rdrive_hp source_hp pin_hp 40
rdrive_hn source_hn pin_hn 40
cpin_hp pin_hp 0 250f
cpin_hn pin_hn 0 250f
xesd_hp pin_hp vddq 0 pad_esd
xesd_hn pin_hn vddq 0 pad_esd

* HALF MODE CHAIN
xac_h pin_hp pin_hn a_hp a_hn vdd 0 ck_ac
xbuf_h a_hp a_hn b_hp b_hn nbias vdd 0 cml_buf
xref_h b_hp b_hn ref_h ref_hb vdd 0 cml2cmos_diff
xquad_h b_hp b_hn i_hp i_hn q_hp q_hn nbias half vdd_quad_half 0 cml_quad
xpi_h i_hp i_hn q_hp q_hn code_low code_low code_low code_low code_low code_high code_low code_low half
+ pi_hp pi_hn nbias vdd 0 cml_pi
xload_h pi_hp pi_hn nbias vdd 0 dcc_input
xw_ahp a_hp 0 cparasitic C=4f
xw_ahn a_hn 0 cparasitic C=4f
xw_bhp b_hp 0 cparasitic C=8f
xw_bhn b_hn 0 cparasitic C=8f
xw_ihp i_hp 0 cparasitic C=6f
xw_ihn i_hn 0 cparasitic C=6f
xw_qhp q_hp 0 cparasitic C=6f
xw_qhn q_hn 0 cparasitic C=6f
xw_rh ref_h 0 cparasitic C=6f
xw_php pi_hp 0 cparasitic C=4f
xw_phn pi_hn 0 cparasitic C=4f
xw_rhb ref_hb 0 cparasitic C=6f

.control
* Runs 0, 1 and 2 are the corner's own temperature, -20 C and 105 C. A temperature end equal
* to the corner's own takes the angles of run 0. Angles are the mean over settled periods
* after the 16 ns hold, from each I crossing to the next Q crossing.
foreach run 0 1 2
  let skip = 0
  if $run = 1
    let target = -20
  end
  if $run = 2
    let target = 105
  end
  if $run > 0
    if abs($corner_temp - target) < 0.5
      let skip = 1
    else
      option temp=$&target
    end
  end
  if skip = 0

  * Crossings at 20 ps steps land within 0.02 degrees of those at 4 ps, but the Fourier
  * sums need 10 ps, so only the run at the corner's own temperature takes them.
  if $run = 0
    tran 2p 26n 0 10p
    let model_temp = v(temperature)[0]
    set corner_temp = "$&model_temp"
  else
    tran 2p 26n 0 20p
    let model_temp = v(temperature)[0]
    if abs(model_temp - target) > 0.5
      echo "error: the models ran at $&model_temp C, not at $&target C"
    end
  end

  let vi_f = v(i_fp) - v(i_fn)
  let vq_f = v(q_fp) - v(q_fn)
  let vb_f = v(b_fp) - v(b_fn)
  let vi_h = v(i_hp) - v(i_hn)
  let vq_h = v(q_hp) - v(q_hn)
  let vb_h = v(b_hp) - v(b_hn)

  * ANGLES, FULL MODE
  let rise_sum = 0
  let fall_sum = 0
  let delay_sum = 0
  let start = 16n
  let k = 0
  while k < 8
    meas tran i_rise when vi_f=0 rise=1 td=$&start > /dev/null
    meas tran q_rise when vq_f=0 rise=1 td=$&i_rise > /dev/null
    meas tran i_fall when vi_f=0 fall=1 td=$&i_rise > /dev/null
    meas tran q_fall when vq_f=0 fall=1 td=$&i_fall > /dev/null
    meas tran b_rise when vb_f=0 rise=1 td=$&start > /dev/null
    meas tran i_next when vi_f=0 rise=1 td=$&b_rise > /dev/null
    let rise_sum = rise_sum + q_rise - i_rise
    let fall_sum = fall_sum + q_fall - i_fall
    let delay_sum = delay_sum + i_next - b_rise
    let start = i_fall
    let k = k + 1
  end
  let rise_full = 360 * rise_sum / 8 / 1n
  let fall_full = 360 * fall_sum / 8 / 1n
  let worst_full = rise_full
  if abs(fall_full - 90) > abs(rise_full - 90)
    let worst_full = fall_full
  end
  let delay_full = delay_sum / 8 / 1p

  * ANGLES, HALF MODE
  let rise_sum = 0
  let fall_sum = 0
  let delay_sum = 0
  let start = 16n
  let k = 0
  while k < 4
    meas tran i_rise when vi_h=0 rise=1 td=$&start > /dev/null
    meas tran q_rise when vq_h=0 rise=1 td=$&i_rise > /dev/null
    meas tran i_fall when vi_h=0 fall=1 td=$&i_rise > /dev/null
    meas tran q_fall when vq_h=0 fall=1 td=$&i_fall > /dev/null
    meas tran b_rise when vb_h=0 rise=1 td=$&start > /dev/null
    meas tran i_next when vi_h=0 rise=1 td=$&b_rise > /dev/null
    let rise_sum = rise_sum + q_rise - i_rise
    let fall_sum = fall_sum + q_fall - i_fall
    let delay_sum = delay_sum + i_next - b_rise
    let start = i_fall
    let k = k + 1
  end
  let rise_half = 360 * rise_sum / 4 / 2n
  let fall_half = 360 * fall_sum / 4 / 2n
  let worst_half = rise_half
  if abs(fall_half - 90) > abs(rise_half - 90)
    let worst_half = fall_half
  end
  let delay_half = delay_sum / 4 / 1p

  meas tran supply_full avg i(vquad_full) from=18n to=26n > /dev/null
  meas tran supply_half avg i(vquad_half) from=18n to=26n > /dev/null

  if $run = 0
    let angle_rise_full_deg = rise_full
    let angle_fall_full_deg = fall_full
    let angle_full_deg = worst_full
    let angle_rise_half_deg = rise_half
    let angle_fall_half_deg = fall_half
    let angle_half_deg = worst_half
    let current_full_ma = -1000 * supply_full
    let current_half_ma = -1000 * supply_half
    print angle_rise_full_deg angle_fall_full_deg angle_full_deg
    print angle_rise_half_deg angle_fall_half_deg angle_half_deg
    echo "cml_buf crossing to I crossing: $&delay_full ps at 1 GHz, $&delay_half ps at 500 MHz"

    * HARMONICS AND AMPLITUDES
    * Fourier sums over whole periods, eight at 1 GHz and four at 500 MHz.
    let x_f = v(xquad_f.x_p) - v(xquad_f.x_n)
    let x_h = v(xquad_h.x_p) - v(xquad_h.x_n)
    let hp_f = v(xquad_f.hp_p) - v(xquad_f.hp_n)
    let lp_f = v(xquad_f.lp_p) - v(xquad_f.lp_n)
    let hp_h = v(xquad_h.hp_p) - v(xquad_h.hp_n)
    let lp_h = v(xquad_h.lp_p) - v(xquad_h.lp_n)
    let omega_f = 2 * pi * 1e9
    let omega_h = 2 * pi * 0.5e9
    let w1c = x_f * cos(omega_f * time)
    let w1s = x_f * sin(omega_f * time)
    let w3c = x_f * cos(3 * omega_f * time)
    let w3s = x_f * sin(3 * omega_f * time)
    meas tran f1c integ w1c from=18n to=26n > /dev/null
    meas tran f1s integ w1s from=18n to=26n > /dev/null
    meas tran f3c integ w3c from=18n to=26n > /dev/null
    meas tran f3s integ w3s from=18n to=26n > /dev/null
    let third_harmonic_full_pct = 100 * sqrt(f3c^2 + f3s^2) / sqrt(f1c^2 + f1s^2)
    let w1c = x_h * cos(omega_h * time)
    let w1s = x_h * sin(omega_h * time)
    let w3c = x_h * cos(3 * omega_h * time)
    let w3s = x_h * sin(3 * omega_h * time)
    meas tran h1c integ w1c from=18n to=26n > /dev/null
    meas tran h1s integ w1s from=18n to=26n > /dev/null
    meas tran h3c integ w3c from=18n to=26n > /dev/null
    meas tran h3s integ w3s from=18n to=26n > /dev/null
    let third_harmonic_half_pct = 100 * sqrt(h3c^2 + h3s^2) / sqrt(h1c^2 + h1s^2)
    let w1c = hp_f * cos(omega_f * time)
    let w1s = hp_f * sin(omega_f * time)
    let w3c = lp_f * cos(omega_f * time)
    let w3s = lp_f * sin(omega_f * time)
    meas tran f1c integ w1c from=18n to=26n > /dev/null
    meas tran f1s integ w1s from=18n to=26n > /dev/null
    meas tran f3c integ w3c from=18n to=26n > /dev/null
    meas tran f3s integ w3s from=18n to=26n > /dev/null
    let amplitude_ratio_full = sqrt(f1c^2 + f1s^2) / sqrt(f3c^2 + f3s^2)
    let w1c = hp_h * cos(omega_h * time)
    let w1s = hp_h * sin(omega_h * time)
    let w3c = lp_h * cos(omega_h * time)
    let w3s = lp_h * sin(omega_h * time)
    meas tran h1c integ w1c from=18n to=26n > /dev/null
    meas tran h1s integ w1s from=18n to=26n > /dev/null
    meas tran h3c integ w3c from=18n to=26n > /dev/null
    meas tran h3s integ w3s from=18n to=26n > /dev/null
    let amplitude_ratio_half = sqrt(h1c^2 + h1s^2) / sqrt(h3c^2 + h3s^2)
    print third_harmonic_full_pct third_harmonic_half_pct amplitude_ratio_full amplitude_ratio_half
    print current_full_ma current_half_ma
    set nominal_full = "$&worst_full"
    set nominal_half = "$&worst_half"
  end
  end

  * TEMPERATURE ENDS
  if skip = 1
    let worst_full = $nominal_full
    let worst_half = $nominal_half
  end
  if $run = 1
    let angle_full_m20_deg = worst_full
    let angle_half_m20_deg = worst_half
    print angle_full_m20_deg angle_half_m20_deg
  end
  if $run = 2
    let angle_full_105_deg = worst_full
    let angle_half_105_deg = worst_half
    print angle_full_105_deg angle_half_105_deg
  end
end
.endc
.end
