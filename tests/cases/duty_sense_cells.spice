* duty_sense and its comparator, cut from the leaf netlists for the duty bench tests
.subckt duty_sense a b chop clk q vdd vss
*.PININFO a:I b:I chop:I clk:I q:O vdd:B vss:B
XR1 a filter_a vss rhigh w=0.5u l=100u m=1 b=0
XC1 filter_a vss cap_cmim w=26u l=26u m=1
XR2 b filter_b vss rhigh w=0.5u l=100u m=1 b=0
XC2 filter_b vss cap_cmim w=26u l=26u m=1
XM1 chop_b chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 chop_b chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 filter_a chop_b sense_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 filter_a chop sense_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM5 filter_b chop_b sense_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 filter_b chop sense_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM7 filter_b chop sense_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM8 filter_b chop_b sense_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM9 filter_a chop sense_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM10 filter_a chop_b sense_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
x1 sense_p sense_n clk q q_b vdd vss strongarm
.ends

.subckt strongarm inp inn clk q q_b vdd vss
*.PININFO inp:I inn:I clk:I q:O q_b:O vdd:B vss:B
XM1 drain_p inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 drain_n inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM0 tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM3 regen_p regen_n drain_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 regen_n regen_p drain_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5 regen_p regen_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM6 regen_n regen_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM7 regen_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 regen_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 drain_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 drain_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM11 regen_n clk regen_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM12 drain_n clk drain_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM13 set_q regen_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM14 set_q regen_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM15 set_q_b regen_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM16 set_q_b regen_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM17 hold_q_b set_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM18 hold_q set_q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM19 hold_q hold_q_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM20 hold_q hold_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM21 hold_q_b hold_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM22 hold_q_b hold_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM23 q hold_q_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM24 q hold_q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM25 q_b hold_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM26 q_b hold_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
