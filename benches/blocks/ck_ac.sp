ck_ac coupling of the forwarded clock, start-up settling and gain
* cells: cml_bias pad_esd ck_ac cml_buf
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
xbias nbias vdd 0 cml_bias

* FORWARDED CLOCK, 40 OHM PUSH-PULL PER LEG, 60 PS EDGES
* Both legs rest at a rail before t = 0, so the coupling starts one half swing off.
vsp src_p 0 pulse(0 {vddq} 0 75p 75p 425p 1n) ac 0.5
vsn src_n 0 pulse({vddq} 0 0 75p 75p 425p 1n) ac -0.5
rsp src_p pad_p 40
rsn src_n pad_n 40
xesdp pad_p vddq 0 pad_esd
xesdn pad_n vddq 0 pad_esd

* COUPLING INTO THE READ BUFFER
xac pad_p pad_n a_p a_n vdd 0 ck_ac
xbuf a_p a_n b_p b_n nbias vdd 0 cml_buf
xw1 a_p 0 cparasitic C=6f
xw2 a_n 0 cparasitic C=6f
xw3 b_p 0 cparasitic C=4f
xw4 b_n 0 cparasitic C=4f
xl1 b_p 0 cparasitic C=20f
xl2 b_n 0 cparasitic C=20f

.control
ac dec 50 1e6 3e9
let gain = abs(v(a_p) - v(a_n)) / abs(v(pad_p) - v(pad_n))
meas ac gain_500m find gain at=500e6
meas ac gain_1g find gain at=1e9
let corner_level = gain_500m / sqrt(2)
meas ac corner_hz when gain=corner_level cross=1
let corner_mhz = corner_hz / 1e6
print corner_mhz

tran 2p 30n 0 5p
let offset = v(a_p) - v(a_n)
let k = 0
let settle_ns = 0
while k < 30
  let start = k * 1n
  let stop = (k + 1) * 1n
  meas tran window avg offset from=$&start to=$&stop
  if abs(window) > 0.02
    let settle_ns = k + 1
  end
  let k = k + 1
end
print settle_ns
meas tran final_offset avg offset from=26n to=30n
meas tran a_max max v(a_p) from=26n to=30n
meas tran a_min min v(a_p) from=26n to=30n
meas tran a_mean avg v(a_p) from=26n to=30n
let swing_mv = 1000 * (a_max - a_min)
print swing_mv
.endc
.end
