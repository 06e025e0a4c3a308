decoder testbench: clock to RWL and WL, and row selection
* ---------------------------------------------------------------
* decoder.sp: clock to wordline timing and row selection
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}

* Direct Newton fails here at every corner, so the operating point starts
* with gmin stepping
.option noopiter

* ---------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------
Vvdd vdd 0 {vdd}

* Clock rises at 5, 25, 45 and 65 ns
Vclk clk_s 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clk_s clk 50

* Read 5, write 5, read 10, write 10; inputs move 2 ns after each falling edge
Vcen cen_s 0 0
Rcen cen_s cen 50
Vwen wen_s 0 PWL(0 {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd} 57n {vdd} 57.1n 0)
Rwen wen_s wen 50
Va0 a0_s 0 PWL(0 {vdd} 37n {vdd} 37.1n 0)
Ra0 a0_s a0 50
Va1 a1_s 0 PWL(0 0 37n 0 37.1n {vdd})
Ra1 a1_s a1 50
Va2 a2_s 0 PWL(0 {vdd} 37n {vdd} 37.1n 0)
Ra2 a2_s a2 50
Va3 a3_s 0 PWL(0 0 37n 0 37.1n {vdd})
Ra3 a3_s a3 50

* Replica sense stand-in: DONE 3 ns after each read edge, low 2 ns later
Vdone done_s 0 PWL(0 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0)
Rdone done_s done 50

* A source on a node of its own puts a breakpoint every 200 ps from each
* CLK rise to 3 ns after it, through every measured edge. Two more fall in
* the storage check before the first edge.
Vgrid grid 0 PWL(0 0 4n 0 4.5n 1m 5n 0m 5.2n 1m 5.4n 0m 5.6n 1m 5.8n 0m 6n 1m
+ 6.2n 0m 6.4n 1m 6.6n 0m 6.8n 1m 7n 0m 7.2n 1m 7.4n 0m 7.6n 1m 7.8n 0m 8n 1m
+ 25n 0 r=5n)
Rgrid grid 0 1meg

* ---------------------------------------------------------------
* Periphery under test
* ---------------------------------------------------------------
* TM low, the engine's outputs at their reset levels
Xlatch_cen cen vdd 0 len cenl vdd 0 input_latch
Xlatch_wen wen vdd 0 len wenl vdd 0 input_latch
Xlatch_a0  a0  0   0 len al0  vdd 0 input_latch
Xlatch_a1  a1  0   0 len al1  vdd 0 input_latch
Xlatch_a2  a2  0   0 len al2  vdd 0 input_latch
Xlatch_a3  a3  0   0 len al3  vdd 0 input_latch

Xcontrol clk cenl wenl done pch_b re we wde sae len vdd 0 control

Xdecoder al0 al1 al2 al3 we re
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 row_decoder

* ---------------------------------------------------------------
* Addressed rows as in the array
* ---------------------------------------------------------------
* Bitlines sit at VDD, as the write drivers and precharge leave them.
* The rows are written as 5 and 10, which differ in every address bit.
* Each cell carries its own share of the row wire.
* Row 5
Xrow5_0  vdd vdd wl5 vdd rwl5 q5_0  qb5_0  vdd 0 bitcell9t
Xrow5_1  vdd vdd wl5 vdd rwl5 q5_1  qb5_1  vdd 0 bitcell9t
Xrow5_2  vdd vdd wl5 vdd rwl5 q5_2  qb5_2  vdd 0 bitcell9t
Xrow5_3  vdd vdd wl5 vdd rwl5 q5_3  qb5_3  vdd 0 bitcell9t
Xrow5_4  vdd vdd wl5 vdd rwl5 q5_4  qb5_4  vdd 0 bitcell9t
Xrow5_5  vdd vdd wl5 vdd rwl5 q5_5  qb5_5  vdd 0 bitcell9t
Xrow5_6  vdd vdd wl5 vdd rwl5 q5_6  qb5_6  vdd 0 bitcell9t
Xrow5_7  vdd vdd wl5 vdd rwl5 q5_7  qb5_7  vdd 0 bitcell9t
Xrow5_8  vdd vdd wl5 vdd rwl5 q5_8  qb5_8  vdd 0 bitcell9t
Xrow5_9  vdd vdd wl5 vdd rwl5 q5_9  qb5_9  vdd 0 bitcell9t
Xrow5_10 vdd vdd wl5 vdd rwl5 q5_10 qb5_10 vdd 0 bitcell9t
Xrow5_11 vdd vdd wl5 vdd rwl5 q5_11 qb5_11 vdd 0 bitcell9t
Xrow5_12 vdd vdd wl5 vdd rwl5 q5_12 qb5_12 vdd 0 bitcell9t
Xrow5_13 vdd vdd wl5 vdd rwl5 q5_13 qb5_13 vdd 0 bitcell9t
Xrow5_14 vdd vdd wl5 vdd rwl5 q5_14 qb5_14 vdd 0 bitcell9t
Xrow5_15 vdd vdd wl5 vdd rwl5 q5_15 qb5_15 vdd 0 bitcell9t
Xrow5_replica vdd rwl5 vdd 0 replica9t

