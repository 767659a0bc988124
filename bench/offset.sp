*-------------------------------------------------------------------------------
* offset.sp  Residual input offset of the whole receiver, in place
*-------------------------------------------------------------------------------
* The receiver sits settled at the 5 uA mean with its clock running. A short
* differential current step decides one bit after a strong bit of the
* opposite sign, and bisection finds the step at which dout changes. The
* step is fast against the loop's high-pass, so the threshold is the offset
* at the comparator's own input, comparator included, referred to the input.
* Thresholds approached from a 0 and from a 1 are averaged, which cancels
* the previous bit's memory and the settling of the strong bits.
*
* The receiver is built from the core's schematic leaves, on schematic
* transistors as the offset is specified, not from the drawn core.

.include receiver_leaves.inc
.include fixture.inc

xdut  inp   inn   clk   dout  vdd   vss   receiver_leaves
.param imean_ua=5

* trial steps, both directions in one run
* The strong 0 reaches the comparator for the edge at 1 ns and the first
* trial for the edges at 2 and 3 ns, dout being read after the one at 3 ns.
* The strong 1 and the second trial follow 3 ns later. The control block
* sets the levels.
vstep step  0     pwl(0 0)
gstp  vpdp  inp   step  0     0.5u
gstn  inn   vpdn  step  0     0.5u

.control
op
let half = 0.5*v(vdd)
let vres = 1000*(v(xdut.op) - v(xdut.on))
set vhalf = "$&half"
set vres_mv = "$&vres"

ac lin 1 10meg 10meg
let zt = mag(v(xdut.op, xdut.on))
set zt_ohm = "$&zt"

* thresholds from below (after a 0) and from above (after a 1)
* Loop state lives in shell variables, because every tran opens a new plot.
* Nine halvings of +/-1.2 uA leave 4.7 nA. Each run tries one step in each
* direction and the step's levels are altered in place, so that no trial
* pays for a reset. A threshold beyond the range prints no figure, so its
* rows fail.
set range = 1.2
set lo_rise = -$range
set hi_rise = $range
set lo_fall = -$range
set hi_fall = $range
foreach trial 1 2 3 4 5 6 7 8 9
  let mid = ($lo_rise + $hi_rise)/2
  set mid_rise = "$&mid"
  let mid = ($lo_fall + $hi_fall)/2
  set mid_fall = "$&mid"
  alter @vstep[pwl] = [ 0 0 0.3n 0 0.4n -1.5 1.3n -1.5 1.4n $mid_rise 3.3n $mid_rise 3.4n 1.5 4.3n 1.5 4.4n $mid_fall ]
  tran 20p 7n
  meas tran dout_rise find v(dout) at=3.9n
  meas tran dout_fall find v(dout) at=6.9n
  if dout_rise > $vhalf
    set hi_rise = $mid_rise
  else
    set lo_rise = $mid_rise
  end
  if dout_fall > $vhalf
    set hi_fall = $mid_fall
  else
    set lo_fall = $mid_fall
  end
end
let thr = ($lo_rise + $hi_rise)/2
set thr_rise = "$&thr"
let thr = ($lo_fall + $hi_fall)/2
set thr_fall = "$&thr"

* A threshold at the end of the range means the step never crossed it.
let thr_rise_ua = $thr_rise
let thr_fall_ua = $thr_fall
print thr_rise_ua thr_fall_ua
let beyond = (abs(thr_rise_ua) + 0.03 gt $range) + (abs(thr_fall_ua) + 0.03 gt $range)
if beyond > 0
  echo "offset beyond the +/-1.2 uA search range"
else
  let step_ua = (thr_rise_ua + thr_fall_ua)/2
  let vres_mv = $vres_mv
  let ios_loop_ua = vres_mv*1e-3/$zt_ohm*1e6
  let ios_signed_ua = -step_ua
  let ios_ua = abs(step_ua)
  let vos_comp_mv = vres_mv + $zt_ohm*step_ua*1e-3
  let vos_comp_abs_mv = abs(vos_comp_mv)
  echo "vres_mv = $&vres_mv"
  let hyst_ua = thr_rise_ua - thr_fall_ua
  echo "hyst_ua = $&hyst_ua"
  echo "ios_loop_ua = $&ios_loop_ua"
  echo "ios_signed_ua = $&ios_signed_ua"
  echo "ios_ua = $&ios_ua"
  echo "vos_comp_mv = $&vos_comp_mv"
  echo "vos_comp_abs_mv = $&vos_comp_abs_mv"
end
quit
.endc
.end
