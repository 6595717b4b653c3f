* predrv edges at the pod_drv gate, 2 Gb/s pattern
* cells: predrv pod_drv pad_esd odt
.include header.spice
.include cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
* vdd feeds predrv alone, the source, termination and odt logic have supplies of their own
vsource vsource 0 {vdd}
vtt vtt 0 {vddq}

* DATA SOURCE
* Two inverters shape the pattern as the converter's output stage does (1 um / 2.5 um, then
* 2 um / 4 um), so predrv sees the edge and drive of the lane.
vdata data 0 pwl(
+ 0n {vdd} 1n {vdd} 1.03n 0 1.5n 0 1.53n {vdd} 2n {vdd} 2.03n 0 3n 0 3.03n {vdd} 4n {vdd}
+ 4.03n 0 5.5n 0 5.53n {vdd} 7n {vdd} 7.03n 0 7.5n 0 7.53n {vdd} 8n {vdd} 8.03n 0 8.5n 0
+ 8.53n {vdd})
xshape_p data_b data vsource vsource sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
xshape_n data_b data 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlast_p in data_b vsource vsource sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xlast_n in data_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
voe oe_source 0 {vdd}
roe oe_source oe 1k
ren en 0 1k

* DRIVER
xpre in oe gate vdd 0 predrv
xdrv gate pad 0 pod_drv
xesd pad vddq 0 pad_esd
xodt pad en vsource vddq 0 odt

* WIRES
xwdata data_b 0 cparasitic c=2f
xwin in 0 cparasitic c=4f
xwgate gate 0 cparasitic c=10f
xwpad pad 0 cparasitic c=6f

* CHANNEL
tline pad 0 far 0 z0=40 td=400p rel=10
rterm far vtt 60

.tran 1p 9n

.control
run
let supply = v(vdd)[0]
let vlow = 0.2*supply
let vhigh = 0.8*supply

* slowest gate edges, five of each in the pattern
let rise_max = 0
let fall_max = 0
let k = 1
while k <= 5
  meas tran gate_rise trig v(gate) val=$&vlow rise=$&k targ v(gate) val=$&vhigh rise=$&k
  meas tran gate_fall trig v(gate) val=$&vhigh fall=$&k targ v(gate) val=$&vlow fall=$&k
  if gate_rise > rise_max
    let rise_max = gate_rise
  end
  if gate_fall > fall_max
    let fall_max = gate_fall
  end
  let k = k + 1
end
let rise_ps = rise_max*1e12
let fall_ps = fall_max*1e12
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo edge_ps = $&edge_ps

* predrv supply energy over the pattern
meas tran charge_vdd integ i(vdd) from=1n to=9n
let energy_fj = -charge_vdd*supply/16*1e15
echo energy_fj = $&energy_fj
.endc
.end
