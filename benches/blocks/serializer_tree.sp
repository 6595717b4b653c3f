Two levels of mux2_latch with div2 clocks, checked bit by bit
* cells: div2 mux2_latch
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* CLOCK AND RESET
* 1 GHz CMOS clock with rising crossings at whole nanoseconds
vclock clock_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vclock_b clock_b_source 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
rclock clock_source clock 200
rclock_b clock_b_source clock_b 200
vreset rst_n 0 pwl(0 0 2n 0 2.05n {vdd})

* DIVIDERS
xdivide500 clock clock_b rst_n clock500 clock500_b vdd 0 div2
xdivide250 clock500 clock500_b rst_n clock250 clock250_b vdd 0 div2
xwire1 clock500 0 cparasitic C=20f
xwire2 clock500_b 0 cparasitic C=20f
xwire3 clock250 0 cparasitic C=30f
xwire4 clock250_b 0 cparasitic C=30f

* WORDS
* flip-flop outputs launched 150 ps after each rising edge of clock250 (3.32 ns + 4k ns)
vwd0 wd0_source 0 pwl(0 0 3.47n 0 3.55n {vdd} 7.47n {vdd} 7.55n 0 11.47n 0 11.55n {vdd} 15.47n {vdd} 15.55n 0 19.47n 0 19.55n {vdd} 23.47n {vdd} 23.55n 0)
rwd0 wd0_source wd0 500
vwd1 wd1_source 0 pwl(0 0 3.47n 0 3.55n 0 7.47n 0 7.55n {vdd} 11.47n {vdd} 11.55n {vdd} 15.47n {vdd} 15.55n 0 19.47n 0 19.55n 0 23.47n 0 23.55n {vdd})
rwd1 wd1_source wd1 500
vwd2 wd2_source 0 pwl(0 0 3.47n 0 3.55n {vdd} 7.47n {vdd} 7.55n {vdd} 11.47n {vdd} 11.55n 0 15.47n 0 15.55n {vdd} 19.47n {vdd} 19.55n 0 23.47n 0 23.55n 0)
rwd2 wd2_source wd2 500
vwd3 wd3_source 0 pwl(0 0 3.47n 0 3.55n {vdd} 7.47n {vdd} 7.55n 0 11.47n 0 11.55n 0 15.47n 0 15.55n 0 19.47n 0 19.55n {vdd} 23.47n {vdd} 23.55n {vdd})
rwd3 wd3_source wd3 500
vwd4 wd4_source 0 pwl(0 0 3.47n 0 3.55n 0 7.47n 0 7.55n {vdd} 11.47n {vdd} 11.55n 0 15.47n 0 15.55n {vdd} 19.47n {vdd} 19.55n {vdd} 23.47n {vdd} 23.55n 0)
rwd4 wd4_source wd4 500
vwd5 wd5_source 0 pwl(0 0 3.47n 0 3.55n 0 7.47n 0 7.55n 0 11.47n 0 11.55n {vdd} 15.47n {vdd} 15.55n {vdd} 19.47n {vdd} 19.55n 0 23.47n 0 23.55n {vdd})
rwd5 wd5_source wd5 500
vwd6 wd6_source 0 pwl(0 0 3.47n 0 3.55n {vdd} 7.47n {vdd} 7.55n 0 11.47n 0 11.55n {vdd} 15.47n {vdd} 15.55n {vdd} 19.47n {vdd} 19.55n {vdd} 23.47n {vdd} 23.55n 0)
rwd6 wd6_source wd6 500
vwd7 wd7_source 0 pwl(0 0 3.47n 0 3.55n 0 7.47n 0 7.55n {vdd} 11.47n {vdd} 11.55n 0 15.47n 0 15.55n {vdd} 19.47n {vdd} 19.55n 0 23.47n 0 23.55n {vdd})
rwd7 wd7_source wd7 500

* 8:4 AT 250 MHZ
* pairs (0,4) (2,6) (1,5) (3,7) give serial order wd0 to wd7 after cml_pmux
xmux_a wd0 wd4 clock250 clock250_b stream_a vdd 0 mux2_latch
xmux_b wd2 wd6 clock250 clock250_b stream_b vdd 0 mux2_latch
xmux_c wd1 wd5 clock250 clock250_b stream_c vdd 0 mux2_latch
xmux_d wd3 wd7 clock250 clock250_b stream_d vdd 0 mux2_latch
xwire5 stream_a 0 cparasitic C=6f
xwire6 stream_b 0 cparasitic C=6f
xwire7 stream_c 0 cparasitic C=6f
xwire8 stream_d 0 cparasitic C=6f

* 4:2 AT 500 MHZ
xmux_even stream_a stream_b clock500 clock500_b even vdd 0 mux2_latch
xmux_odd stream_c stream_d clock500 clock500_b odd vdd 0 mux2_latch

* CML_PMUX INPUT LOAD
* its complement inverter, one 4 um switch gate and 50 um of wire
.subckt pmux_input in vdd vss
xn in_b in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp in_b in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xswitch vdd in tail vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtail tail vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xwire in vss cparasitic C=10f
.ends
xload_even even vdd 0 pmux_input
xload_odd odd vdd 0 pmux_input

.control
tran 1p 30n

* BIT CHECK
* word n reaches cml_pmux at the clock rising edges 10 + 4n + j ns, even = wd(2j), odd = wd(2j+1)
compose expected_even values 1 1 0 1 0 1 1 0 1 0 0 1 0 1 1 1 1 0 1 1
compose expected_odd values 0 1 0 0 1 0 0 1 1 0 1 0 0 0 1 1 0 1 0 0
let errors = 0
let index = 0
while index < 20
  let sample_time = (10 + index) * 1e-9
  meas tran even_level find v(even) at=$&sample_time
  meas tran odd_level find v(odd) at=$&sample_time
  let even_bit = even_level gt 0.6
  let odd_bit = odd_level gt 0.6
  let errors = errors + abs(even_bit - expected_even[index]) + abs(odd_bit - expected_odd[index])
  let index = index + 1
end
let bits_checked = 40
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&errors"

* LAUNCH TIMING AT THE CML_PMUX INPUTS
* a stream edge after clock edge k is the hold margin, one period minus it the setup margin
meas tran clock500_delay when v(clock500)=0.6 rise=3
meas tran even_edge when v(even)=0.6 cross=5
meas tran odd_edge when v(odd)=0.6 cross=5
let clock500_delay_ps = (clock500_delay - 7e-9) * 1e12
echo "clock500_delay_ps = $&clock500_delay_ps"
let even_edge_ps = (even_edge - floor(even_edge * 1e9) * 1e-9) * 1e12
let odd_edge_ps = (odd_edge - floor(odd_edge * 1e9) * 1e-9) * 1e12
echo "even_edge_after_clock_ps = $&even_edge_ps"
echo "odd_edge_after_clock_ps = $&odd_edge_ps"
.endc
.end
