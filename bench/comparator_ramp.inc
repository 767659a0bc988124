*-------------------------------------------------------------
* comparator_ramp.inc  Slow differential ramp for comparator offset
*-------------------------------------------------------------
* The including deck must run a transient of at least 420 ns, since the
* ramp ends at 405 ns. The ramp comparator has its own supply source, so
* it adds nothing to the including deck's supply current. A .control
* section in that deck should end with quit, or ngspice prints vos_mv twice.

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

* reference waveform, not a circuit node: the magnitude of the ramp in mV
* It lets one find give abs(offset), read at the sources, not the kicked pins.
vrvos   rvos    0       pwl(0 20 5n 20 205n 0 405n 20)

.meas tran vos_mv  find v(rvos) when v(rq)={vdd/2} rise=1 td=6n