* Row 10
Xrow10_0  vdd vdd wl10 vdd rwl10 q10_0  qb10_0  vdd 0 bitcell9t
Xrow10_1  vdd vdd wl10 vdd rwl10 q10_1  qb10_1  vdd 0 bitcell9t
Xrow10_2  vdd vdd wl10 vdd rwl10 q10_2  qb10_2  vdd 0 bitcell9t
Xrow10_3  vdd vdd wl10 vdd rwl10 q10_3  qb10_3  vdd 0 bitcell9t
Xrow10_4  vdd vdd wl10 vdd rwl10 q10_4  qb10_4  vdd 0 bitcell9t
Xrow10_5  vdd vdd wl10 vdd rwl10 q10_5  qb10_5  vdd 0 bitcell9t
Xrow10_6  vdd vdd wl10 vdd rwl10 q10_6  qb10_6  vdd 0 bitcell9t
Xrow10_7  vdd vdd wl10 vdd rwl10 q10_7  qb10_7  vdd 0 bitcell9t
Xrow10_8  vdd vdd wl10 vdd rwl10 q10_8  qb10_8  vdd 0 bitcell9t
Xrow10_9  vdd vdd wl10 vdd rwl10 q10_9  qb10_9  vdd 0 bitcell9t
Xrow10_10 vdd vdd wl10 vdd rwl10 q10_10 qb10_10 vdd 0 bitcell9t
Xrow10_11 vdd vdd wl10 vdd rwl10 q10_11 qb10_11 vdd 0 bitcell9t
Xrow10_12 vdd vdd wl10 vdd rwl10 q10_12 qb10_12 vdd 0 bitcell9t
Xrow10_13 vdd vdd wl10 vdd rwl10 q10_13 qb10_13 vdd 0 bitcell9t
Xrow10_14 vdd vdd wl10 vdd rwl10 q10_14 qb10_14 vdd 0 bitcell9t
Xrow10_15 vdd vdd wl10 vdd rwl10 q10_15 qb10_15 vdd 0 bitcell9t
Xrow10_replica vdd rwl10 vdd 0 replica9t

