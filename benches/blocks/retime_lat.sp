* retime_lat on the even slicer at 1 Gb/s
* cells: strongarm retime_lat demux2
.include header.spice
.include cells.spice

.param vref={vddq*224/320} vlow={vref-0.1} vhigh={vref+0.1}

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* CLOCKS
.subckt clock_inverter y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XN y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
vclock clock_source 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)
xclock1 clock_mid clock_source vdd 0 clock_inverter
xclock2 sclk clock_mid vdd 0 clock_inverter
xclock3 sclk_b sclk vdd 0 clock_inverter
Xwire_sclk sclk 0 cparasitic C=20f
Xwire_sclk_b sclk_b 0 cparasitic C=20f
* divided clocks 100 ps after the rising sclk edge, as a div2 would give
vclock500 clock500_source 0 pulse(0 {vdd} 0.6n 30p 30p 0.97n 2n)
xclock500a ck500_b clock500_source vdd 0 clock_inverter
xclock500b ck500 ck500_b vdd 0 clock_inverter
vclock250 clock250_source 0 pulse(0 {vdd} 0.7n 30p 30p 1.97n 4n)
xclock250a ck250_b clock250_source vdd 0 clock_inverter
xclock250b ck250 ck250_b vdd 0 clock_inverter

* REFERENCE SOURCE, THE DAC SEEN FROM ITS OUTPUT
vref ref_source 0 {vref}
rref ref_source ref 10k
Xdecouple ref 0 cap_cmim w=45u l=45u m=1
Xwire_ref ref 0 cparasitic C=20f

* PAD, PRBS7 AT 1 GB/S, 100 MV EACH SIDE OF THE REFERENCE
vpad pad_source 0 pwl(0 {vlow}
+ 4.07n {vlow} 4.13n {vhigh}
+ 5.07n {vhigh} 5.13n {vlow}
+ 10.07n {vlow} 10.13n {vhigh}
+ 12.07n {vhigh} 12.13n {vlow}
+ 16.07n {vlow} 16.13n {vhigh}
+ 17.07n {vhigh} 17.13n {vlow}
+ 18.07n {vlow} 18.13n {vhigh}
+ 19.07n {vhigh} 19.13n {vlow}
+ 22.07n {vlow} 22.13n {vhigh}
+ 26.07n {vhigh} 26.13n {vlow}
+ 28.07n {vlow} 28.13n {vhigh}
+ 29.07n {vhigh} 29.13n {vlow}
+ 32.07n {vlow} 32.13n {vhigh}
+ 33.07n {vhigh} 33.13n {vlow}
+ 34.07n {vlow} 34.13n {vhigh}
+ 36.07n {vhigh} 36.13n {vlow}
+ 38.07n {vlow} 38.13n {vhigh})
rpad pad_source pad 25
cpad pad 0 200f

* EVEN SLICER, RETIMING LATCH AND FIRST DEMULTIPLEXER
xslicer pad ref sclk even q_b vdd 0 strongarm
Xwire_even even 0 cparasitic C=10f
xretime even sclk_b retimed vdd 0 retime_lat
Xwire_retimed retimed 0 cparasitic C=20f
xdemux retimed ck500 ck500_b word0 word1 vdd 0 demux2
Xwire_word0 word0 0 cparasitic C=10f
Xwire_word1 word1 0 cparasitic C=10f

.tran 5p 39.5n
.control
run
compose pattern values 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1
let errors = 0
let n = 1
while n < 38
  let at_time = 1.57e-9 + n * 1e-9
  let w = (time ge at_time) * (time le at_time + 50p)
  let level = mean(v(retimed) * w) / mean(w)
  let decided = level gt 0.6
  if decided ne pattern[n]
    let errors = errors + 1
    echo miss $&n
  end
  let n = n + 1
end
echo bits_checked = 37
echo bit_errors = $&errors
meas tran slicer_clock_to_q trig v(sclk) val=0.6 rise=5 targ v(even) val=0.6 rise=1
meas tran retime_open_to_q trig v(sclk_b) val=0.6 rise=5 targ v(retimed) val=0.6 rise=1
meas tran retime_fall_edge_to_q trig v(sclk) val=0.6 fall=5 targ v(retimed) val=0.6 rise=1
.endc
.end
