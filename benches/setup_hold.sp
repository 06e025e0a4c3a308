setup and hold of the address and data inputs on a write
* ---------------------------------------------------------------
* setup_hold.sp: input setup and hold of a write
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}

* ---------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------
Vvdd vdd 0 {vdd}

Vclk clk_s 0 PULSE(0 {vdd} 6n 100p 100p 9.9n 20n)
Rclk clk_s clk 50

* Write on every edge
Vcen cen_s 0 0
Rcen cen_s cen 50
Vwen wen_s 0 0
Rwen wen_s wen 50

* Address and data edges are set by the searches below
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

* No read is made, so the replica sense stays idle
Vdone done_s 0 0
Rdone done_s done 50

* ---------------------------------------------------------------
* Periphery under test
* ---------------------------------------------------------------
Xlatch_cen cen len cenl vdd 0 input_latch
Xlatch_wen wen len wenl vdd 0 input_latch
Xlatch_a0  a0  len al0  vdd 0 input_latch
Xlatch_a1  a1  len al1  vdd 0 input_latch
Xlatch_a2  a2  len al2  vdd 0 input_latch
Xlatch_a3  a3  len al3  vdd 0 input_latch
Xlatch_d0  d0  len dl0  vdd 0 input_latch

Xcontrol clk cenl wenl done pch_b re we wde sae len vdd 0 control

Xdecoder al0 al1 al2 al3 we re
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 row_decoder

* Column 0 of the data, on 16 fF bitlines for the other 14 cells and wire
Xwrite dl0 wde bl blb vdd 0 write_driver
Cbl  bl  0 16f
Cblb blb 0 16f

* ---------------------------------------------------------------
* Rows 5 and 10 as in the array
* ---------------------------------------------------------------
* Column 0 is written. The other columns sit on bitlines held at VDD and
* only load WL and RWL.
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
Cwire_wl5  wl5  0 9.6f
Cwire_rwl5 rwl5 0 10.2f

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
Cwire_wl10  wl10  0 9.6f
Cwire_rwl10 rwl10 0 10.2f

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
XLEN_GATE_P vdd len vdd vdd sky130_fd_pr__pfet_01v8 w=25.20 l=0.15 ad=7.31 as=7.31 pd=51.98 ps=51.98

* Data latch output
Cwire_dl0 dl0 0 3.00f

* ---------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------
* Each search halves the interval between an input time that writes
* word 10 correctly and one that does not. A correct write leaves the
* column-0 cell of word 10 at 0 and that of word 5 at 1, and keeps every
* other WL below 10% of VDD, since a half-changed address selects a third
* row. The time on the correct side is reported.
.control
save clk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13
+ q5_14 q5_15 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12
+ q10_13 q10_14 q10_15 cenl wenl al0 al1 al2 al3 dl0 qb5_0 qb5_1 qb5_2 qb5_3 qb5_4 qb5_5 qb5_6
+ qb5_7 qb5_8 qb5_9 qb5_10 qb5_11 qb5_12 qb5_13 qb5_14 qb5_15 qb10_0 qb10_1 qb10_2 qb10_3 qb10_4
+ qb10_5 qb10_6 qb10_7 qb10_8 qb10_9 qb10_10 qb10_11 qb10_12 qb10_13 qb10_14 qb10_15
+ xlatch_cen.x xlatch_wen.x xlatch_a0.x xlatch_a1.x xlatch_a2.x xlatch_a3.x xlatch_d0.x

set side_a = ( q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14
+ q5_15 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12 q10_13
+ q10_14 q10_15 cenl wenl al0 al1 al2 al3 dl0 )
set side_b = ( qb5_0 qb5_1 qb5_2 qb5_3 qb5_4 qb5_5 qb5_6 qb5_7 qb5_8 qb5_9 qb5_10 qb5_11 qb5_12
+ qb5_13 qb5_14 qb5_15 qb10_0 qb10_1 qb10_2 qb10_3 qb10_4 qb10_5 qb10_6 qb10_7 qb10_8 qb10_9
+ qb10_10 qb10_11 qb10_12 qb10_13 qb10_14 qb10_15 xlatch_cen.x xlatch_wen.x xlatch_a0.x
+ xlatch_a1.x xlatch_a2.x xlatch_a3.x xlatch_d0.x )

let low = 0.1 * vdd_c
let high = 0.9 * vdd_c
let edge = 6e-9
let steps = 8

* Searches: address setup, address hold, data setup, data hold
* Each vector holds one entry a search. The ends are given in seconds
* from the edge, at least 3 ns apart.
let first_of = vector(4)
let address_of = vector(4)
let data_of = vector(4)
let from_of = vector(4)
let to_of = vector(4)
let good_of = vector(4)
let bad_of = vector(4)
let result_of = vector(4)
let decided_of = vector(4)

let first_of[0] = 0
let address_of[0] = 0
let data_of[0] = 30e-9
let from_of[0] = 0
let to_of[0] = 0
let good_of[0] = -3e-9
let bad_of[0] = 2e-9

