* pad capacitance at 0.8 V and 1 GHz
* cells: pad_esd pod_drv odt
.include header.spice
.include cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* PAD CELL ALONE
vesd pad_esd 0 dc 0.8 ac 1
xesd pad_esd vddq 0 pad_esd

* WHOLE PAD IN WRITE MODE
* Driver gate low and termination off, as the pad looks between write bits driven high.
vall pad_all 0 dc 0.8 ac 1
xesd_all pad_all vddq 0 pad_esd
xdrv_all 0 pad_all 0 pod_drv
xodt_all pad_all 0 vdd vddq 0 odt

.ac lin 1 1g 1g

.control
run
let cap_esd = -imag(vesd#branch)/(2*pi*1e9)
let cap_all = -imag(vall#branch)/(2*pi*1e9)
let g_all = -real(vall#branch)
echo pad_esd_capacitance = $&cap_esd
echo pad_total_capacitance = $&cap_all
echo pad_total_conductance = $&g_all
.endc
.end
