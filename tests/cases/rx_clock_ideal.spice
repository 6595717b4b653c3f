* READ CLOCK
* Ideal read clock for the known-answer check of the rx_clock bench's measures.
* The interpolator's output crosses zero rising at
*   t = 0.53n + code*period/256 + n*period,
* cml_dcc follows 60 ps later and sclk 250 ps + 0.1 ps per code after the interpolator, so
* the interpolator to sclk is 250 ps at code 0, 259.6 ps at code 96 and 253.2 ps at code 32.
* sclk_b rises half a period plus 7 ps less 0.15 ps per code after sclk: +7 ps at code 0,
* -7.4 ps at code 96 and +2.2 ps at code 32. The reference output follows the pad's own
* crossing by 90 ps through a line and the replica output follows sclk by 110 ps.
.subckt rx_clock rck_p rck_n half
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 chop dclk q_duty
+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll
+ sclk sclk_b nbias vdd vss
bcode ideal_code vss v = (v(pi0) + 2*v(pi1) + 4*v(pi2) + 8*v(pi3) + 16*v(pi4) + 32*v(pi5)
+ + 64*v(pi6) + 128*v(pi7))/level
rcode ideal_code vss 1meg
bp_p p_p vss v = 0.2*sin(2*pi*(time - 0.53n - v(ideal_code)*period/256)/period)
bp_n p_n vss v = -0.2*sin(2*pi*(time - 0.53n - v(ideal_code)*period/256)/period)
bc_p c_p vss v = 0.2*sin(2*pi*(time - 0.53n - 60p - v(ideal_code)*period/256)/period)
bc_n c_n vss v = -0.2*sin(2*pi*(time - 0.53n - 60p - v(ideal_code)*period/256)/period)
bsclk sclk vss v = level*(0.5 + 0.5*tanh(8*sin(2*pi*(time - 0.53n - 250p - v(ideal_code)*(period/256 + 0.1p))/period)))
bsclk_b sclk_b vss v = level*(0.5 - 0.5*tanh(8*sin(2*pi*(time - 0.53n - 257p
+ - v(ideal_code)*(period/256 + 0.1p - 0.15p))/period)))
brep rep vss v = level*(0.5 + 0.5*tanh(8*sin(2*pi*(time - 0.53n - 360p - v(ideal_code)*(period/256 + 0.1p))/period)))
* a soft comparator on the pad pair, through a line driven and ended in 50 ohm that halves it
bpad pad vss v = level*(1 + tanh(3*(v(rck_p) - v(rck_n))))
rsend pad send 50
tline send vss late vss z0=50 td=90p
rend late vss 50
bref ref vss v = v(late)
rnet_q_duty q_duty vss 1k
rnet_q_dll q_dll vss 1k
rnet_nbias nbias vss 100k
.ends rx_clock

* SLICER CLOCK LOADS
* ck_rx500 is high for one sclk period, 50 ps after sclk rises.
bcode ideal_code 0 v = (v(pi0) + 2*v(pi1) + 4*v(pi2) + 8*v(pi3) + 16*v(pi4) + 32*v(pi5)
+ + 64*v(pi6) + 128*v(pi7))/level
rcode ideal_code 0 1meg
bdiv500 ck_rx500 0 v = level*(0.5 + 0.5*tanh(8*sin(pi*(time - 0.53n - 300p - v(ideal_code)*(period/256 + 0.1p))/period)))
