* demux2 tree on the odd slicer at 1 Gb/s
* cells: strongarm demux2
.include header.spice
.include cells.spice
.include stdcells.spice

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
+ 4.59n {vlow} 4.65n {vhigh}
+ 5.59n {vhigh} 5.65n {vlow}
+ 10.59n {vlow} 10.65n {vhigh}
+ 12.59n {vhigh} 12.65n {vlow}
+ 16.59n {vlow} 16.65n {vhigh}
+ 17.59n {vhigh} 17.65n {vlow}
+ 18.59n {vlow} 18.65n {vhigh}
+ 19.59n {vhigh} 19.65n {vlow}
+ 22.59n {vlow} 22.65n {vhigh}
+ 26.59n {vhigh} 26.65n {vlow}
+ 28.59n {vlow} 28.65n {vhigh}
+ 29.59n {vhigh} 29.65n {vlow}
+ 32.59n {vlow} 32.65n {vhigh}
+ 33.59n {vhigh} 33.65n {vlow}
+ 34.59n {vlow} 34.65n {vhigh}
+ 36.59n {vhigh} 36.65n {vlow}
+ 38.59n {vlow} 38.65n {vhigh})
rpad pad_source pad 25
cpad pad 0 200f

* ODD SLICER
xslicer pad ref sclk_b odd q_b vdd 0 strongarm
Xwire_odd odd 0 cparasitic C=20f

* 1:2 AT 500 MHZ, THEN 1:2 AT 250 MHZ
xfirst odd ck500 ck500_b first0 first1 vdd 0 demux2
Xwire_first0 first0 0 cparasitic C=20f
Xwire_first1 first1 0 cparasitic C=20f
xsecond_a first0 ck250 ck250_b word0 word2 vdd 0 demux2
xsecond_b first1 ck250 ck250_b word1 word3 vdd 0 demux2
Xwire_word0 word0 0 cparasitic C=20f
Xwire_word1 word1 0 cparasitic C=20f
Xwire_word2 word2 0 cparasitic C=20f
Xwire_word3 word3 0 cparasitic C=20f

* KIT FLIP-FLOPS ON THE RISING CK250 EDGE, AS THE LOGIC WILL CAPTURE
xflop0 rd0 rd0_b ck250 word0 vdd vdd 0 sg13g2_dfrbp_1
xflop1 rd1 rd1_b ck250 word1 vdd vdd 0 sg13g2_dfrbp_1
xflop2 rd2 rd2_b ck250 word2 vdd vdd 0 sg13g2_dfrbp_1
xflop3 rd3 rd3_b ck250 word3 vdd vdd 0 sg13g2_dfrbp_1

.tran 5p 39.5n
.control
run
compose pattern values 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1
let errors = 0
let j = 1
while j < 9
  let at_time = 6.77e-9 + 4e-9 * j
  let w = (time ge at_time) * (time le at_time + 50p)
  let k = 0
  while k < 4
    if k = 0
      let level = mean(v(rd0) * w) / mean(w)
    end
    if k = 1
      let level = mean(v(rd1) * w) / mean(w)
    end
    if k = 2
      let level = mean(v(rd2) * w) / mean(w)
    end
    if k = 3
      let level = mean(v(rd3) * w) / mean(w)
    end
    let decided = level gt 0.6
    if decided ne pattern[4 * j - 3 + k]
      let errors = errors + 1
    end
    let k = k + 1
  end
  let j = j + 1
end
echo bits_checked = 32
echo bit_errors = $&errors
meas tran slicer_clock_to_q trig v(sclk_b) val=0.6 rise=5 targ v(odd) val=0.6 rise=1
meas tran first_clock_to_q0 trig v(ck500) val=0.6 fall=7 targ v(first0) val=0.6 rise=1
meas tran first_clock_to_q1 trig v(ck500) val=0.6 fall=3 targ v(first1) val=0.6 rise=1
meas tran first_setup_slack trig v(odd) val=0.6 rise=1 targ v(ck500) val=0.6 fall=3
.endc
.end
