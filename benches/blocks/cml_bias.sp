cml_bias replica loop, operating point and start-up from a supply ramp
* cells: cml_bias cml_buf
.include header.spice
.include cells.spice

vdd vdd 0 pwl(0 0 200n 0 300n {vdd})
xbias nbias vdd 0 cml_bias
xwire nbias 0 cparasitic C=40f

* LOADS
* nbias gates of a few stages
xload1 a1 a2 b1 b2 nbias vdd 0 cml_buf
xload2 a1 a2 c1 c2 nbias vdd 0 cml_buf
ra1 vdd a1 1k
ra2 a2 0 1k
rb1 vdd b1 1k
rb2 vdd b2 1k
rc1 vdd c1 1k
rc2 vdd c2 1k
xbig nbias 0 cparasitic C=300f

.control
tran 1n 1.2u
meas tran nbias_v find v(nbias) at=1.19u
meas tran drop_v find v(xbias.tap) at=1.19u
let load_drop = v(vdd) - v(xbias.replica)
meas tran ir_v find load_drop at=1.19u
meas tran ir_half find load_drop at=1u
let settle_band = abs(load_drop - ir_v)
meas tran settle_ns when settle_band=0.006 fall=last
let settle_after_ramp = (settle_ns - 300n) * 1e9
print settle_after_ramp
let current_ma = (v(vdd) - v(xbias.replica)) / 1194 * 1000
meas tran tail_ma find current_ma at=1.19u
.endc
.end
