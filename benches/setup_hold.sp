setup and hold of the inputs on a read and a write
* ---------------------------------------------------------------
* setup_hold.sp: input setup and hold of reads and writes
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}

* ---------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------
Vvdd vdd 0 {vdd}

Vclk clk_s 0 PULSE(0 {vdd} 6n 100p 100p 9.9n 20n)
Rclk clk_s clk 50

* Every pin edge is set by the searches below
Vcen cen_s 0 PWL(0 0 30n 0)
Rcen cen_s cen 50
Vwen wen_s 0 PWL(0 0 30n 0)
Rwen wen_s wen 50

Va0 a0_s 0 PWL(0 0 30n 0)
Ra0 a0_s a0 50
Va1 a1_s 0 PWL(0 0 30n 0)
Ra1 a1_s a1 50
Va2 a2_s 0 PWL(0 0 30n 0)
Ra2 a2_s a2 50
Va3 a3_s 0 PWL(0 0 30n 0)
Ra3 a3_s a3 50

Vd0 d0_s 0 PWL(0 0 30n 0)
Rd0 d0_s d0 50

* No replica column, so a read lasts until CLK falls
Vdone done_s 0 0
Rdone done_s done 50

* ---------------------------------------------------------------
* Periphery under test
* ---------------------------------------------------------------
* Test mux of the wrapper with TM low, its engine side at reset levels.
* CLK reaches the control through the mux's clock leg.
.include spice/test_mux.spice
Xmux 0 clk cen wen a0 a1 a2 a3 d0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clk_core cen_core wen_core a0_core a1_core a2_core a3_core d0_core d1_core d2_core d3_core
+ d4_core d5_core d6_core d7_core d8_core d9_core d10_core d11_core d12_core d13_core
+ d14_core d15_core vdd 0 test_mux

Xlatch_cen cen_core len cenl vdd 0 input_latch
Xlatch_wen wen_core len wenl vdd 0 input_latch
Xlatch_a0  a0_core  len al0  vdd 0 input_latch
Xlatch_a1  a1_core  len al1  vdd 0 input_latch
Xlatch_a2  a2_core  len al2  vdd 0 input_latch
Xlatch_a3  a3_core  len al3  vdd 0 input_latch
Xlatch_d0  d0_core  len dl0  vdd 0 input_latch

Xcontrol clk_core cenl wenl done pch_b re we wde sae len vdd 0 control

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
.ic v(qc0)={vdd} v(qbc0)=0 v(qc1)=0 v(qbc1)={vdd} v(qc2)={vdd} v(qbc2)=0 v(qc3)=0 v(qbc3)={vdd} v(qc4)={vdd} v(qbc4)=0 v(qc6)={vdd} v(qbc6)=0 v(qc7)=0 v(qbc7)={vdd}
.ic v(qc8)={vdd} v(qbc8)=0 v(qc9)=0 v(qbc9)={vdd} v(qc11)=0 v(qbc11)={vdd} v(qc12)={vdd} v(qbc12)=0 v(qc13)=0 v(qbc13)={vdd} v(qc14)={vdd} v(qbc14)=0 v(qc15)=0 v(qbc15)={vdd}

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

* Both column-0 cells start at 1, and word 10 is written with 0
.ic v(q5_0)={vdd} v(qb5_0)=0 v(q5_1)=0 v(qb5_1)={vdd} v(q5_2)={vdd} v(qb5_2)=0 v(q5_3)=0 v(qb5_3)={vdd} v(q5_4)={vdd} v(qb5_4)=0 v(q5_5)=0 v(qb5_5)={vdd} v(q5_6)={vdd} v(qb5_6)=0 v(q5_7)=0 v(qb5_7)={vdd}
.ic v(q5_8)={vdd} v(qb5_8)=0 v(q5_9)=0 v(qb5_9)={vdd} v(q5_10)={vdd} v(qb5_10)=0 v(q5_11)=0 v(qb5_11)={vdd} v(q5_12)={vdd} v(qb5_12)=0 v(q5_13)=0 v(qb5_13)={vdd} v(q5_14)={vdd} v(qb5_14)=0 v(q5_15)=0 v(qb5_15)={vdd}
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

* The other 15 write drivers as their WDE gates
XWDE_GATE_N 0   wde 0   0   sky130_fd_pr__nfet_01v8 w=45.00 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
XWDE_GATE_P vdd wde vdd vdd sky130_fd_pr__pfet_01v8 w=25.20 l=0.15 ad=7.31 as=7.31 pd=51.98 ps=51.98

