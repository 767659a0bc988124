*-------------------------------------------------------------
* comparator.sp  Comparator delay, 2 mV decisions, offset and power
*-------------------------------------------------------------

.csparam vhalf={vdd/2}

* supplies; the load inverter has its own, so power is the comparator's
vdd     vdd     0       {vdd}
vload   vddl    0       {vdd}

* 30 clock cycles at 1 GHz, 40 ps edges, through 100 ohm
* The clock then stays low, so the rest of the 425 ns ramp run costs little.
vclk    clks    0       pulse(0 {vdd} 0.48n 40p 40p 460p 1n 30)
rclk    clks    clk     100

* +/-2 mV about 1.0 V, sign alternating each cycle, switched in precharge
vinp    inps    0       pulse(0.999 1.001 0.1n 50p 50p 0.95n 2n)
vinn    inns    0       pulse(1.001 0.999 0.1n 50p 50p 0.95n 2n)
rinp    inps    inp     1.5k
rinn    inns    inn     1.5k

xcmp    inp     inn     clk     q       vdd     0       comparator
xinv    qb      q       vddl    0       sg13g2_inv_1
cq      q       0       10f

* offset ramp on a second comparator, in the same mismatch sample
.include comparator_ramp.inc

.control
tran 10p 425n

* clock to output, only where q made the expected transition, so that no
* measure fails in a mismatch sample whose offset exceeds the 2 mV drive
let tcq = 0
let found = 0
foreach edge 10.5 11.5 20.5 21.5
  let before = ($edge - 0.05)*1e-9
  let after = ($edge + 0.95)*1e-9
  let start = ($edge - 0.2)*1e-9
  meas tran q_before find v(q) at=$&before
  meas tran q_after find v(q) at=$&after
  if q_before < vhalf & q_after > vhalf
    meas tran t_edge trig v(clk) val=$&vhalf rise=1 td=$&start targ v(q) val=$&vhalf rise=1 td=$&start
    let found = found + 1
    if t_edge > tcq
      let tcq = t_edge
    end
  end
  if q_before > vhalf & q_after < vhalf
    meas tran t_edge trig v(clk) val=$&vhalf rise=1 td=$&start targ v(q) val=$&vhalf fall=1 td=$&start
    let found = found + 1
    if t_edge > tcq
      let tcq = t_edge
    end
  end
end
let tcq_ps = tcq*1e12
if found = 4
  echo "tcq_ps = $&tcq_ps"
end

* supply power over 20 whole cycles
meas tran idd_avg avg i(vdd) from=10n to=30n
let comp_power_uw = -idd_avg*2*vhalf*1e6
echo "comp_power_uw = $&comp_power_uw"

* decision of the edge at k+0.5 ns, read 0.95 ns later; q is high for even k
let errors = 0
let k = 2
while k < 29
  let sample = (k + 1.45)*1e-9
  meas tran q_cycle find v(q) at=$&sample
  let even = (k/2 = floor(k/2))
  if even
    if q_cycle < vhalf
      let errors = errors + 1
    end
  else
    if q_cycle > vhalf
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "resolve_errors = $&errors"

* quit here, or ngspice prints every .meas a second time on leaving
quit
.endc

.end
