*-------------------------------------------------------------
* comparator_ramp.inc  Slow differential ramp for comparator offset
*-------------------------------------------------------------
* The deck that includes this file must run a transient of at least
* 420 ns (the ramp ends at 405 ns). The ramp comparator has its own
* supply source so that it adds nothing to the including deck's power.

* supply, clock and load
vrdd    rvdd    0       {vdd}
vrclk   rclks   0       pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rrclk   rclks   rclk    100
xrinv   rqb     rq      rvdd    0       sg13g2_inv_1
crq     rq      0       10f

* ramp -20 mV to +20 mV at 0.1 mV a cycle, common mode 1.0 V
vrinp   rinps   0       pwl(0 0.990 5n 0.990 405n 1.010)
vrinn   rinns   0       pwl(0 1.010 5n 1.010 405n 0.990)
rrinp   rinps   rinp    1.5k
rrinn   rinns   rinn    1.5k

xcmpr   rinp    rinn    rclk    rq      rvdd    0       comparator

* input at the first rising decision, read at the sources, not at the kicked pins
.meas tran vos_v   find v(rinps,rinns) when v(rq)={vdd/2} rise=1 td=6n
.meas tran vos_mv  param='abs(vos_v)*1e3'
