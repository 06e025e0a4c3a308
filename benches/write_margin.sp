Write margin of the 9T cell by bitline sweep
* ---------------------------------------------------------------
* write_margin.sp: BL and BLB swept down in turn
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}

Xcell bl blb wl rbl rwl q qb vdda 0 bitcell9t
.ic v(q)={vdd} v(qb)=0

* Supply and lines
Vvdda vdda 0 {vdd}
Vwl   wl_s   0 {vdd}
Rwl   wl_s   wl  50
Vrwl  rwl_s  0 0
Rrwl  rwl_s  rwl 50
Vrbl  rbl_s  0 {vdd}
Rrbl  rbl_s  rbl 50

* Bitline sweeps
* BL falls over 100 ns and writes Q low, then returns high. BLB then
* falls and writes the cell back, so each side is swept against the
* state that the other sweep left.
Vbl   bl_s   0 pwl(0 {vdd} 2n {vdd} 102n 0 103n 0 103.1n {vdd})
Rbl   bl_s   bl  50
Vblb  blb_s  0 pwl(0 {vdd} 106n {vdd} 206n 0)
Rblb  blb_s  blb 50

.control
set wr_singlescale
set wr_vecnames
save v(q) v(qb) v(bl) v(blb)
tran 20p 206n 0 200p

* Stored states before each sweep
meas tran q_first find v(q) at=1.9n
meas tran qb_first find v(qb) at=1.9n
meas tran q_second find v(q) at=105.9n
meas tran qb_second find v(qb) at=105.9n
let state_ok = 0
let state_ok = (q_first - qb_first ge 0.8 * vdd_c) & (qb_second - q_second ge 0.8 * vdd_c)
echo "state_ok = $&state_ok"
if state_ok < 1
  echo "write_margin: the cell does not hold the state to be written against"
  quit 1
end

wrdata write_margin.dat v(bl) v(blb) v(q) v(qb)
.endc
.end
