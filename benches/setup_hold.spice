* ---------------------------------------------------------------
* setup_hold.spice: periphery, column 0 and rows 5 and 10
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}

* Devices whose terminals have not moved keep their last evaluation. The
* searches read no small current, and every figure at ss and sf stayed
* within one search step of the runs without it.
.option bypass=1

* ---------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------
Vvdd vdd 0 {vdd}

* CLK rises at 6 ns. A search whose runs start later moves the edge back.
Vclk clk_s 0 PULSE(0 {vdd} 6n 100p 100p 9.9n 20n)
Rclk clk_s clk 50

* Pins start at a write of 0 to word 10 (1010), the state that the
* saved operating point holds. Every later edge is set by a search.
Vcen cen_s 0 PWL(0 0 30n 0)
Rcen cen_s cen 50
Vwen wen_s 0 PWL(0 0 30n 0)
Rwen wen_s wen 50

Va0 a0_s 0 PWL(0 0 30n 0)
Ra0 a0_s a0 50
Va1 a1_s 0 PWL(0 {vdd} 30n {vdd})
Ra1 a1_s a1 50
Va2 a2_s 0 PWL(0 0 30n 0)
Ra2 a2_s a2 50
Va3 a3_s 0 PWL(0 {vdd} 30n {vdd})
Ra3 a3_s a3 50

Vd0 d0_s 0 PWL(0 0 30n 0)
Rd0 d0_s d0 50

* TM low and the engine's outputs at their reset levels, unless a search
* moves them. T_D's drive is set by the search.
Vtm tm_s 0 PWL(0 0 30n 0)
Rtm tm_s tm 50
Vt_cen t_cen_s 0 PWL(0 {vdd} 30n {vdd})
Rt_cen t_cen_s t_cen 50
Vt_wen t_wen_s 0 PWL(0 {vdd} 30n {vdd})
Rt_wen t_wen_s t_wen 50

Vt_a0 t_a0_s 0 PWL(0 0 30n 0)
Rt_a0 t_a0_s t_a0 50
Vt_a1 t_a1_s 0 PWL(0 0 30n 0)
Rt_a1 t_a1_s t_a1 50
Vt_a2 t_a2_s 0 PWL(0 0 30n 0)
Rt_a2 t_a2_s t_a2 50
Vt_a3 t_a3_s 0 PWL(0 0 30n 0)
Rt_a3 t_a3_s t_a3 50

Vt_d t_d_s 0 PWL(0 0 30n 0)

* No replica column, so a read lasts until CLK falls
Vdone done_s 0 0
Rdone done_s done 50

* ---------------------------------------------------------------
* Periphery under test
* ---------------------------------------------------------------
Xlatch_cen cen t_cen tm len cenl vdd 0 input_latch
Xlatch_wen wen t_wen tm len wenl vdd 0 input_latch
Xlatch_a0  a0  t_a0  tm len al0  vdd 0 input_latch
Xlatch_a1  a1  t_a1  tm len al1  vdd 0 input_latch
Xlatch_a2  a2  t_a2  tm len al2  vdd 0 input_latch
Xlatch_a3  a3  t_a3  tm len al3  vdd 0 input_latch
Xlatch_d0  d0  t_d   tm len dl0  vdd 0 input_latch

Xcontrol clk cenl wenl done pch_b re we wde sae len vdd 0 control

Xdecoder al0 al1 al2 al3 we re
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 row_decoder

* Column 0 of the data, written through its own driver; the other 14
* cells of the column hang on its bitlines with their read bitlines high
Xwrite dl0 wde bl blb vdd 0 write_driver
Xcolumn0  bl blb wl0  vdd rwl0  qc0  qbc0  vdd 0 bitcell9t
Xcolumn1  bl blb wl1  vdd rwl1  qc1  qbc1  vdd 0 bitcell9t
Xcolumn2  bl blb wl2  vdd rwl2  qc2  qbc2  vdd 0 bitcell9t
Xcolumn3  bl blb wl3  vdd rwl3  qc3  qbc3  vdd 0 bitcell9t
Xcolumn4  bl blb wl4  vdd rwl4  qc4  qbc4  vdd 0 bitcell9t
Xcolumn6  bl blb wl6  vdd rwl6  qc6  qbc6  vdd 0 bitcell9t
Xcolumn7  bl blb wl7  vdd rwl7  qc7  qbc7  vdd 0 bitcell9t
Xcolumn8  bl blb wl8  vdd rwl8  qc8  qbc8  vdd 0 bitcell9t
Xcolumn9  bl blb wl9  vdd rwl9  qc9  qbc9  vdd 0 bitcell9t
Xcolumn11 bl blb wl11 vdd rwl11 qc11 qbc11 vdd 0 bitcell9t
Xcolumn12 bl blb wl12 vdd rwl12 qc12 qbc12 vdd 0 bitcell9t
Xcolumn13 bl blb wl13 vdd rwl13 qc13 qbc13 vdd 0 bitcell9t
Xcolumn14 bl blb wl14 vdd rwl14 qc14 qbc14 vdd 0 bitcell9t
Xcolumn15 bl blb wl15 vdd rwl15 qc15 qbc15 vdd 0 bitcell9t

