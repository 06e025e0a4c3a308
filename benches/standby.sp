Standby current of the macro
* ---------------------------------------------------------------
* standby.sp: macro standby current, CLK stopped low and high
* ---------------------------------------------------------------
.include spice/array.spice
.include spice/ninecell_core.spice
.include spice/march_cm_mapped.spice

* Supplies
* The engine shares VDD with the core through an ammeter.
Vvdd    vdd        0          {vdd}
Vvdda   vdda       0          {vdd}
Vengine vdd        vdd_engine 0

* Clock stopped low, then high from 20 ns
Vclk  clk_source  0 pwl(0 0 19.95n 0 20.05n {vdd})
Rclk  clk_source  clk  50

* Pins
* CEN is high as standby requires, which is also T_CEN's parked level.
* WEN, A and D take the opposite of the engine's parked outputs (T_WEN
* high, T_A 0, T_D low), so that each latch's idle input stage holds the
* other level. TM is low and the engine is held in reset.
Vhigh high_source 0 pwl(0 {vdd})
Vlow  low_source  0 pwl(0 0)
Rcen  high_source cen   50
Rwen  low_source  wen   50
Rtm   low_source  tm    50
Rrst  low_source  rst_n 50
Ra0   high_source a0   50
Ra1   high_source a1   50
Ra2   high_source a2   50
Ra3   high_source a3   50
Rd0   high_source d0   50
Rd1   high_source d1   50
Rd2   high_source d2   50
Rd3   high_source d3   50
Rd4   high_source d4   50
Rd5   high_source d5   50
Rd6   high_source d6   50
Rd7   high_source d7   50
Rd8   high_source d8   50
Rd9   high_source d9   50
Rd10  high_source d10  50
Rd11  high_source d11  50
Rd12  high_source d12  50
Rd13  high_source d13  50
Rd14  high_source d14  50
Rd15  high_source d15  50

* Core and output loads
Xcore clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ tm t_cen t_wen t_a0 t_a1 t_a2 t_a3 t_d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda 0 ninecell_core
Cload_q0  q0  0 10f
Cload_q1  q1  0 10f
Cload_q2  q2  0 10f
Cload_q3  q3  0 10f
Cload_q4  q4  0 10f
Cload_q5  q5  0 10f
Cload_q6  q6  0 10f
Cload_q7  q7  0 10f
Cload_q8  q8  0 10f
Cload_q9  q9  0 10f
Cload_q10 q10 0 10f
Cload_q11 q11 0 10f
Cload_q12 q12 0 10f
Cload_q13 q13 0 10f
Cload_q14 q14 0 10f
Cload_q15 q15 0 10f

* Engine and status loads
Xengine clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ t_cen t_wen t_a0 t_a1 t_a2 t_a3 t_d bist_done bist_pass
+ bist_fail_addr0 bist_fail_addr1 bist_fail_addr2 bist_fail_addr3 vdd_engine 0 march_cm_mapped
Cload_bist_done       bist_done       0 10f
Cload_bist_pass       bist_pass       0 10f
Cload_bist_fail_addr0 bist_fail_addr0 0 10f
Cload_bist_fail_addr1 bist_fail_addr1 0 10f
Cload_bist_fail_addr2 bist_fail_addr2 0 10f
Cload_bist_fail_addr3 bist_fail_addr3 0 10f