* The other 15 data latches as their clock gates
XLEN_GATE_N 0   len 0   0   sky130_fd_pr__nfet_01v8 w=12.60 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
XLEN_GATE_P vdd len vdd vdd sky130_fd_pr__pfet_01v8 w=37.80 l=0.15 ad=10.96 as=10.96 pd=76.18 ps=76.18

* Data latch output
Cwire_dl0 dl0 0 3.00f

* ---------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------
* Each search moves one pin at a time around the CLK edge and halves the
* interval between a time at which word 10 is written or read correctly
* and one at which it is not. The time on the correct side is reported.
* A correct write leaves the column-0 cell of word 10 at 0 and that of
* word 5 at 1. A correct read leaves both cells alone. In both, only the
* selected WL or RWL of word 10 rises above 10% of VDD, since a
* half-changed address selects a third row, and it reaches 50% at most
* 50 ps later than with the pin moved at the correct end.
.control
save clk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13
+ q5_14 q5_15 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12
+ q10_13 q10_14 q10_15 cenl wenl al0 al1 al2 al3 dl0 qb5_0 qb5_1 qb5_2 qb5_3 qb5_4 qb5_5 qb5_6
+ qb5_7 qb5_8 qb5_9 qb5_10 qb5_11 qb5_12 qb5_13 qb5_14 qb5_15 qb10_0 qb10_1 qb10_2 qb10_3 qb10_4
+ qb10_5 qb10_6 qb10_7 qb10_8 qb10_9 qb10_10 qb10_11 qb10_12 qb10_13 qb10_14 qb10_15
+ xlatch_cen.x xlatch_wen.x xlatch_a0.x xlatch_a1.x xlatch_a2.x xlatch_a3.x xlatch_d0.x
+ qc0 qc1 qc2 qc3 qc4 qc6 qc7 qc8 qc9 qc11 qc12 qc13 qc14 qc15
+ qbc0 qbc1 qbc2 qbc3 qbc4 qbc6 qbc7 qbc8 qbc9 qbc11 qbc12 qbc13 qbc14 qbc15

set side_a = ( q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14
+ q5_15 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12 q10_13
+ q10_14 q10_15 cenl wenl al0 al1 al2 al3 dl0
+ qc0 qc1 qc2 qc3 qc4 qc6 qc7 qc8 qc9 qc11 qc12 qc13 qc14 qc15 )
set side_b = ( qb5_0 qb5_1 qb5_2 qb5_3 qb5_4 qb5_5 qb5_6 qb5_7 qb5_8 qb5_9 qb5_10 qb5_11 qb5_12
+ qb5_13 qb5_14 qb5_15 qb10_0 qb10_1 qb10_2 qb10_3 qb10_4 qb10_5 qb10_6 qb10_7 qb10_8 qb10_9
+ qb10_10 qb10_11 qb10_12 qb10_13 qb10_14 qb10_15 xlatch_cen.x xlatch_wen.x xlatch_a0.x
+ xlatch_a1.x xlatch_a2.x xlatch_a3.x xlatch_d0.x
+ qbc0 qbc1 qbc2 qbc3 qbc4 qbc6 qbc7 qbc8 qbc9 qbc11 qbc12 qbc13 qbc14 qbc15 )

let low = 0.1 * vdd_c
let half = 0.5 * vdd_c
let high = 0.9 * vdd_c
let edge = 6e-9
let steps = 8
let pushout = 50e-12
let searches = 12

* Searches, one column each
*   0, 1    write address setup and hold
*   2, 3    write data setup and hold
*   4, 5    read address setup and hold
*   6, 7    WEN setup and hold of a write
*   8, 9    WEN setup and hold of a read
*   10, 11  CEN setup and hold of a write
* pin_of: 1 address, 2 data, 3 WEN, 4 CEN. The moving pin goes from
* from_of to to_of, where an address of 1 is word 10 and 0 is word 5.
* The other pins hold word 10, D = 0, CEN = 0 and WEN for the operation.
compose read_of  values 0 0 0 0 1 1 0 0 1 1 0 0
compose pin_of   values 1 1 2 2 1 1 3 3 3 3 4 4
compose from_of  values 0 1 1 0 0 1 1 0 0 1 1 0
compose to_of    values 1 0 0 1 1 0 0 1 1 0 0 1
compose hold_of  values 0 1 0 1 0 1 0 1 0 1 0 1
let result_of = vector(searches)
let decided_of = vector(searches)

