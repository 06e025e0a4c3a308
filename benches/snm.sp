Read SNM of the 9T cell with RWL high
* ---------------------------------------------------------------
* snm.sp: butterfly of bitcell9t in read
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}

Xcell bl blb wl rbl rwl q qb vdda 0 bitcell9t

* Supply and lines
Vvdda vdda 0 {vdd}
Vwl   wl_s   0 0
Rwl   wl_s   wl  50
Vrwl  rwl_s  0 {vdd}
Rrwl  rwl_s  rwl 50
Vbl   bl_s   0 {vdd}
Rbl   bl_s   bl  50
Vblb  blb_s  0 {vdd}
Rblb  blb_s  blb 50
Vrbl  rbl_s  0 {vdd}
Rrbl  rbl_s  rbl 50

* Node forcing
* The idle forcing resistor is 1 Tohm, so the same netlist and the same
* mismatch sample serve both halves of the butterfly.
Vforce_q  force_q  0 0
Rforce_q  force_q  q  1e-3
Vforce_qb force_qb 0 0
Rforce_qb force_qb qb 1e12

.control
set wr_singlescale
set wr_vecnames
let step = 0.005

* Q forced, QB read
dc vforce_q 0 $&vdd_c $&step
let last = length(v(q)) - 1
let held = 0
let held = (v(qb)[0] - v(q)[0] ge 0.8 * vdd_c) & (v(q)[last] - v(qb)[last] ge 0.8 * vdd_c)
set forward_held = $&held
wrdata snm_q.dat v(q) v(qb)

* QB forced, Q read
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $&vdd_c $&step
let last = length(v(q)) - 1
let held = 0
let held = (v(q)[0] - v(qb)[0] ge 0.8 * vdd_c) & (v(qb)[last] - v(q)[last] ge 0.8 * vdd_c)
wrdata snm_qb.dat v(q) v(qb)

* Both stable states held
let state_ok = 0
let state_ok = held * $forward_held
echo "state_ok = $&state_ok"
if state_ok < 1
  echo "snm: a stable state is not held at the sweep ends"
  quit 1
end
.endc
.end
