* Behavioural stand-ins for the quick lane deck. Never used by sign-off.

.model qk_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=5p fall_delay=5p)
.model qk_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p input_load=1f)
.model qk_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=20p fall_delay=20p)
.model qk_lat d_dlatch(data_delay=30p enable_delay=30p set_delay=30p reset_delay=30p rise_delay=20p fall_delay=20p)
.model qk_inv d_inverter(rise_delay=10p fall_delay=10p)
.model qk_and d_and(rise_delay=10p fall_delay=10p)
.model qk_or d_or(rise_delay=10p fall_delay=10p)

* CML
.subckt cml_bias nbias vdd vss
bb nbias vss v=0.6
.ends
.subckt clk_term in_p in_n cm vdd vss
r1 in_p cm 50
r2 cm in_n 50
r3 vdd cm 2k
r4 cm vss 6k
c1 cm vss 2p
.ends
.subckt ck_ac in_p in_n out_p out_n vdd vss
c1 in_p out_p 1p
c2 in_n out_n 1p
r1 out_p mid 5k
r2 out_n mid 5k
bm mid vss v=0.9
.ends
.subckt cml_buf in_p in_n out_p out_n nbias vdd vss
bp xp vss v=v(vdd)-0.3+0.3*tanh(8*(v(in_p)-v(in_n)))
bn xn vss v=v(vdd)-0.3-0.3*tanh(8*(v(in_p)-v(in_n)))
rp xp out_p 1k
rn xn out_n 1k
cp out_p vss 30f
cn out_n vss 30f
.ends
.subckt cml_clkdrv in_p in_n out_p out_n nbias vdd vss
xs in_p in_n out_p out_n nbias vdd vss cml_buf
.ends
.subckt cml_dcc in_p in_n out_p out_n nbias code0 code1 code2 code3 code4 code5 code6 half vdd vss
bc c vss v=(v(code0)>0.6)+2*(v(code1)>0.6)+4*(v(code2)>0.6)+8*(v(code3)>0.6)+16*(v(code4)>0.6)+32*(v(code5)>0.6)+64*(v(code6)>0.6)
bk k vss v=1+(v(half)>0.6)
bp xp vss v=v(vdd)-0.3+0.3*tanh(8*(v(in_p)-v(in_n))+0.05*v(k)*(v(c)-64))
bn xn vss v=v(vdd)-0.3-0.3*tanh(8*(v(in_p)-v(in_n))+0.05*v(k)*(v(c)-64))
rp xp out_p 1k
rn xn out_n 1k
cp out_p vss 30f
cn out_n vss 30f
.ends
.subckt cml2cmos in_p in_n out vdd vss
bo x vss v=0.6*(1+tanh(20*(v(in_p)-v(in_n))))
ro x out 1k
co out vss 20f
.ends
.subckt cml2cmos_diff in_p in_n out out_b vdd vss
x1 in_p in_n out vdd vss cml2cmos
x2 in_n in_p out_b vdd vss cml2cmos
.ends

* CMOS TIMING
.subckt div2 clk clk_b rst_n q q_b vdd vss
aclk [clk rst_n] [dclk drst_n] qk_adc
ainv drst_n drst qk_inv
aff dqb dclk null drst dq dqb qk_dff
aout [dq dqb] [q q_b] qk_dac
.ends
.subckt mux2_latch d0 d1 clk clk_b q vdd vss
ain [d0 d1 clk] [dd0 dd1 dclk] qk_adc
af0 dd0 dclk null null r0 null qk_dff
af1 dd1 dclk null null r1 null qk_dff
aib dclk dclkb qk_inv
aa0 [r0 dclk] s0 qk_and
aa1 [r1 dclkb] s1 qk_and
ao [s0 s1] dq qk_or
aout [dq] [q] qk_dac
.ends
.subckt cml_pmux d_even d_odd ck_p ck_n out_p out_n nbias vdd vss
bck cks vss v=v(ck_p)-v(ck_n)+0.6
ain [d_even d_odd cks] [de do dck] qk_adc
af0 de dck null null r0 null qk_dff
af1 do dck null null r1 null qk_dff
aib dck dckb qk_inv
aa0 [r0 dck] s0 qk_and
aa1 [r1 dckb] s1 qk_and
ao [s0 s1] dq qk_or
aout [dq] [qa] qk_dac
bp xp vss v=v(vdd)-0.3+0.3*tanh(8*(v(qa)-0.6))
bn xn vss v=v(vdd)-0.3-0.3*tanh(8*(v(qa)-0.6))
rp xp out_p 1k
rn xn out_n 1k
cp out_p vss 20f
cn out_n vss 20f
.ends
.subckt retime_lat d clk_b q vdd vss
ain [d clk_b] [dd den] qk_adc
al dd den null null dq null qk_lat
aout [dq] [q] qk_dac
.ends
.subckt demux2 d clk clk_b q0 q1 vdd vss
ain [d clk] [dd dclk] qk_adc
aib dclk dclkb qk_inv
af dd dclk null null a null qk_dff
a0 a dclkb null null dq0 null qk_dff
a1 dd dclkb null null dq1 null qk_dff
aout [dq0 dq1] [q0 q1] qk_dac
.ends
.subckt strongarm inp inn clk q q_b vdd vss
bd x vss v=0.6+0.6*tanh(50*(v(inp)-v(inn)))
ain [x clk] [dx dclk] qk_adc
af dx dclk null null dq dqb qk_dff
aout [dq dqb] [q q_b] qk_dac
.ends

