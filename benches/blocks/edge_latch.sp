* edge_latch: DC difference of sp and sp_b against a known offset of the sclk to sclk_b spacing
* cells: edge_latch duty_sense strongarm
.include header.spice
.include cells.spice

.param period=1n edge=30p skew=0

.option klu reltol=2e-3

* SUPPLIES
vdd vdd 0 {vdd}

* SLICER CLOCKS FROM CMOS DRIVERS, SCLK_B DELAYED BY HALF A PERIOD PLUS THE SKEW
.subckt clock_driver y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=11.25u l=0.13u ng=1 m=1
XN y a vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 m=1
.ends
vset set_source 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
vreset reset_source 0 pulse({vdd} 0 {1n+period/2+skew} {edge} {edge} {period/2-edge} {period})
xset sclk set_source vdd 0 clock_driver
xreset sclk_b reset_source vdd 0 clock_driver
Xwire_sclk sclk 0 cparasitic C=16f
Xwire_sclk_b sclk_b 0 cparasitic C=16f
Xslicer_sclk sclk 0 cparasitic C=30f
Xslicer_sclk_b sclk_b 0 cparasitic C=30f

* LATCH AND THE DUTY SENSOR ON ITS OUTPUTS
xspace sclk sclk_b sp sp_b vdd 0 edge_latch
Xwire_sp sp 0 cparasitic C=4f
Xwire_sp_b sp_b 0 cparasitic C=4f
vchop chop 0 0
vread dclk 0 0
xsense sp sp_b chop dclk q vdd 0 duty_sense
* filters start at the mean of a nulled pair, so their load currents match
.ic v(xsense.filter_a)={vdd/2} v(xsense.filter_b)={vdd/2}

.control
op
let half = v(vdd) / 2
set half_level = "$&half"
set case = 0
foreach skew -10p 0 10p
  alterparam skew = $skew
  reset
  tran 2p 11n
  meas tran set_edge when v(sclk)=$half_level rise=1 td=4n
  meas tran reset_edge when v(sclk_b)=$half_level rise=1 td=$&set_edge
  meas tran next_edge when v(sclk)=$half_level rise=1 td=$&reset_edge
  let spacing_error = reset_edge - set_edge - (next_edge - set_edge) / 2
  let stop = set_edge + 6 * (next_edge - set_edge)
  let difference = v(sp) - v(sp_b)
  meas tran mean_difference avg difference from=$&set_edge to=$&stop
  set error_$case = "$&spacing_error"
  set difference_$case = "$&mean_difference"
  let next_case = $case + 1
  set case = "$&next_case"
end

* SIGN, GAIN AND THE SPACING ERROR LEFT AT A NULLED OUTPUT
let difference_minus10ps_mv = 1000 * $difference_0
let difference_zero_mv = 1000 * $difference_1
let difference_plus10ps_mv = 1000 * $difference_2
let error_minus10ps_ps = 1e12 * $error_0
let error_zero_ps = 1e12 * $error_1
let error_plus10ps_ps = 1e12 * $error_2
let gain_mv_per_ps = (difference_plus10ps_mv - difference_minus10ps_mv) / (error_plus10ps_ps - error_minus10ps_ps)
let null_spacing_error_ps = error_zero_ps - difference_zero_mv / gain_mv_per_ps
print difference_minus10ps_mv difference_zero_mv difference_plus10ps_mv
print error_minus10ps_ps error_zero_ps error_plus10ps_ps
print gain_mv_per_ps null_spacing_error_ps

* A late sclk_b must raise sp against sp_b, and an early one lower it.
if (difference_plus10ps_mv le 0) or (difference_minus10ps_mv ge 0)
  echo "error: the DC difference of sp and sp_b does not follow the sign of the spacing offset"
end
.endc
.end