* Checkerboard start state
.ic v(q5_0)=0 v(qb5_0)={vdd} v(q5_1)={vdd} v(qb5_1)=0 v(q5_2)=0 v(qb5_2)={vdd} v(q5_3)={vdd} v(qb5_3)=0 v(q5_4)=0 v(qb5_4)={vdd} v(q5_5)={vdd} v(qb5_5)=0 v(q5_6)=0 v(qb5_6)={vdd} v(q5_7)={vdd} v(qb5_7)=0
.ic v(q5_8)=0 v(qb5_8)={vdd} v(q5_9)={vdd} v(qb5_9)=0 v(q5_10)=0 v(qb5_10)={vdd} v(q5_11)={vdd} v(qb5_11)=0 v(q5_12)=0 v(qb5_12)={vdd} v(q5_13)={vdd} v(qb5_13)=0 v(q5_14)=0 v(qb5_14)={vdd} v(q5_15)={vdd} v(qb5_15)=0
.ic v(q10_0)={vdd} v(qb10_0)=0 v(q10_1)=0 v(qb10_1)={vdd} v(q10_2)={vdd} v(qb10_2)=0 v(q10_3)=0 v(qb10_3)={vdd} v(q10_4)={vdd} v(qb10_4)=0 v(q10_5)=0 v(qb10_5)={vdd} v(q10_6)={vdd} v(qb10_6)=0 v(q10_7)=0 v(qb10_7)={vdd}
.ic v(q10_8)={vdd} v(qb10_8)=0 v(q10_9)=0 v(qb10_9)={vdd} v(q10_10)={vdd} v(qb10_10)=0 v(q10_11)=0 v(qb10_11)={vdd} v(q10_12)={vdd} v(qb10_12)=0 v(q10_13)=0 v(qb10_13)={vdd} v(q10_14)={vdd} v(qb10_14)=0 v(q10_15)=0 v(qb10_15)={vdd}

* ---------------------------------------------------------------
* Other rows and periphery wire
* ---------------------------------------------------------------
.include benches/row_loads.spice

* ---------------------------------------------------------------
* Control loads
* ---------------------------------------------------------------
* 17 precharge pfets of 1 um
XPCH_GATE vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.00 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58

* 16 output stages, each a minimum inverter on SAE
XSAE_GATE_N 0   sae 0   0   sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XSAE_GATE_P vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02

* One write driver on 16 fF bitlines, the other 15 as their WDE gates
Xwrite vdd wde bl blb vdd 0 write_driver
Cbl  bl  0 16f
Cblb blb 0 16f
XWDE_GATE_N 0   wde 0   0   sky130_fd_pr__nfet_01v8 w=45.00 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XWDE_GATE_P vdd wde vdd vdd sky130_fd_pr__pfet_01v8 w=25.20 l=0.15 ad=7.31 as=7.31 pd=51.98 ps=51.98

* The 16 data latches as their clock gates
XLEN_GATE_N 0   len 0   0   sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.90 as=3.90 pd=27.46 ps=27.46
XLEN_GATE_P vdd len vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 ad=11.69 as=11.69 pd=81.22 ps=81.22

* ---------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------
.control
save clk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ q5_0 qb5_0 q5_1 qb5_1 q5_2 qb5_2 q5_3 qb5_3 q5_4 qb5_4 q5_5 qb5_5 q5_6 qb5_6 q5_7 qb5_7
+ q5_8 qb5_8 q5_9 qb5_9 q5_10 qb5_10 q5_11 qb5_11 q5_12 qb5_12 q5_13 qb5_13 q5_14 qb5_14
+ q5_15 qb5_15
+ q10_0 qb10_0 q10_1 qb10_1 q10_2 qb10_2 q10_3 qb10_3 q10_4 qb10_4 q10_5 qb10_5 q10_6 qb10_6
+ q10_7 qb10_7 q10_8 qb10_8 q10_9 qb10_9 q10_10 qb10_10 q10_11 qb10_11 q10_12 qb10_12 q10_13
+ qb10_13 q10_14 qb10_14 q10_15 qb10_15
+ xlatch_cen.x xlatch_wen.x xlatch_a0.x xlatch_a1.x xlatch_a2.x xlatch_a3.x
+ cenl wenl al0 al1 al2 al3

* Steps of up to 0.5 ns between the grid windows
tran 25p 80n 0 500p

let half = vdd_c / 2
let low = 0.1 * vdd_c
let high = 0.9 * vdd_c