* Every cell holds 0, output stages alternate
* A stored 0 turns on the read pull-down, so each read port leaks
* through one off RWL device, the worse of the two states.
.ic v(xcore.xarray.xcell_0_0.q)=0 v(xcore.xarray.xcell_0_0.qb)={vdd} v(xcore.xarray.xcell_0_1.q)=0 v(xcore.xarray.xcell_0_1.qb)={vdd} v(xcore.xarray.xcell_0_2.q)=0 v(xcore.xarray.xcell_0_2.qb)={vdd} v(xcore.xarray.xcell_0_3.q)=0 v(xcore.xarray.xcell_0_3.qb)={vdd} v(xcore.xarray.xcell_0_4.q)=0 v(xcore.xarray.xcell_0_4.qb)={vdd} v(xcore.xarray.xcell_0_5.q)=0 v(xcore.xarray.xcell_0_5.qb)={vdd} v(xcore.xarray.xcell_0_6.q)=0 v(xcore.xarray.xcell_0_6.qb)={vdd} v(xcore.xarray.xcell_0_7.q)=0 v(xcore.xarray.xcell_0_7.qb)={vdd} v(xcore.xarray.xcell_0_8.q)=0 v(xcore.xarray.xcell_0_8.qb)={vdd} v(xcore.xarray.xcell_0_9.q)=0 v(xcore.xarray.xcell_0_9.qb)={vdd} v(xcore.xarray.xcell_0_10.q)=0 v(xcore.xarray.xcell_0_10.qb)={vdd} v(xcore.xarray.xcell_0_11.q)=0 v(xcore.xarray.xcell_0_11.qb)={vdd} v(xcore.xarray.xcell_0_12.q)=0 v(xcore.xarray.xcell_0_12.qb)={vdd} v(xcore.xarray.xcell_0_13.q)=0 v(xcore.xarray.xcell_0_13.qb)={vdd} v(xcore.xarray.xcell_0_14.q)=0 v(xcore.xarray.xcell_0_14.qb)={vdd} v(xcore.xarray.xcell_0_15.q)=0 v(xcore.xarray.xcell_0_15.qb)={vdd}
.ic v(xcore.xarray.xcell_1_0.q)=0 v(xcore.xarray.xcell_1_0.qb)={vdd} v(xcore.xarray.xcell_1_1.q)=0 v(xcore.xarray.xcell_1_1.qb)={vdd} v(xcore.xarray.xcell_1_2.q)=0 v(xcore.xarray.xcell_1_2.qb)={vdd} v(xcore.xarray.xcell_1_3.q)=0 v(xcore.xarray.xcell_1_3.qb)={vdd} v(xcore.xarray.xcell_1_4.q)=0 v(xcore.xarray.xcell_1_4.qb)={vdd} v(xcore.xarray.xcell_1_5.q)=0 v(xcore.xarray.xcell_1_5.qb)={vdd} v(xcore.xarray.xcell_1_6.q)=0 v(xcore.xarray.xcell_1_6.qb)={vdd} v(xcore.xarray.xcell_1_7.q)=0 v(xcore.xarray.xcell_1_7.qb)={vdd} v(xcore.xarray.xcell_1_8.q)=0 v(xcore.xarray.xcell_1_8.qb)={vdd} v(xcore.xarray.xcell_1_9.q)=0 v(xcore.xarray.xcell_1_9.qb)={vdd} v(xcore.xarray.xcell_1_10.q)=0 v(xcore.xarray.xcell_1_10.qb)={vdd} v(xcore.xarray.xcell_1_11.q)=0 v(xcore.xarray.xcell_1_11.qb)={vdd} v(xcore.xarray.xcell_1_12.q)=0 v(xcore.xarray.xcell_1_12.qb)={vdd} v(xcore.xarray.xcell_1_13.q)=0 v(xcore.xarray.xcell_1_13.qb)={vdd} v(xcore.xarray.xcell_1_14.q)=0 v(xcore.xarray.xcell_1_14.qb)={vdd} v(xcore.xarray.xcell_1_15.q)=0 v(xcore.xarray.xcell_1_15.qb)={vdd}
.ic v(xcore.xarray.xcell_2_0.q)=0 v(xcore.xarray.xcell_2_0.qb)={vdd} v(xcore.xarray.xcell_2_1.q)=0 v(xcore.xarray.xcell_2_1.qb)={vdd} v(xcore.xarray.xcell_2_2.q)=0 v(xcore.xarray.xcell_2_2.qb)={vdd} v(xcore.xarray.xcell_2_3.q)=0 v(xcore.xarray.xcell_2_3.qb)={vdd} v(xcore.xarray.xcell_2_4.q)=0 v(xcore.xarray.xcell_2_4.qb)={vdd} v(xcore.xarray.xcell_2_5.q)=0 v(xcore.xarray.xcell_2_5.qb)={vdd} v(xcore.xarray.xcell_2_6.q)=0 v(xcore.xarray.xcell_2_6.qb)={vdd} v(xcore.xarray.xcell_2_7.q)=0 v(xcore.xarray.xcell_2_7.qb)={vdd} v(xcore.xarray.xcell_2_8.q)=0 v(xcore.xarray.xcell_2_8.qb)={vdd} v(xcore.xarray.xcell_2_9.q)=0 v(xcore.xarray.xcell_2_9.qb)={vdd} v(xcore.xarray.xcell_2_10.q)=0 v(xcore.xarray.xcell_2_10.qb)={vdd} v(xcore.xarray.xcell_2_11.q)=0 v(xcore.xarray.xcell_2_11.qb)={vdd} v(xcore.xarray.xcell_2_12.q)=0 v(xcore.xarray.xcell_2_12.qb)={vdd} v(xcore.xarray.xcell_2_13.q)=0 v(xcore.xarray.xcell_2_13.qb)={vdd} v(xcore.xarray.xcell_2_14.q)=0 v(xcore.xarray.xcell_2_14.qb)={vdd} v(xcore.xarray.xcell_2_15.q)=0 v(xcore.xarray.xcell_2_15.qb)={vdd}
.ic v(xcore.xarray.xcell_3_0.q)=0 v(xcore.xarray.xcell_3_0.qb)={vdd} v(xcore.xarray.xcell_3_1.q)=0 v(xcore.xarray.xcell_3_1.qb)={vdd} v(xcore.xarray.xcell_3_2.q)=0 v(xcore.xarray.xcell_3_2.qb)={vdd} v(xcore.xarray.xcell_3_3.q)=0 v(xcore.xarray.xcell_3_3.qb)={vdd} v(xcore.xarray.xcell_3_4.q)=0 v(xcore.xarray.xcell_3_4.qb)={vdd} v(xcore.xarray.xcell_3_5.q)=0 v(xcore.xarray.xcell_3_5.qb)={vdd} v(xcore.xarray.xcell_3_6.q)=0 v(xcore.xarray.xcell_3_6.qb)={vdd} v(xcore.xarray.xcell_3_7.q)=0 v(xcore.xarray.xcell_3_7.qb)={vdd} v(xcore.xarray.xcell_3_8.q)=0 v(xcore.xarray.xcell_3_8.qb)={vdd} v(xcore.xarray.xcell_3_9.q)=0 v(xcore.xarray.xcell_3_9.qb)={vdd} v(xcore.xarray.xcell_3_10.q)=0 v(xcore.xarray.xcell_3_10.qb)={vdd} v(xcore.xarray.xcell_3_11.q)=0 v(xcore.xarray.xcell_3_11.qb)={vdd} v(xcore.xarray.xcell_3_12.q)=0 v(xcore.xarray.xcell_3_12.qb)={vdd} v(xcore.xarray.xcell_3_13.q)=0 v(xcore.xarray.xcell_3_13.qb)={vdd} v(xcore.xarray.xcell_3_14.q)=0 v(xcore.xarray.xcell_3_14.qb)={vdd} v(xcore.xarray.xcell_3_15.q)=0 v(xcore.xarray.xcell_3_15.qb)={vdd}
.ic v(xcore.xarray.xcell_4_0.q)=0 v(xcore.xarray.xcell_4_0.qb)={vdd} v(xcore.xarray.xcell_4_1.q)=0 v(xcore.xarray.xcell_4_1.qb)={vdd} v(xcore.xarray.xcell_4_2.q)=0 v(xcore.xarray.xcell_4_2.qb)={vdd} v(xcore.xarray.xcell_4_3.q)=0 v(xcore.xarray.xcell_4_3.qb)={vdd} v(xcore.xarray.xcell_4_4.q)=0 v(xcore.xarray.xcell_4_4.qb)={vdd} v(xcore.xarray.xcell_4_5.q)=0 v(xcore.xarray.xcell_4_5.qb)={vdd} v(xcore.xarray.xcell_4_6.q)=0 v(xcore.xarray.xcell_4_6.qb)={vdd} v(xcore.xarray.xcell_4_7.q)=0 v(xcore.xarray.xcell_4_7.qb)={vdd} v(xcore.xarray.xcell_4_8.q)=0 v(xcore.xarray.xcell_4_8.qb)={vdd} v(xcore.xarray.xcell_4_9.q)=0 v(xcore.xarray.xcell_4_9.qb)={vdd} v(xcore.xarray.xcell_4_10.q)=0 v(xcore.xarray.xcell_4_10.qb)={vdd} v(xcore.xarray.xcell_4_11.q)=0 v(xcore.xarray.xcell_4_11.qb)={vdd} v(xcore.xarray.xcell_4_12.q)=0 v(xcore.xarray.xcell_4_12.qb)={vdd} v(xcore.xarray.xcell_4_13.q)=0 v(xcore.xarray.xcell_4_13.qb)={vdd} v(xcore.xarray.xcell_4_14.q)=0 v(xcore.xarray.xcell_4_14.qb)={vdd} v(xcore.xarray.xcell_4_15.q)=0 v(xcore.xarray.xcell_4_15.qb)={vdd}
.ic v(xcore.xarray.xcell_5_0.q)=0 v(xcore.xarray.xcell_5_0.qb)={vdd} v(xcore.xarray.xcell_5_1.q)=0 v(xcore.xarray.xcell_5_1.qb)={vdd} v(xcore.xarray.xcell_5_2.q)=0 v(xcore.xarray.xcell_5_2.qb)={vdd} v(xcore.xarray.xcell_5_3.q)=0 v(xcore.xarray.xcell_5_3.qb)={vdd} v(xcore.xarray.xcell_5_4.q)=0 v(xcore.xarray.xcell_5_4.qb)={vdd} v(xcore.xarray.xcell_5_5.q)=0 v(xcore.xarray.xcell_5_5.qb)={vdd} v(xcore.xarray.xcell_5_6.q)=0 v(xcore.xarray.xcell_5_6.qb)={vdd} v(xcore.xarray.xcell_5_7.q)=0 v(xcore.xarray.xcell_5_7.qb)={vdd} v(xcore.xarray.xcell_5_8.q)=0 v(xcore.xarray.xcell_5_8.qb)={vdd} v(xcore.xarray.xcell_5_9.q)=0 v(xcore.xarray.xcell_5_9.qb)={vdd} v(xcore.xarray.xcell_5_10.q)=0 v(xcore.xarray.xcell_5_10.qb)={vdd} v(xcore.xarray.xcell_5_11.q)=0 v(xcore.xarray.xcell_5_11.qb)={vdd} v(xcore.xarray.xcell_5_12.q)=0 v(xcore.xarray.xcell_5_12.qb)={vdd} v(xcore.xarray.xcell_5_13.q)=0 v(xcore.xarray.xcell_5_13.qb)={vdd} v(xcore.xarray.xcell_5_14.q)=0 v(xcore.xarray.xcell_5_14.qb)={vdd} v(xcore.xarray.xcell_5_15.q)=0 v(xcore.xarray.xcell_5_15.qb)={vdd}
.ic v(xcore.xarray.xcell_6_0.q)=0 v(xcore.xarray.xcell_6_0.qb)={vdd} v(xcore.xarray.xcell_6_1.q)=0 v(xcore.xarray.xcell_6_1.qb)={vdd} v(xcore.xarray.xcell_6_2.q)=0 v(xcore.xarray.xcell_6_2.qb)={vdd} v(xcore.xarray.xcell_6_3.q)=0 v(xcore.xarray.xcell_6_3.qb)={vdd} v(xcore.xarray.xcell_6_4.q)=0 v(xcore.xarray.xcell_6_4.qb)={vdd} v(xcore.xarray.xcell_6_5.q)=0 v(xcore.xarray.xcell_6_5.qb)={vdd} v(xcore.xarray.xcell_6_6.q)=0 v(xcore.xarray.xcell_6_6.qb)={vdd} v(xcore.xarray.xcell_6_7.q)=0 v(xcore.xarray.xcell_6_7.qb)={vdd} v(xcore.xarray.xcell_6_8.q)=0 v(xcore.xarray.xcell_6_8.qb)={vdd} v(xcore.xarray.xcell_6_9.q)=0 v(xcore.xarray.xcell_6_9.qb)={vdd} v(xcore.xarray.xcell_6_10.q)=0 v(xcore.xarray.xcell_6_10.qb)={vdd} v(xcore.xarray.xcell_6_11.q)=0 v(xcore.xarray.xcell_6_11.qb)={vdd} v(xcore.xarray.xcell_6_12.q)=0 v(xcore.xarray.xcell_6_12.qb)={vdd} v(xcore.xarray.xcell_6_13.q)=0 v(xcore.xarray.xcell_6_13.qb)={vdd} v(xcore.xarray.xcell_6_14.q)=0 v(xcore.xarray.xcell_6_14.qb)={vdd} v(xcore.xarray.xcell_6_15.q)=0 v(xcore.xarray.xcell_6_15.qb)={vdd}
.ic v(xcore.xarray.xcell_7_0.q)=0 v(xcore.xarray.xcell_7_0.qb)={vdd} v(xcore.xarray.xcell_7_1.q)=0 v(xcore.xarray.xcell_7_1.qb)={vdd} v(xcore.xarray.xcell_7_2.q)=0 v(xcore.xarray.xcell_7_2.qb)={vdd} v(xcore.xarray.xcell_7_3.q)=0 v(xcore.xarray.xcell_7_3.qb)={vdd} v(xcore.xarray.xcell_7_4.q)=0 v(xcore.xarray.xcell_7_4.qb)={vdd} v(xcore.xarray.xcell_7_5.q)=0 v(xcore.xarray.xcell_7_5.qb)={vdd} v(xcore.xarray.xcell_7_6.q)=0 v(xcore.xarray.xcell_7_6.qb)={vdd} v(xcore.xarray.xcell_7_7.q)=0 v(xcore.xarray.xcell_7_7.qb)={vdd} v(xcore.xarray.xcell_7_8.q)=0 v(xcore.xarray.xcell_7_8.qb)={vdd} v(xcore.xarray.xcell_7_9.q)=0 v(xcore.xarray.xcell_7_9.qb)={vdd} v(xcore.xarray.xcell_7_10.q)=0 v(xcore.xarray.xcell_7_10.qb)={vdd} v(xcore.xarray.xcell_7_11.q)=0 v(xcore.xarray.xcell_7_11.qb)={vdd} v(xcore.xarray.xcell_7_12.q)=0 v(xcore.xarray.xcell_7_12.qb)={vdd} v(xcore.xarray.xcell_7_13.q)=0 v(xcore.xarray.xcell_7_13.qb)={vdd} v(xcore.xarray.xcell_7_14.q)=0 v(xcore.xarray.xcell_7_14.qb)={vdd} v(xcore.xarray.xcell_7_15.q)=0 v(xcore.xarray.xcell_7_15.qb)={vdd}
.ic v(xcore.xarray.xcell_8_0.q)=0 v(xcore.xarray.xcell_8_0.qb)={vdd} v(xcore.xarray.xcell_8_1.q)=0 v(xcore.xarray.xcell_8_1.qb)={vdd} v(xcore.xarray.xcell_8_2.q)=0 v(xcore.xarray.xcell_8_2.qb)={vdd} v(xcore.xarray.xcell_8_3.q)=0 v(xcore.xarray.xcell_8_3.qb)={vdd} v(xcore.xarray.xcell_8_4.q)=0 v(xcore.xarray.xcell_8_4.qb)={vdd} v(xcore.xarray.xcell_8_5.q)=0 v(xcore.xarray.xcell_8_5.qb)={vdd} v(xcore.xarray.xcell_8_6.q)=0 v(xcore.xarray.xcell_8_6.qb)={vdd} v(xcore.xarray.xcell_8_7.q)=0 v(xcore.xarray.xcell_8_7.qb)={vdd} v(xcore.xarray.xcell_8_8.q)=0 v(xcore.xarray.xcell_8_8.qb)={vdd} v(xcore.xarray.xcell_8_9.q)=0 v(xcore.xarray.xcell_8_9.qb)={vdd} v(xcore.xarray.xcell_8_10.q)=0 v(xcore.xarray.xcell_8_10.qb)={vdd} v(xcore.xarray.xcell_8_11.q)=0 v(xcore.xarray.xcell_8_11.qb)={vdd} v(xcore.xarray.xcell_8_12.q)=0 v(xcore.xarray.xcell_8_12.qb)={vdd} v(xcore.xarray.xcell_8_13.q)=0 v(xcore.xarray.xcell_8_13.qb)={vdd} v(xcore.xarray.xcell_8_14.q)=0 v(xcore.xarray.xcell_8_14.qb)={vdd} v(xcore.xarray.xcell_8_15.q)=0 v(xcore.xarray.xcell_8_15.qb)={vdd}
.ic v(xcore.xarray.xcell_9_0.q)=0 v(xcore.xarray.xcell_9_0.qb)={vdd} v(xcore.xarray.xcell_9_1.q)=0 v(xcore.xarray.xcell_9_1.qb)={vdd} v(xcore.xarray.xcell_9_2.q)=0 v(xcore.xarray.xcell_9_2.qb)={vdd} v(xcore.xarray.xcell_9_3.q)=0 v(xcore.xarray.xcell_9_3.qb)={vdd} v(xcore.xarray.xcell_9_4.q)=0 v(xcore.xarray.xcell_9_4.qb)={vdd} v(xcore.xarray.xcell_9_5.q)=0 v(xcore.xarray.xcell_9_5.qb)={vdd} v(xcore.xarray.xcell_9_6.q)=0 v(xcore.xarray.xcell_9_6.qb)={vdd} v(xcore.xarray.xcell_9_7.q)=0 v(xcore.xarray.xcell_9_7.qb)={vdd} v(xcore.xarray.xcell_9_8.q)=0 v(xcore.xarray.xcell_9_8.qb)={vdd} v(xcore.xarray.xcell_9_9.q)=0 v(xcore.xarray.xcell_9_9.qb)={vdd} v(xcore.xarray.xcell_9_10.q)=0 v(xcore.xarray.xcell_9_10.qb)={vdd} v(xcore.xarray.xcell_9_11.q)=0 v(xcore.xarray.xcell_9_11.qb)={vdd} v(xcore.xarray.xcell_9_12.q)=0 v(xcore.xarray.xcell_9_12.qb)={vdd} v(xcore.xarray.xcell_9_13.q)=0 v(xcore.xarray.xcell_9_13.qb)={vdd} v(xcore.xarray.xcell_9_14.q)=0 v(xcore.xarray.xcell_9_14.qb)={vdd} v(xcore.xarray.xcell_9_15.q)=0 v(xcore.xarray.xcell_9_15.qb)={vdd}
.ic v(xcore.xarray.xcell_10_0.q)=0 v(xcore.xarray.xcell_10_0.qb)={vdd} v(xcore.xarray.xcell_10_1.q)=0 v(xcore.xarray.xcell_10_1.qb)={vdd} v(xcore.xarray.xcell_10_2.q)=0 v(xcore.xarray.xcell_10_2.qb)={vdd} v(xcore.xarray.xcell_10_3.q)=0 v(xcore.xarray.xcell_10_3.qb)={vdd} v(xcore.xarray.xcell_10_4.q)=0 v(xcore.xarray.xcell_10_4.qb)={vdd} v(xcore.xarray.xcell_10_5.q)=0 v(xcore.xarray.xcell_10_5.qb)={vdd} v(xcore.xarray.xcell_10_6.q)=0 v(xcore.xarray.xcell_10_6.qb)={vdd} v(xcore.xarray.xcell_10_7.q)=0 v(xcore.xarray.xcell_10_7.qb)={vdd} v(xcore.xarray.xcell_10_8.q)=0 v(xcore.xarray.xcell_10_8.qb)={vdd} v(xcore.xarray.xcell_10_9.q)=0 v(xcore.xarray.xcell_10_9.qb)={vdd} v(xcore.xarray.xcell_10_10.q)=0 v(xcore.xarray.xcell_10_10.qb)={vdd} v(xcore.xarray.xcell_10_11.q)=0 v(xcore.xarray.xcell_10_11.qb)={vdd} v(xcore.xarray.xcell_10_12.q)=0 v(xcore.xarray.xcell_10_12.qb)={vdd} v(xcore.xarray.xcell_10_13.q)=0 v(xcore.xarray.xcell_10_13.qb)={vdd} v(xcore.xarray.xcell_10_14.q)=0 v(xcore.xarray.xcell_10_14.qb)={vdd} v(xcore.xarray.xcell_10_15.q)=0 v(xcore.xarray.xcell_10_15.qb)={vdd}
.ic v(xcore.xarray.xcell_11_0.q)=0 v(xcore.xarray.xcell_11_0.qb)={vdd} v(xcore.xarray.xcell_11_1.q)=0 v(xcore.xarray.xcell_11_1.qb)={vdd} v(xcore.xarray.xcell_11_2.q)=0 v(xcore.xarray.xcell_11_2.qb)={vdd} v(xcore.xarray.xcell_11_3.q)=0 v(xcore.xarray.xcell_11_3.qb)={vdd} v(xcore.xarray.xcell_11_4.q)=0 v(xcore.xarray.xcell_11_4.qb)={vdd} v(xcore.xarray.xcell_11_5.q)=0 v(xcore.xarray.xcell_11_5.qb)={vdd} v(xcore.xarray.xcell_11_6.q)=0 v(xcore.xarray.xcell_11_6.qb)={vdd} v(xcore.xarray.xcell_11_7.q)=0 v(xcore.xarray.xcell_11_7.qb)={vdd} v(xcore.xarray.xcell_11_8.q)=0 v(xcore.xarray.xcell_11_8.qb)={vdd} v(xcore.xarray.xcell_11_9.q)=0 v(xcore.xarray.xcell_11_9.qb)={vdd} v(xcore.xarray.xcell_11_10.q)=0 v(xcore.xarray.xcell_11_10.qb)={vdd} v(xcore.xarray.xcell_11_11.q)=0 v(xcore.xarray.xcell_11_11.qb)={vdd} v(xcore.xarray.xcell_11_12.q)=0 v(xcore.xarray.xcell_11_12.qb)={vdd} v(xcore.xarray.xcell_11_13.q)=0 v(xcore.xarray.xcell_11_13.qb)={vdd} v(xcore.xarray.xcell_11_14.q)=0 v(xcore.xarray.xcell_11_14.qb)={vdd} v(xcore.xarray.xcell_11_15.q)=0 v(xcore.xarray.xcell_11_15.qb)={vdd}
.ic v(xcore.xarray.xcell_12_0.q)=0 v(xcore.xarray.xcell_12_0.qb)={vdd} v(xcore.xarray.xcell_12_1.q)=0 v(xcore.xarray.xcell_12_1.qb)={vdd} v(xcore.xarray.xcell_12_2.q)=0 v(xcore.xarray.xcell_12_2.qb)={vdd} v(xcore.xarray.xcell_12_3.q)=0 v(xcore.xarray.xcell_12_3.qb)={vdd} v(xcore.xarray.xcell_12_4.q)=0 v(xcore.xarray.xcell_12_4.qb)={vdd} v(xcore.xarray.xcell_12_5.q)=0 v(xcore.xarray.xcell_12_5.qb)={vdd} v(xcore.xarray.xcell_12_6.q)=0 v(xcore.xarray.xcell_12_6.qb)={vdd} v(xcore.xarray.xcell_12_7.q)=0 v(xcore.xarray.xcell_12_7.qb)={vdd} v(xcore.xarray.xcell_12_8.q)=0 v(xcore.xarray.xcell_12_8.qb)={vdd} v(xcore.xarray.xcell_12_9.q)=0 v(xcore.xarray.xcell_12_9.qb)={vdd} v(xcore.xarray.xcell_12_10.q)=0 v(xcore.xarray.xcell_12_10.qb)={vdd} v(xcore.xarray.xcell_12_11.q)=0 v(xcore.xarray.xcell_12_11.qb)={vdd} v(xcore.xarray.xcell_12_12.q)=0 v(xcore.xarray.xcell_12_12.qb)={vdd} v(xcore.xarray.xcell_12_13.q)=0 v(xcore.xarray.xcell_12_13.qb)={vdd} v(xcore.xarray.xcell_12_14.q)=0 v(xcore.xarray.xcell_12_14.qb)={vdd} v(xcore.xarray.xcell_12_15.q)=0 v(xcore.xarray.xcell_12_15.qb)={vdd}
.ic v(xcore.xarray.xcell_13_0.q)=0 v(xcore.xarray.xcell_13_0.qb)={vdd} v(xcore.xarray.xcell_13_1.q)=0 v(xcore.xarray.xcell_13_1.qb)={vdd} v(xcore.xarray.xcell_13_2.q)=0 v(xcore.xarray.xcell_13_2.qb)={vdd} v(xcore.xarray.xcell_13_3.q)=0 v(xcore.xarray.xcell_13_3.qb)={vdd} v(xcore.xarray.xcell_13_4.q)=0 v(xcore.xarray.xcell_13_4.qb)={vdd} v(xcore.xarray.xcell_13_5.q)=0 v(xcore.xarray.xcell_13_5.qb)={vdd} v(xcore.xarray.xcell_13_6.q)=0 v(xcore.xarray.xcell_13_6.qb)={vdd} v(xcore.xarray.xcell_13_7.q)=0 v(xcore.xarray.xcell_13_7.qb)={vdd} v(xcore.xarray.xcell_13_8.q)=0 v(xcore.xarray.xcell_13_8.qb)={vdd} v(xcore.xarray.xcell_13_9.q)=0 v(xcore.xarray.xcell_13_9.qb)={vdd} v(xcore.xarray.xcell_13_10.q)=0 v(xcore.xarray.xcell_13_10.qb)={vdd} v(xcore.xarray.xcell_13_11.q)=0 v(xcore.xarray.xcell_13_11.qb)={vdd} v(xcore.xarray.xcell_13_12.q)=0 v(xcore.xarray.xcell_13_12.qb)={vdd} v(xcore.xarray.xcell_13_13.q)=0 v(xcore.xarray.xcell_13_13.qb)={vdd} v(xcore.xarray.xcell_13_14.q)=0 v(xcore.xarray.xcell_13_14.qb)={vdd} v(xcore.xarray.xcell_13_15.q)=0 v(xcore.xarray.xcell_13_15.qb)={vdd}
.ic v(xcore.xarray.xcell_14_0.q)=0 v(xcore.xarray.xcell_14_0.qb)={vdd} v(xcore.xarray.xcell_14_1.q)=0 v(xcore.xarray.xcell_14_1.qb)={vdd} v(xcore.xarray.xcell_14_2.q)=0 v(xcore.xarray.xcell_14_2.qb)={vdd} v(xcore.xarray.xcell_14_3.q)=0 v(xcore.xarray.xcell_14_3.qb)={vdd} v(xcore.xarray.xcell_14_4.q)=0 v(xcore.xarray.xcell_14_4.qb)={vdd} v(xcore.xarray.xcell_14_5.q)=0 v(xcore.xarray.xcell_14_5.qb)={vdd} v(xcore.xarray.xcell_14_6.q)=0 v(xcore.xarray.xcell_14_6.qb)={vdd} v(xcore.xarray.xcell_14_7.q)=0 v(xcore.xarray.xcell_14_7.qb)={vdd} v(xcore.xarray.xcell_14_8.q)=0 v(xcore.xarray.xcell_14_8.qb)={vdd} v(xcore.xarray.xcell_14_9.q)=0 v(xcore.xarray.xcell_14_9.qb)={vdd} v(xcore.xarray.xcell_14_10.q)=0 v(xcore.xarray.xcell_14_10.qb)={vdd} v(xcore.xarray.xcell_14_11.q)=0 v(xcore.xarray.xcell_14_11.qb)={vdd} v(xcore.xarray.xcell_14_12.q)=0 v(xcore.xarray.xcell_14_12.qb)={vdd} v(xcore.xarray.xcell_14_13.q)=0 v(xcore.xarray.xcell_14_13.qb)={vdd} v(xcore.xarray.xcell_14_14.q)=0 v(xcore.xarray.xcell_14_14.qb)={vdd} v(xcore.xarray.xcell_14_15.q)=0 v(xcore.xarray.xcell_14_15.qb)={vdd}
.ic v(xcore.xarray.xcell_15_0.q)=0 v(xcore.xarray.xcell_15_0.qb)={vdd} v(xcore.xarray.xcell_15_1.q)=0 v(xcore.xarray.xcell_15_1.qb)={vdd} v(xcore.xarray.xcell_15_2.q)=0 v(xcore.xarray.xcell_15_2.qb)={vdd} v(xcore.xarray.xcell_15_3.q)=0 v(xcore.xarray.xcell_15_3.qb)={vdd} v(xcore.xarray.xcell_15_4.q)=0 v(xcore.xarray.xcell_15_4.qb)={vdd} v(xcore.xarray.xcell_15_5.q)=0 v(xcore.xarray.xcell_15_5.qb)={vdd} v(xcore.xarray.xcell_15_6.q)=0 v(xcore.xarray.xcell_15_6.qb)={vdd} v(xcore.xarray.xcell_15_7.q)=0 v(xcore.xarray.xcell_15_7.qb)={vdd} v(xcore.xarray.xcell_15_8.q)=0 v(xcore.xarray.xcell_15_8.qb)={vdd} v(xcore.xarray.xcell_15_9.q)=0 v(xcore.xarray.xcell_15_9.qb)={vdd} v(xcore.xarray.xcell_15_10.q)=0 v(xcore.xarray.xcell_15_10.qb)={vdd} v(xcore.xarray.xcell_15_11.q)=0 v(xcore.xarray.xcell_15_11.qb)={vdd} v(xcore.xarray.xcell_15_12.q)=0 v(xcore.xarray.xcell_15_12.qb)={vdd} v(xcore.xarray.xcell_15_13.q)=0 v(xcore.xarray.xcell_15_13.qb)={vdd} v(xcore.xarray.xcell_15_14.q)=0 v(xcore.xarray.xcell_15_14.qb)={vdd} v(xcore.xarray.xcell_15_15.q)=0 v(xcore.xarray.xcell_15_15.qb)={vdd}
.ic v(q0)=0 v(xcore.xoutput_0.lat)={vdd} v(q1)={vdd} v(xcore.xoutput_1.lat)=0 v(q2)=0 v(xcore.xoutput_2.lat)={vdd} v(q3)={vdd} v(xcore.xoutput_3.lat)=0 v(q4)=0 v(xcore.xoutput_4.lat)={vdd} v(q5)={vdd} v(xcore.xoutput_5.lat)=0 v(q6)=0 v(xcore.xoutput_6.lat)={vdd} v(q7)={vdd} v(xcore.xoutput_7.lat)=0
.ic v(q8)=0 v(xcore.xoutput_8.lat)={vdd} v(q9)={vdd} v(xcore.xoutput_9.lat)=0 v(q10)=0 v(xcore.xoutput_10.lat)={vdd} v(q11)={vdd} v(xcore.xoutput_11.lat)=0 v(q12)=0 v(xcore.xoutput_12.lat)={vdd} v(q13)={vdd} v(xcore.xoutput_13.lat)=0 v(q14)=0 v(xcore.xoutput_14.lat)={vdd} v(q15)={vdd} v(xcore.xoutput_15.lat)=0