let storage_pairs = 0
let search = 0
let good = 0
let bad = 0
let trial = 0
let run = 0
let reading = 0
let pin = 0
let t_move = 0
let t_move2 = 0
let t_a = 0
let t_d = 0
let t_wen = 0
let t_cen = 0
let word_from = 0
let word_to = 0
let d_from = 0
let d_to = 0
let wen_from = 0
let wen_to = 0
let cen_from = 0
let cen_to = 0
let odd_from = 0
let odd_to = 0
let even_from = 0
let even_to = 0
let apart = 0
let pair = 0
let decided = 0
let correct = 0
let peak = 0
let wl_other = 0
let rwl_other = 0
let selected_peak = 0
let t_selected = 0
let t_reference = 0
let q_word5 = 0
let q_word10 = 0
while search < searches
  let reading = read_of[search]
  let pin = pin_of[search]
  let good = -2.5e-9 + 5e-9 * hold_of[search]
  let bad = 1.5e-9 - 3e-9 * hold_of[search]
  let decided = 1

  * Pins that do not move keep their first value past the end of the run
  let word_from = 1
  let d_from = 0
  let wen_from = reading
  let cen_from = 0
  let t_a = 30e-9
  let t_d = 30e-9
  let t_wen = 30e-9
  let t_cen = 30e-9
  if pin = 1
    let word_from = from_of[search]
  end
  if pin = 2
    let d_from = from_of[search]
  end
  if pin = 3
    let wen_from = from_of[search]
  end
  if pin = 4
    let cen_from = from_of[search]
  end
  let word_to = word_from + (pin eq 1) * (to_of[search] - word_from)
  let d_to = d_from + (pin eq 2) * (to_of[search] - d_from)
  let wen_to = wen_from + (pin eq 3) * (to_of[search] - wen_from)
  let cen_to = cen_from + (pin eq 4) * (to_of[search] - cen_from)

  * Run 0 is the correct end, run 1 the failing end, then bisection
  let run = 0
  while run < steps + 2
    let trial = (run eq 0) * good + (run eq 1) * bad + (run gt 1) * (good + bad) / 2
    let t_move = edge + trial
    let t_a = 30e-9 - (pin eq 1) * (30e-9 - t_move)
    let t_d = 30e-9 - (pin eq 2) * (30e-9 - t_move)
    let t_wen = 30e-9 - (pin eq 3) * (30e-9 - t_move)
    let t_cen = 30e-9 - (pin eq 4) * (30e-9 - t_move)

    * Word 5 is 0101 and word 10 is 1010, so every address pin moves
    let odd_from = vdd_c * (1 - word_from)
    let odd_to = vdd_c * (1 - word_to)
    let even_from = vdd_c * word_from
    let even_to = vdd_c * word_to
    let t_move2 = t_a + 100e-12
    alter @va0[pwl] = [ 0 $&odd_from $&t_a $&odd_from $&t_move2 $&odd_to ]
    alter @va1[pwl] = [ 0 $&even_from $&t_a $&even_from $&t_move2 $&even_to ]
    alter @va2[pwl] = [ 0 $&odd_from $&t_a $&odd_from $&t_move2 $&odd_to ]
    alter @va3[pwl] = [ 0 $&even_from $&t_a $&even_from $&t_move2 $&even_to ]
    let odd_from = vdd_c * d_from
    let odd_to = vdd_c * d_to
    let t_move2 = t_d + 100e-12
    alter @vd0[pwl] = [ 0 $&odd_from $&t_d $&odd_from $&t_move2 $&odd_to ]
    let odd_from = vdd_c * wen_from
    let odd_to = vdd_c * wen_to
    let t_move2 = t_wen + 100e-12
    alter @vwen[pwl] = [ 0 $&odd_from $&t_wen $&odd_from $&t_move2 $&odd_to ]
    let odd_from = vdd_c * cen_from
    let odd_to = vdd_c * cen_to
    let t_move2 = t_cen + 100e-12
    alter @vcen[pwl] = [ 0 $&odd_from $&t_cen $&odd_from $&t_move2 $&odd_to ]
    tran 25p 14n

    * Storage pairs before any pin moves, counted pair by pair
    let settled = (time ge 2n) * (time le 2.5n)
    let storage_pairs = 0
    let pair = 1
    while pair <= 53
      let apart = 0
      let apart = vecmin(abs(v($side_a[$&pair]) - v($side_b[$&pair])) + 10 * (1 - settled))
      if apart ge 0.8 * vdd_c
        let storage_pairs = storage_pairs + 1
      end
      let pair = pair + 1
    end
    if storage_pairs < 53
      echo "storage_pairs = $&storage_pairs"
      echo "Error: a storage pair was missing or less than 80% of VDD apart before the pins moved"
      quit 1
    end

    * Wordlines other than the selected one
    let wl_other = 0
    let rwl_other = 0
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let peak = vecmax(v(wl$row))
      if (peak > wl_other) and (reading = 1 or $row <> 10)
        let wl_other = peak
      end
      let peak = vecmax(v(rwl$row))
      if (peak > rwl_other) and (reading = 0 or $row <> 10)
        let rwl_other = peak
      end
    end

    * Selected line at 50%, or 1 s if it never gets there
    if reading = 1
      let selected_peak = vecmax(v(rwl10))
      let t_selected = vecmin(time + (v(rwl10) lt half))
    else
      let selected_peak = vecmax(v(wl10))
      let t_selected = vecmin(time + (v(wl10) lt half))
    end
    if run = 0
      let t_reference = t_selected
    end

    let q_word5 = v(q5_0)[length(time) - 1]
    let q_word10 = v(q10_0)[length(time) - 1]
    let correct = (q_word5 gt high) * (wl_other lt low) * (rwl_other lt low)
    let correct = correct * (selected_peak gt high) * (t_selected le t_reference + pushout)
    if reading = 1
      let correct = correct * (q_word10 gt high)
    else
      let correct = correct * (q_word10 lt low)
    end
    echo "search $&search run $&run pin at $&trial s: word 10 bit 0 $&q_word10 V, word 5 bit 0 $&q_word5 V, selected line at 50% $&t_selected s, other WL $&wl_other V, other RWL $&rwl_other V, correct $&correct"
    setplot const
    destroy all

    if run = 0 and correct = 0
      let decided = 0
      let run = steps + 2
    end
    if run = 1 and correct = 1
      let decided = 0
      let run = steps + 2
    end
    if run > 1 and run < steps + 2
      if correct = 1
        let good = trial
      else
        let bad = trial
      end
    end
    let run = run + 1
  end

  * Setup is counted before the edge and hold after it
  let result_of[search] = 1e9 * good * (2 * hold_of[search] - 1)
  let decided_of[search] = decided
  let search = search + 1