* Storage pairs just before the first edge
let settled = (time ge 4n) * (time le 4.5n)
let storage_pairs = 0
set side_a = ( q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14 q5_15
+ q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12 q10_13
+ q10_14 q10_15 cenl wenl al0 al1 al2 al3 )
set side_b = ( qb5_0 qb5_1 qb5_2 qb5_3 qb5_4 qb5_5 qb5_6 qb5_7 qb5_8 qb5_9 qb5_10 qb5_11 qb5_12 qb5_13
+ qb5_14 qb5_15 qb10_0 qb10_1 qb10_2 qb10_3 qb10_4 qb10_5 qb10_6 qb10_7 qb10_8 qb10_9
+ qb10_10 qb10_11 qb10_12 qb10_13 qb10_14 qb10_15 xlatch_cen.x xlatch_wen.x xlatch_a0.x
+ xlatch_a1.x xlatch_a2.x xlatch_a3.x )
let pair = 1
while pair <= 38
  let apart = 0
  let apart = vecmin(abs(v($side_a[$&pair]) - v($side_b[$&pair])) + 10 * (1 - settled))
  if apart ge 0.8 * vdd_c
    let storage_pairs = storage_pairs + 1
  end
  let pair = pair + 1
end
let storage_ok = (storage_pairs eq 38)
echo "storage_pairs = $&storage_pairs"
echo "storage_ok = $&storage_ok"
if storage_ok lt 1
  echo "Error: a storage pair was missing or less than 80% of VDD apart before the first edge"
  quit 1
end

* Clock to wordlines, the worse of rows 5 and 10. A line that never gets
* to 50% keeps the 1 s set here, so a decode fault gives a figure.
let rwl_row5 = 1
let wl_row5 = 1
let rwl_row10 = 1
let wl_row10 = 1
meas tran rwl_row5  trig v(clk) val=$&half rise=1 targ v(rwl5)  val=$&half rise=1
meas tran wl_row5   trig v(clk) val=$&half rise=2 targ v(wl5)   val=$&half rise=1
meas tran rwl_row10 trig v(clk) val=$&half rise=3 targ v(rwl10) val=$&half rise=1
meas tran wl_row10  trig v(clk) val=$&half rise=4 targ v(wl10)  val=$&half rise=1
let t_rwl_ns = 1e9 * ((rwl_row5 gt rwl_row10) * rwl_row5 + (rwl_row5 le rwl_row10) * rwl_row10)
let t_wl_ns = 1e9 * ((wl_row5 gt wl_row10) * wl_row5 + (wl_row5 le wl_row10) * wl_row10)

* Row selection over the four cycles: read 5, write 5, read 10, write 10
let cycle_a = (time ge 5n) * (time lt 25n)
let cycle_b = (time ge 25n) * (time lt 45n)
let cycle_c = (time ge 45n) * (time lt 65n)
let cycle_d = (time ge 65n)
let rows_ok = 1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rwl_a = vecmax(v(rwl$row) * cycle_a)
  let rwl_b = vecmax(v(rwl$row) * cycle_b)
  let rwl_c = vecmax(v(rwl$row) * cycle_c)
  let rwl_d = vecmax(v(rwl$row) * cycle_d)
  let wl_a = vecmax(v(wl$row) * cycle_a)
  let wl_b = vecmax(v(wl$row) * cycle_b)
  let wl_c = vecmax(v(wl$row) * cycle_c)
  let wl_d = vecmax(v(wl$row) * cycle_d)
  let selected_ab = 0
  let selected_cd = 0
  if $row = 5
    let selected_ab = 1
  end
  if $row = 10
    let selected_cd = 1
  end
  if wl_a > low or rwl_b > low or wl_c > low or rwl_d > low
    let rows_ok = 0
  end
  if selected_ab = 1 and (rwl_a < high or wl_b < high)
    let rows_ok = 0
  end
  if selected_ab = 0 and (rwl_a > low or wl_b > low)
    let rows_ok = 0
  end
  if selected_cd = 1 and (rwl_c < high or wl_d < high)
    let rows_ok = 0
  end
  if selected_cd = 0 and (rwl_c > low or wl_d > low)
    let rows_ok = 0
  end
end

echo "t_rwl_ns = $&t_rwl_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "rows_ok = $&rows_ok"
.endc