.csparam vdd_c = {vdd}

.control
* Supplies, pin sources, the engine's outputs and the storage pairs
* checked below
save i(vvdd) i(vvdda) i(vengine) i(vclk) i(vhigh) i(vlow)
save t_cen t_wen t_a0 t_a1 t_a2 t_a3 t_d bist_done bist_pass
save bist_fail_addr0 bist_fail_addr1 bist_fail_addr2 bist_fail_addr3
let row = 0
while row < 16
  let column = 0
  while column < 16
    set r = "$&row"
    set c = "$&column"
    save v(xcore.xarray.xcell_{$r}_{$c}.q) v(xcore.xarray.xcell_{$r}_{$c}.qb)
    let column = column + 1
  end
  let row = row + 1
end
let bit = 0
while bit < 16
  set b = "$&bit"
  save v(q{$b}) v(xcore.xoutput_{$b}.lat)
  let bit = bit + 1
end

tran 0.05n 40n 0 0.5n uic

* Storage pairs apart at the start and at the end
* Every cell must hold Q low and every output stage Q against LAT.
* A missing node counts as not apart, so the run stops unless all
* 272 pairs count at both times.
let pairs_apart = 0
foreach check_time 2n 39.9n
  let row = 0
  while row < 16
    let column = 0
    while column < 16
      set r = "$&row"
      set c = "$&column"
      let split = 0
      let split_found = 0
      let split = v(xcore.xarray.xcell_{$r}_{$c}.qb) - v(xcore.xarray.xcell_{$r}_{$c}.q)
      meas tran split_found find split at=$check_time
      let pairs_apart = pairs_apart + (split_found gt 0.8*vdd_c)
      let column = column + 1
    end
    let row = row + 1
  end
  let bit = 0
  while bit < 16
    set b = "$&bit"
    let split = 0
    let split_found = 0
    let split = abs(v(q{$b}) - v(xcore.xoutput_{$b}.lat))
    meas tran split_found find split at=$check_time
    let pairs_apart = pairs_apart + (split_found gt 0.8*vdd_c)
    let bit = bit + 1
  end
