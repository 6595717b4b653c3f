* Ideal read clock chain for the known-answer check of the cml_pi benches' measures.
* It takes the place of the CHAIN and SLICER CLOCK LOADS sections of a copy of the deck.
* The interpolator's output crosses zero rising at
*   t = period*n + 0.6n + code*period/256 + shift,
* and cml_dcc, the converter and clkdrv follow 50, 150 and 200 ps later, so the interpolator
* to sclk is 400 ps. The shift is 400 ps per unit of supply scale above 1 and 600 ps per unit
* below it: +20 ps at 1.05 and +30 ps at 0.95. The dividers are squares of two and four
* periods that rise 50 ps after an sclk rising edge. The interpolator draws 1 mA and the
* quadrature generator 2 mA. Each stage takes the code that held when the interpolator's edge
* left it, through a matched line of its own delay, as a real chain's edge in flight does.
.param ideal_shift={scale > 1 ? 400p*(scale - 1) : 600p*(1 - scale)}
.param ideal_step={period/256}
.param ideal_origin={0.6n + ideal_shift}
* The code is the bits' weighted sum, continuous through their 30 ps edges, so that no source
* steps and the solver keeps its step.
bcode ideal_code 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7))/level
bp_p p_p 0 v = 0.2*sin(2*pi*(time - ideal_origin - v(ideal_code)*ideal_step)/period)
bp_n p_n 0 v = -0.2*sin(2*pi*(time - ideal_origin - v(ideal_code)*ideal_step)/period)
bc_p c_p 0 v = 0.2*sin(2*pi*(time - ideal_origin - 50p - 2*v(late_c)*ideal_step)/period)
bc_n c_n 0 v = -0.2*sin(2*pi*(time - ideal_origin - 50p - 2*v(late_c)*ideal_step)/period)
bcko cko 0 v = level*(0.5 + 0.5*tanh(8*sin(2*pi*(time - ideal_origin - 200p - 2*v(late_cko)*ideal_step)/period)))
bsclk sclk 0 v = level*(0.5 + 0.5*tanh(8*sin(2*pi*(time - ideal_origin - 400p - 2*v(late_sclk)*ideal_step)/period)))
bsclk_b sclk_b 0 v = level*(0.5 - 0.5*tanh(8*sin(2*pi*(time - ideal_origin - 400p - 2*v(late_sclk)*ideal_step)/period)))
bdiv500 ck_rx500 0 v = level*(0.5 + 0.5*tanh(8*sin(pi*(time - ideal_origin - 450p - 2*v(late_div)*ideal_step)/period)))
bdiv250 ck_rx250 0 v = level*(0.5 + 0.5*tanh(8*sin(pi*(time - ideal_origin - 450p - 2*v(late_div)*ideal_step)/(2*period))))
rcode ideal_code 0 1meg
* lines driven and ended in 50 ohm halve the code; the stages double it back
rsend_c ideal_code send_c 50
tline_c send_c 0 late_c 0 z0=50 td=50p
rend_c late_c 0 50
rsend_cko ideal_code send_cko 50
tline_cko send_cko 0 late_cko 0 z0=50 td=200p
rend_cko late_cko 0 50
rsend_sclk ideal_code send_sclk 50
tline_sclk send_sclk 0 late_sclk 0 z0=50 td=400p
rend_sclk late_sclk 0 50
rsend_div ideal_code send_div 50
tline_div send_div 0 late_div 0 z0=50 td=450p
rend_div late_div 0 50
rpi vdd_pi pi_load 1k
vpi_load pi_load 0 {vdd*scale - 1}
rquad vdd_quad quad_load 1k
vquad_load quad_load 0 {vdd*scale - 2}
rrck_p rck_p 0 1k
rrck_n rck_n 0 1k
rnet_a a_p a_n 1k
rnet_a0 a_p 0 1k
rnet_b b_p b_n 1k
rnet_b0 b_p 0 1k
rnet_i i_p i_n 1k
rnet_i0 i_p 0 1k
rnet_q q_p q_n 1k
rnet_q0 q_p 0 1k
rnet_ckb cko_b 0 1k
rnet_rx500b ck_rx500_b 0 1k
rnet_dcc dcc_low 0 1k
rnet_rst rst_n 0 1k
