*-------------------------------------------------------------
* comparator.sp  Comparator delay, 2 mV decisions, offset and power
*-------------------------------------------------------------

* supplies; the load inverter has its own so that power is the comparator's
vdd     vdd     0       {vdd}
vload   vddl    0       {vdd}

* 1 GHz clock, 40 ps edges, through 100 ohm
vclk    clks    0       pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rclk    clks    clk     100

* +/-2 mV about 1.0 V, sign alternating each cycle, switched mid-precharge
vinp    inps    0       pulse(0.999 1.001 0.1n 50p 50p 0.95n 2n)
vinn    inns    0       pulse(1.001 0.999 0.1n 50p 50p 0.95n 2n)
rinp    inps    inp     1.5k
rinn    inns    inn     1.5k

xcmp    inp     inn     clk     q       vdd     0       comparator
xinv    qb      q       vddl    0       sg13g2_inv_1
cq      q       0       10f

* offset ramp on a second comparator
.include comparator_ramp.inc

* clock to output, q rising on even cycles and falling on odd ones
.meas tran tcq_r1  trig v(clk) val={vdd/2} rise=1 td=10.3n targ v(q) val={vdd/2} rise=1 td=10.3n
.meas tran tcq_f1  trig v(clk) val={vdd/2} rise=1 td=11.3n targ v(q) val={vdd/2} fall=1 td=11.3n
.meas tran tcq_r2  trig v(clk) val={vdd/2} rise=1 td=200.3n targ v(q) val={vdd/2} rise=1 td=200.3n
.meas tran tcq_f2  trig v(clk) val={vdd/2} rise=1 td=201.3n targ v(q) val={vdd/2} fall=1 td=201.3n
.meas tran tcq_ps  param='max(max(tcq_r1, tcq_f1), max(tcq_r2, tcq_f2))*1e12'

* supply power over 400 whole cycles
.meas tran vdd_avg avg v(vdd) from=10n to=410n
.meas tran idd_avg avg i(vdd) from=10n to=410n
.meas tran comp_power_uw param='-idd_avg*vdd_avg*1e6'

.control
tran 2p 425n

* decision of the edge at k+0.5 ns, read 0.95 ns later; q = 1 on even k
let half = vdd_avg/2
let errors = 0
let k = 2
while k < 420
  let sample = (k + 1.45)*1e-9
  meas tran qk find v(q) at=$&sample
  let want = (k % 2 = 0)
  let got = (qk > half)
  if want ne got
    let errors = errors + 1
  end
  let k = k + 1
end
echo "resolve_errors = $&errors"
.endc

.end
