* on-die termination resistance over the pad range
* cells: odt
.include header.spice
.include cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* BENCH
vpad pad 0 0.8
ven en_source 0 {vdd}
ren en_source en 1k
xodt pad en vdd vddq 0 odt
xwpad pad 0 cparasitic c=6f

.control
* resistance seen from the pad, termination on
alter vpad dc = 0.48
op
let r = (v(vddq) - v(pad))/vpad#branch
echo odt_resistance_0v48 = $&r

alter vpad dc = 0.5
op
let r = (v(vddq) - v(pad))/vpad#branch
echo odt_resistance_0v5 = $&r

alter vpad dc = 0.8
op
let r = (v(vddq) - v(pad))/vpad#branch
echo odt_resistance_0v8 = $&r

alter vpad dc = 1.1
op
let r = (v(vddq) - v(pad))/vpad#branch
echo odt_resistance_1v1 = $&r

alter vpad dc = 1.15
op
let r = (v(vddq) - v(pad))/vpad#branch
echo odt_resistance_1v15 = $&r

* leakage from vddq with the termination off, pad at the low level
alter ven dc = 0
alter vpad dc = 0.48
op
let leakage = -vddq#branch
echo odt_off_leakage = $&leakage
.endc
.end