* PAD AND DRIVER
.subckt predrv in oe out vdd vss
bo x vss v=v(vdd)*(v(oe)>0.6)*0.5*(1-tanh(20*(v(in)-0.6)))
ro x out 1k
co out vss 30f
.ends
.subckt pod_drv in pad vss
bi pad vss i=v(pad,vss)/40*min(max(v(in)/1.2,0),1)
.ends
.subckt pad_esd pad vddq vss
c1 pad vss 200f
.ends
.subckt odt pad en vdd vddq vss
bi vddq pad i=v(vddq,pad)/60*min(max(v(en)/1.2,0),1)
.ends
.subckt rdac code0 code1 code2 code3 code4 code5 code6 ref vdd vddq vss
bc c vss v=(v(code0)>0.6)+2*(v(code1)>0.6)+4*(v(code2)>0.6)+8*(v(code3)>0.6)+16*(v(code4)>0.6)+32*(v(code5)>0.6)+64*(v(code6)>0.6)
br x vss v=v(vddq)*(0.5+0.4*v(c)/127)
rr x ref 1k
cr ref vss 1p
.ends
.subckt edge_latch clk_set clk_reset q q_b vdd vss
* two toggle flops, one on each clock's rising edge; q is high after a set edge
aai [clk_set clk_reset] [ds dr] qk_adc
afa nai ds null null na nai qk_dff
afb nbi dr null null nb nbi qk_dff
aax [na nb] dq qk_xor
aan dq dqb qk_inv
aao [dq dqb] [qx qbx] qk_dac
rq qx q 100
rqb qbx q_b 100
cq q vss 5f
cqb q_b vss 5f
.model qk_xor d_xor(rise_delay=10p fall_delay=10p)
.ends
.subckt duty_sense a b chop clk q vdd vss
ra a fa 3meg
ca fa vss 100f
rb b fb 3meg
cb fb vss 100f
bs x vss v=0.6+0.6*tanh(50*(v(fa)-v(fb))*(1-2*(v(chop)>0.6)))
ain [x clk] [dx dclk] qk_adc
af dx dclk null null dq null qk_dff
aout [dq] [q] qk_dac
.ends

* READ CLOCK
.subckt clkdrv in sclk sclk_b vdd vss
bo x vss v=0.6*(1+tanh(20*(v(in)-0.6)))
bb xb vss v=0.6*(1-tanh(20*(v(in)-0.6)))
ro x sclk 1k
rb xb sclk_b 1k
co sclk vss 20f
cb sclk_b vss 20f
.ends
.subckt replica in out vdd vss
bi x0 vss v=v(in)
rs x0 x1 50
t1 x1 vss x vss z0=50 td=150p
rt x vss 50
cx x vss 10f
bo y vss v=0.6*(1+tanh(8*(v(x)-0.3)))
ro y out 1k
co out vss 20f
.ends

* Delay line: five coarse and five fine binary stages, each a lossless line or a bypass
.subckt dcdl in coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 half out vdd vss
bx0 x0 vss v=v(in)
bs0 s0 vss v=v(x0)
rs0 s0 t0 50
t0 t0 vss d0 vss z0=50 td=50p
rd0 d0 vss 50
bm0 x1 vss v=(v(coarse0)>0.6) ? 2*v(d0) : v(x0)
bs1 s1 vss v=v(x1)
rs1 s1 t1 50
t1 t1 vss d1 vss z0=50 td=100p
rd1 d1 vss 50
bm1 x2 vss v=(v(coarse1)>0.6) ? 2*v(d1) : v(x1)
bs2 s2 vss v=v(x2)
rs2 s2 t2 50
t2 t2 vss d2 vss z0=50 td=200p
rd2 d2 vss 50
bm2 x3 vss v=(v(coarse2)>0.6) ? 2*v(d2) : v(x2)
bs3 s3 vss v=v(x3)
rs3 s3 t3 50
t3 t3 vss d3 vss z0=50 td=400p
rd3 d3 vss 50
bm3 x4 vss v=(v(coarse3)>0.6) ? 2*v(d3) : v(x3)
bs4 s4 vss v=v(x4)
rs4 s4 t4 50
t4 t4 vss d4 vss z0=50 td=800p
rd4 d4 vss 50
bm4 x5 vss v=(v(coarse4)>0.6) ? 2*v(d4) : v(x4)
bs5 s5 vss v=v(x5)
rs5 s5 t5 50
t5 t5 vss d5 vss z0=50 td=3p
rd5 d5 vss 50
bm5 x6 vss v=(v(fine0)>0.6) ? 2*v(d5) : v(x5)
bs6 s6 vss v=v(x6)
rs6 s6 t6 50
t6 t6 vss d6 vss z0=50 td=6p
rd6 d6 vss 50
bm6 x7 vss v=(v(fine1)>0.6) ? 2*v(d6) : v(x6)
bs7 s7 vss v=v(x7)
rs7 s7 t7 50
t7 t7 vss d7 vss z0=50 td=12p
rd7 d7 vss 50
bm7 x8 vss v=(v(fine2)>0.6) ? 2*v(d7) : v(x7)
bs8 s8 vss v=v(x8)
rs8 s8 t8 50
t8 t8 vss d8 vss z0=50 td=24p
rd8 d8 vss 50
bm8 x9 vss v=(v(fine3)>0.6) ? 2*v(d8) : v(x8)
bs9 s9 vss v=v(x9)
rs9 s9 t9 50
t9 t9 vss d9 vss z0=50 td=48p
rd9 d9 vss 50
bm9 x10 vss v=(v(fine4)>0.6) ? 2*v(d9) : v(x9)
ro x10 out 1k
co out vss 20f
.ends