let first_of[1] = 1
let address_of[1] = 0
let data_of[1] = 30e-9
let from_of[1] = 0
let to_of[1] = 0
let good_of[1] = 3e-9
let bad_of[1] = -2e-9

let first_of[2] = 1
let address_of[2] = 30e-9
let data_of[2] = 0
let from_of[2] = 1
let to_of[2] = 0
let good_of[2] = -3e-9
let bad_of[2] = 2e-9

let first_of[3] = 1
let address_of[3] = 30e-9
let data_of[3] = 0
let from_of[3] = 0
let to_of[3] = 1
let good_of[3] = 3e-9
let bad_of[3] = -2e-9

let storage_ok = 1
let search = 0
let good = 0
let bad = 0
let trial = 0
let t_a = 0
let t_d = 0
let written = 0
let apart = 0
let pair = 0
let decided = 0
let run = 0
let t_a2 = 0
let t_d2 = 0
let odd_from = 0
let odd_to = 0
let even_from = 0
let even_to = 0
let d_from = 0
let d_to = 0
let q_word5 = 0
let q_word10 = 0
let wl_other = 0
let wl_peak = 0
while search < 4
  let good = good_of[search]
  let bad = bad_of[search]
  let decided = 1

  * Run 0 is the correct end, run 1 the failing end, then bisection
  let run = 0
  while run < steps + 2
    let trial = (run eq 0) * good + (run eq 1) * bad + (run gt 1) * (good + bad) / 2
    let t_a = address_of[search] + (address_of[search] eq 0) * (edge + trial)
    let t_d = data_of[search] + (data_of[search] eq 0) * (edge + trial)

    * Word 5 is 0101 and word 10 is 1010, so every address pin moves
    let t_a2 = t_a + 100e-12
    let t_d2 = t_d + 100e-12
    let odd_from = vdd_c * (1 - first_of[search])
    let odd_to = vdd_c * first_of[search]
    let even_from = odd_to
    let even_to = odd_from
    let d_from = vdd_c * from_of[search]
    let d_to = vdd_c * to_of[search]
    alter @va0[pwl] = [ 0 $&odd_from $&t_a $&odd_from $&t_a2 $&odd_to ]
    alter @va1[pwl] = [ 0 $&even_from $&t_a $&even_from $&t_a2 $&even_to ]
    alter @va2[pwl] = [ 0 $&odd_from $&t_a $&odd_from $&t_a2 $&odd_to ]
    alter @va3[pwl] = [ 0 $&even_from $&t_a $&even_from $&t_a2 $&even_to ]
    alter @vd0[pwl] = [ 0 $&d_from $&t_d $&d_from $&t_d2 $&d_to ]
    tran 25p 14n

    * Storage pairs before any input moves
    let settled = (time ge 2n) * (time le 2.5n)
    let pair = 1
    while pair <= 39
      let apart = vecmin(abs(v($side_a[$&pair]) - v($side_b[$&pair])) + 10 * (1 - settled))
      if apart < 0.8 * vdd_c
        let storage_ok = 0
      end
      let pair = pair + 1
    end

    let wl_other = 0
    foreach row 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15
      let wl_peak = vecmax(v(wl$row))
      if wl_peak > wl_other
        let wl_other = wl_peak
      end
    end
    let q_word5 = v(q5_0)[length(time) - 1]
    let q_word10 = v(q10_0)[length(time) - 1]
    let written = (q_word10 lt low) * (q_word5 gt high) * (wl_other lt low)
    echo "search $&search run $&run input at $&trial s: word 10 bit 0 $&q_word10 V, word 5 bit 0 $&q_word5 V, other WL peak $&wl_other V"
    setplot const
    destroy all

    if run = 0 and written = 0
      let decided = 0
      let run = steps + 2
    end
    if run = 1 and written = 1
      let decided = 0
      let run = steps + 2
    end
    if run > 1 and run < steps + 2
      if written = 1
        let good = trial
      else
        let bad = trial
      end
    end
    let run = run + 1
  end
  let result_of[search] = good
  let decided_of[search] = decided
  let search = search + 1
end

* Setup is counted before the edge and hold after it
let setup_address_ns = -1e9 * result_of[0]
let hold_address_ns = 1e9 * result_of[1]
let setup_data_ns = -1e9 * result_of[2]
let hold_data_ns = 1e9 * result_of[3]
echo "storage_ok = $&storage_ok"
if storage_ok = 0
  echo "Error: a storage pair was less than 80% of VDD apart before the inputs moved"
end
if decided_of[0] = 1
  echo "setup_address_ns = $&setup_address_ns"
else
  echo "Error: address setup search has no correct and failing end"
end
if decided_of[1] = 1
  echo "hold_address_ns = $&hold_address_ns"
else
  echo "Error: address hold search has no correct and failing end"
end
if decided_of[2] = 1
  echo "setup_data_ns = $&setup_data_ns"
else
  echo "Error: data setup search has no correct and failing end"
end
if decided_of[3] = 1
  echo "hold_data_ns = $&hold_data_ns"
else
  echo "Error: data hold search has no correct and failing end"
end
.endc
.end
