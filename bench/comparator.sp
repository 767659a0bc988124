*-------------------------------------------------------------------------------
* comparator.sp  Comparator delay, decisions, kick and reset
*-------------------------------------------------------------------------------

.csparam vhalf={vdd/2}
.param vstep=2m vrep=0

* supplies, the load inverter on its own so that power is the comparator's and its bias's
vdd     vdd     0       {vdd}
vload   vddl    0       {vdd}

* clock at 1 GHz, 40 ps edges, through 100 ohm
vclk    clks    0       pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rclk    clks    clk     100

* input common mode of the post-amplifier outputs
* Fitted to the receiver's op/on operating point at tt, slow_cold and
* fast_hot (0.939, 0.906, 0.945 V) and at both supply ends, within 6 mV.
bcm     cms     0       v={0.83*vdd - 0.030} - 0.0011*temper

* differential input, 1.5 kohm a side
* vrep = 0: +/-vstep alternating each cycle. vrep = 1: +vstep for six
* cycles, then -vstep for six. Every change falls in the precharge half
* of the clock.
* The pattern starts from 0 V, because the operating point stores its
* value at t = 0 on the comparator's coupling caps. vfirst cancels the
* pulse's initial -vstep until the first step.
vpat    pat0    0       pulse({-vstep} {vstep} 0.1n 50p 50p {0.95n + 5n*vrep} {2n + 10n*vrep})
vfirst  pat     pat0    pwl(0 {vstep} 0.1n {vstep} 0.15n 0)
bdp     inps    cms     v={0.5*v(pat)}
bdn     cms     inns    v={0.5*v(pat)}
rinp    inps    inp     1.5k
rinn    inns    inn     1.5k

* preamplifier current from the real bias, so that it follows the corners
xbias   0       0       0       ibn     vdd     0       bias
xcmp    inp     inn     clk     q       ibn     vdd     0       comparator
xinv    qb      q       vddl    0       sg13g2_inv_1
cq      q       0       10f

.control
save v(clk) v(q) v(inp) v(inn) v(pat) v(xcmp.dp) v(xcmp.dn) i(vdd)

* figures kept across runs
setplot const
let tcq = 0
let found = 0
let kick = 0
let carry = 0
let errors = 0

* ------------------------------------------------------------
* alternating +/-2 mV, twelve cycles
* ------------------------------------------------------------
tran 5p 12.5n
set wr_singlescale
set wr_vecnames
wrdata comparator_pins.dat v(clk) v(pat) v(inp) v(inn)
let cm = 0.5*(v(inp) + v(inn))
let d_int = v(xcmp.dp) - v(xcmp.dn)

* clock to output, only where q made the expected transition
let k = 2
while k lt 12
  let edge = (k + 0.5)*1n
  let before = edge - 0.05n
  let after = edge + 0.95n
  let start = edge - 0.2n
  meas tran q_before find v(q) at=$&before
  meas tran q_after find v(q) at=$&after
  let toggled = 0
  if (q_before lt vhalf) and (q_after gt vhalf)
    meas tran t_edge trig v(clk) val=$&vhalf rise=1 td=$&start targ v(q) val=$&vhalf rise=1 td=$&start
    let toggled = 1
  end
  if (q_before gt vhalf) and (q_after lt vhalf)
    meas tran t_edge trig v(clk) val=$&vhalf rise=1 td=$&start targ v(q) val=$&vhalf fall=1 td=$&start
    let toggled = 1
  end
  if toggled
    let const.found = const.found + 1
    if t_edge gt const.tcq
      let const.tcq = t_edge
    end

    * common-mode kick at the pins from the edge until q has switched
    let t_ref = edge - 0.02n
    let t_end = edge + t_edge
    meas tran cm_ref find cm at=$&t_ref
    let cm_dev = abs(cm - cm_ref)
    meas tran cm_kick max cm_dev from=$&edge to=$&t_end
    if cm_kick gt const.kick
      let const.kick = cm_kick
    end
  end

  * integrator differential left at this edge from the last decision
  meas tran d_left find d_int at=$&edge
  if abs(d_left) gt const.carry
    let const.carry = abs(d_left)
  end
  let k = k + 1
end
let tcq_ps = const.tcq*1e12
if const.found eq 10
  echo "tcq_ps = $&tcq_ps"
end
let kick_mv = const.kick*1000
echo "kick_mv = $&kick_mv"

* supply power over ten whole cycles
meas tran idd_avg avg i(vdd) from=2n to=12n
let comp_power_uw = -idd_avg*2*vhalf*1e6
echo "comp_power_uw = $&comp_power_uw"

* decision of the edge at k+0.5 ns, read 0.95 ns later; high for even k
let k = 1
while k lt 12
  let sample = (k + 1.45)*1n
  meas tran q_cycle find v(q) at=$&sample
  let even = (k/2 eq floor(k/2))
  if even and (q_cycle lt vhalf)
    let const.errors = const.errors + 1
  end
  if not(even) and (q_cycle gt vhalf)
    let const.errors = const.errors + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------
* repeated pattern: six cycles of +2 mV, then six of -2 mV
* ------------------------------------------------------------
alterparam vrep = 1
reset
tran 5p 12.5n
let d_int = v(xcmp.dp) - v(xcmp.dn)
let k = 1
while k lt 12
  let edge = (k + 0.5)*1n
  meas tran d_left find d_int at=$&edge
  if abs(d_left) gt const.carry
    let const.carry = abs(d_left)
  end
  let sample = (k + 1.45)*1n
  meas tran q_cycle find v(q) at=$&sample
  if (k lt 6) and (q_cycle lt vhalf)
    let const.errors = const.errors + 1
  end
  if (k gt 5) and (q_cycle gt vhalf)
    let const.errors = const.errors + 1
  end
  let k = k + 1
end
let resolve_errors = const.errors
echo "resolve_errors = $&resolve_errors"
let carry_mv = const.carry*1000
echo "carry_mv = $&carry_mv"

* quit here, or ngspice prints every .meas a second time on leaving
quit
.endc

.end
