Data retention voltage of the 9T cell
* ---------------------------------------------------------------
* drv.sp: butterfly of bitcell9t at falling VDDA
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}

Xcell bl blb wl rbl rwl q qb vdda 0 bitcell9t

* Supply and standby levels
* VDDA alone is lowered. The bitlines stay at the periphery supply, as
* they do in standby, so the access leakage into the cell is included.
Vvdda vdda 0 {vdd}
Vwl   wl_s   0 0
Rwl   wl_s   wl  50
Vrwl  rwl_s  0 0
Rrwl  rwl_s  rwl 50
Vbl   bl_s   0 {vdd}
Rbl   bl_s   bl  50
Vblb  blb_s  0 {vdd}
Rblb  blb_s  blb 50
Vrbl  rbl_s  0 {vdd}
Rrbl  rbl_s  rbl 50

* Node forcing
Vforce_q  force_q  0 0
Rforce_q  force_q  q  1e-3
Vforce_qb force_qb 0 0
Rforce_qb force_qb qb 1e12

.control
set wr_singlescale
set wr_vecnames
let supply = vdd_c
let index = 0
while supply > 0.04
  alter vvdda dc = $&supply
  let step = supply / 100

  * Q forced, QB read
  alter rforce_q = 1e-3
  alter rforce_qb = 1e12
  dc vforce_q 0 $&supply $&step
  let last = length(v(q)) - 1
  let held = 0
  let held = (v(qb)[0] - v(q)[0] ge 0.8 * supply) & (v(q)[last] - v(qb)[last] ge 0.8 * supply)
  set forward_held = $&held
  wrdata drv_q_{$&index}.dat v(q) v(qb) v(vdda)

  * QB forced, Q read
  alter rforce_q = 1e12
  alter rforce_qb = 1e-3
  dc vforce_qb 0 $&supply $&step
  let last = length(v(q)) - 1
  let held = 0
  let held = (v(q)[0] - v(qb)[0] ge 0.8 * supply) & (v(qb)[last] - v(q)[last] ge 0.8 * supply)
  wrdata drv_qb_{$&index}.dat v(q) v(qb) v(vdda)

  * Both stable states held at the full supply
  if index = 0
    let state_ok = 0
    let state_ok = held * $forward_held
    echo "state_ok = $&state_ok"
    if state_ok < 1
      echo "drv: a stable state is not held at the full supply"
      quit 1
    end
  end

  let supply = supply - 0.025
  let index = index + 1
end
.endc
.end
