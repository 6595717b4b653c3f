* write drive into a 40 ohm line with 60 ohm far-end termination
* cells: predrv pod_drv pad_esd odt
.include header.spice
.include cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vsense vss_drv 0 0
* far-end termination and data source have their own supplies, so they stay out of the energy
vtt vtt 0 {vddq}
vsource vsource 0 {vdd}

* DATA SOURCE
* The source carries the complement of the data, a converter-sized inverter restores it.
vdata data_b 0 pwl(
+ 0n 0 4n 0 4.03n {vdd} 6n {vdd} 6.03n 0 8.5n 0 8.53n {vdd} 11n {vdd} 11.03n 0 12n 0 12.03n {vdd} 14n
+ {vdd} 14.03n 0 14.5n 0 14.53n {vdd} 15n {vdd} 15.03n 0 15.5n 0 15.53n {vdd} 17n {vdd} 17.03n 0 19n 0
+ 19.03n {vdd} 20n {vdd} 20.03n 0 20.5n 0 20.53n {vdd} 21n {vdd} 21.03n 0 21.5n 0 21.53n {vdd} 22n
+ {vdd} 22.03n 0 22.5n 0 22.53n {vdd} 23n {vdd} 23.03n 0 23.5n 0 23.53n {vdd} 24n {vdd} 24.03n 0 24.5n
+ 0 24.53n {vdd} 25n {vdd} 25.03n 0 25.5n 0 25.53n {vdd} 26n {vdd} 26.03n 0 26.5n 0 26.53n {vdd} 27n
+ {vdd} 27.03n 0 27.5n 0 27.53n {vdd} 28n {vdd} 28.03n 0 29.5n 0 29.53n {vdd})
xsp in data_b vsource vsource sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsn in data_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* oe falls after the pattern, then a data 0 must leave the pad high
voe oe_source 0 pwl(0 {vdd} 29n {vdd} 29.05n 0)
roe oe_source oe 1k
ren en 0 1k

* DRIVER
xpre in oe gate vdd 0 predrv
xdrv gate pad vss_drv pod_drv
xesd pad vddq 0 pad_esd
xodt pad en vdd vddq 0 odt

* WIRES
xwin in 0 cparasitic c=4f
xwgate gate 0 cparasitic c=4f
xwpad pad 0 cparasitic c=6f

* CHANNEL
* rel=10 thins the line's breakpoints, without it the run stops with timestep too small
* where the driver releases the pad.
tline pad 0 far 0 z0=40 td=400p rel=10
rterm far vtt 60

.tran 1p 31n

.control
run
let supply = v(vdd)[0]
let supply_q = v(vddq)[0]

* gate edges over the pattern
let vlow = 0.2*supply
let vhigh = 0.8*supply
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let k = 1
while k <= 14
  meas tran gate_rise_edge trig v(gate) val=$&vlow rise=$&k targ v(gate) val=$&vhigh rise=$&k
  meas tran gate_fall_edge trig v(gate) val=$&vhigh fall=$&k targ v(gate) val=$&vlow fall=$&k
  if gate_rise_edge < rise_min
    let rise_min = gate_rise_edge
  end
  if gate_rise_edge > rise_max
    let rise_max = gate_rise_edge
  end
  if gate_fall_edge < fall_min
    let fall_min = gate_fall_edge
  end
  if gate_fall_edge > fall_max
    let fall_max = gate_fall_edge
  end
  let k = k + 1
end
echo gate_rise_min = $&rise_min
echo gate_rise_max = $&rise_max
echo gate_fall_min = $&fall_min
echo gate_fall_max = $&fall_max

* low level after the line has settled
meas tran pad_low find v(pad) at=5.9n
meas tran drive_current find i(vsense) at=5.9n
let drive_resistance = pad_low/drive_current
echo drive_resistance = $&drive_resistance

* pad edges, 20 to 80 % of the incident step before the far-end reflection returns
meas tran fall_start find v(pad) at=3.95n
meas tran fall_step find v(pad) at=4.6n
let v80 = fall_step + 0.8*(fall_start - fall_step)
let v20 = fall_step + 0.2*(fall_start - fall_step)
meas tran pad_fall trig v(pad) val=$&v80 fall=1 targ v(pad) val=$&v20 fall=1
meas tran rise_start find v(pad) at=5.95n
meas tran rise_step find v(pad) at=6.6n
let v20 = rise_start + 0.2*(rise_step - rise_start)
let v80 = rise_start + 0.8*(rise_step - rise_start)
meas tran pad_rise trig v(pad) val=$&v20 rise=1 targ v(pad) val=$&v80 rise=1
meas tran pad_delay trig v(in) val=0.6 fall=1 targ v(pad) val=0.84 fall=1

* energy over 16 bits of 1010
meas tran charge_vdd integ i(vdd) from=20n to=28n
meas tran charge_vddq integ i(vddq) from=20n to=28n
let energy_vdd = -charge_vdd*supply/16
let energy_vddq = -charge_vddq*supply_q/16
let energy_bit = energy_vdd + energy_vddq
echo energy_vdd = $&energy_vdd
echo energy_vddq = $&energy_vddq
echo energy_bit = $&energy_bit

* output enable
meas tran gate_disabled find v(gate) at=30.4n
meas tran pad_disabled find v(pad) at=30.4n
.endc
.end