* ---------------------------------------------------------------
* Rows 5 and 10 as in the array
* ---------------------------------------------------------------
* Column 0 is written. The other columns sit on bitlines held at VDD and
* only load WL and RWL. Each cell carries its own share of the row wire.
* Row 5
Xrow5_0     bl  blb wl5 vdd rwl5 q5_0 qb5_0 vdd 0 bitcell9t
Xrow5_1     vdd vdd wl5 vdd rwl5 q5_1 qb5_1 vdd 0 bitcell9t
Xrow5_2     vdd vdd wl5 vdd rwl5 q5_2 qb5_2 vdd 0 bitcell9t
Xrow5_3     vdd vdd wl5 vdd rwl5 q5_3 qb5_3 vdd 0 bitcell9t
Xrow5_4     vdd vdd wl5 vdd rwl5 q5_4 qb5_4 vdd 0 bitcell9t
Xrow5_5     vdd vdd wl5 vdd rwl5 q5_5 qb5_5 vdd 0 bitcell9t
Xrow5_6     vdd vdd wl5 vdd rwl5 q5_6 qb5_6 vdd 0 bitcell9t
Xrow5_7     vdd vdd wl5 vdd rwl5 q5_7 qb5_7 vdd 0 bitcell9t
Xrow5_8     vdd vdd wl5 vdd rwl5 q5_8 qb5_8 vdd 0 bitcell9t
Xrow5_9     vdd vdd wl5 vdd rwl5 q5_9 qb5_9 vdd 0 bitcell9t
Xrow5_10    vdd vdd wl5 vdd rwl5 q5_10 qb5_10 vdd 0 bitcell9t
Xrow5_11    vdd vdd wl5 vdd rwl5 q5_11 qb5_11 vdd 0 bitcell9t
Xrow5_12    vdd vdd wl5 vdd rwl5 q5_12 qb5_12 vdd 0 bitcell9t
Xrow5_13    vdd vdd wl5 vdd rwl5 q5_13 qb5_13 vdd 0 bitcell9t
Xrow5_14    vdd vdd wl5 vdd rwl5 q5_14 qb5_14 vdd 0 bitcell9t
Xrow5_15    vdd vdd wl5 vdd rwl5 q5_15 qb5_15 vdd 0 bitcell9t
Xrow5_replica vdd rwl5 vdd 0 replica9t

* Row 10
Xrow10_0    bl  blb wl10 vdd rwl10 q10_0 qb10_0 vdd 0 bitcell9t
Xrow10_1    vdd vdd wl10 vdd rwl10 q10_1 qb10_1 vdd 0 bitcell9t
Xrow10_2    vdd vdd wl10 vdd rwl10 q10_2 qb10_2 vdd 0 bitcell9t
Xrow10_3    vdd vdd wl10 vdd rwl10 q10_3 qb10_3 vdd 0 bitcell9t
Xrow10_4    vdd vdd wl10 vdd rwl10 q10_4 qb10_4 vdd 0 bitcell9t
Xrow10_5    vdd vdd wl10 vdd rwl10 q10_5 qb10_5 vdd 0 bitcell9t
Xrow10_6    vdd vdd wl10 vdd rwl10 q10_6 qb10_6 vdd 0 bitcell9t
Xrow10_7    vdd vdd wl10 vdd rwl10 q10_7 qb10_7 vdd 0 bitcell9t
Xrow10_8    vdd vdd wl10 vdd rwl10 q10_8 qb10_8 vdd 0 bitcell9t
Xrow10_9    vdd vdd wl10 vdd rwl10 q10_9 qb10_9 vdd 0 bitcell9t
Xrow10_10   vdd vdd wl10 vdd rwl10 q10_10 qb10_10 vdd 0 bitcell9t
Xrow10_11   vdd vdd wl10 vdd rwl10 q10_11 qb10_11 vdd 0 bitcell9t
Xrow10_12   vdd vdd wl10 vdd rwl10 q10_12 qb10_12 vdd 0 bitcell9t
Xrow10_13   vdd vdd wl10 vdd rwl10 q10_13 qb10_13 vdd 0 bitcell9t
Xrow10_14   vdd vdd wl10 vdd rwl10 q10_14 qb10_14 vdd 0 bitcell9t
Xrow10_15   vdd vdd wl10 vdd rwl10 q10_15 qb10_15 vdd 0 bitcell9t
Xrow10_replica vdd rwl10 vdd 0 replica9t


* ---------------------------------------------------------------
* Control loads
* ---------------------------------------------------------------
* 17 precharge pfets of 1 um
XPCH_GATE vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.00 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58

* 16 output stages, each a minimum inverter on SAE
XSAE_GATE_N 0   sae 0   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XSAE_GATE_P vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02

* The other 15 write drivers as their WDE gates
XWDE_GATE_N 0   wde 0   0   sky130_fd_pr__nfet_01v8 w=45.00 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XWDE_GATE_P vdd wde vdd vdd sky130_fd_pr__pfet_01v8 w=25.20 l=0.15 ad=7.31 as=7.31 pd=51.98 ps=51.98

* The other 15 data latches as their clock gates
XLEN_GATE_N 0   len 0   0   sky130_fd_pr__nfet_01v8 w=12.60 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
XLEN_GATE_P vdd len vdd vdd sky130_fd_pr__pfet_01v8 w=37.80 l=0.15 ad=10.96 as=10.96 pd=76.18 ps=76.18

* The other 15 data latches as their select gates, and TM's wire across
* all 22 latches
XTM_GATE_N 0   tm 0   0   sky130_fd_pr__nfet_01v8 w=56.70 l=0.15 ad=16.44 as=16.44 pd=113.98 ps=113.98
XTM_GATE_P vdd tm vdd vdd sky130_fd_pr__pfet_01v8 w=157.56 l=0.15 ad=45.69 as=45.69 pd=315.70 ps=315.70
Cwire_tm tm 0 13.20f

* Data latch output
Cwire_dl0 dl0 0 3.00f