end

if vecmin(decided_of) = 0
  echo "Error: a search found no correct and failing end"
else
  let setup_address_ns = (result_of[0] gt result_of[4]) * result_of[0] + (result_of[0] le result_of[4]) * result_of[4]
  let hold_address_ns = (result_of[1] gt result_of[5]) * result_of[1] + (result_of[1] le result_of[5]) * result_of[5]
  let setup_data_ns = result_of[2]
  let hold_data_ns = result_of[3]
  let setup_control_ns = result_of[6]
  let hold_control_ns = result_of[7]
  foreach search 8 10
    if result_of[$search] > setup_control_ns
      let setup_control_ns = result_of[$search]
    end
  end
  foreach search 9 11
    if result_of[$search] > hold_control_ns
      let hold_control_ns = result_of[$search]
    end
  end
  let write_setup_address_ns = result_of[0]
  let write_hold_address_ns = result_of[1]
  let read_setup_address_ns = result_of[4]
  let read_hold_address_ns = result_of[5]
  let write_setup_wen_ns = result_of[6]
  let write_hold_wen_ns = result_of[7]
  let read_setup_wen_ns = result_of[8]
  let read_hold_wen_ns = result_of[9]
  let setup_cen_ns = result_of[10]
  let hold_cen_ns = result_of[11]
  echo "write_setup_address_ns = $&write_setup_address_ns"
  echo "write_hold_address_ns = $&write_hold_address_ns"
  echo "read_setup_address_ns = $&read_setup_address_ns"
  echo "read_hold_address_ns = $&read_hold_address_ns"
  echo "write_setup_wen_ns = $&write_setup_wen_ns"
  echo "write_hold_wen_ns = $&write_hold_wen_ns"
  echo "read_setup_wen_ns = $&read_setup_wen_ns"
  echo "read_hold_wen_ns = $&read_hold_wen_ns"
  echo "setup_cen_ns = $&setup_cen_ns"
  echo "hold_cen_ns = $&hold_cen_ns"
  echo "setup_address_ns = $&setup_address_ns"
  echo "hold_address_ns = $&hold_address_ns"
  echo "setup_data_ns = $&setup_data_ns"
  echo "hold_data_ns = $&hold_data_ns"
  echo "setup_control_ns = $&setup_control_ns"
  echo "hold_control_ns = $&hold_control_ns"
end
.endc
.end