end
echo "pairs_apart = $&pairs_apart"
if pairs_apart lt 544
  echo "Error: storage pairs apart $&pairs_apart of 544"
  quit 1
end

* Engine held in reset at the start and at the end
* Every output must sit within 10% of its reset level. A missing node
* counts as not parked, so the run stops unless all 26 readings count.
let engine_parked = 0
foreach check_time 2n 39.9n
  foreach output t_cen t_wen
    let level = 0
    meas tran level find v($output) at=$check_time
    let engine_parked = engine_parked + (level gt 0.9*vdd_c)
  end
  foreach output t_a0 t_a1 t_a2 t_a3 t_d bist_done bist_pass bist_fail_addr0 bist_fail_addr1 bist_fail_addr2 bist_fail_addr3
    let level = vdd_c
    meas tran level find v($output) at=$check_time
    let engine_parked = engine_parked + (level lt 0.1*vdd_c)
  end
end
echo "engine_parked = $&engine_parked"
if engine_parked lt 26
  echo "Error: engine outputs at their reset level $&engine_parked of 26"
  quit 1
end

* Supply current, late in each phase
let supply = i(vvdd) + i(vvdda)
meas tran low_current  avg supply from=12n to=19.5n
meas tran high_current avg supply from=32n to=39.5n
meas tran array_current avg i(vvdda) from=12n to=19.5n
meas tran engine_low   avg i(vengine) from=12n to=19.5n
meas tran engine_high  avg i(vengine) from=32n to=39.5n
let standby_ua = -low_current * 1e6
let standby_clk_high_ua = -high_current * 1e6
let array_ua = -array_current * 1e6
let engine_ua = engine_low * 1e6
let engine_clk_high_ua = engine_high * 1e6
echo "standby_ua = $&standby_ua"
echo "standby_clk_high_ua = $&standby_clk_high_ua"
echo "array_ua = $&array_ua"
echo "engine_ua = $&engine_ua"
echo "engine_clk_high_ua = $&engine_clk_high_ua"

* Current drawn from the pins, each source's share counted whatever its sign
meas tran clk_low   avg i(vclk)  from=12n to=19.5n
meas tran high_low  avg i(vhigh) from=12n to=19.5n
meas tran low_low   avg i(vlow)  from=12n to=19.5n
meas tran clk_high  avg i(vclk)  from=32n to=39.5n
meas tran high_high avg i(vhigh) from=32n to=39.5n
meas tran low_high  avg i(vlow)  from=32n to=39.5n
let pins_ua = (abs(clk_low) + abs(high_low) + abs(low_low)) * 1e6
let pins_clk_high_ua = (abs(clk_high) + abs(high_high) + abs(low_high)) * 1e6
echo "pins_ua = $&pins_ua"
echo "pins_clk_high_ua = $&pins_clk_high_ua"
.endc
.end
