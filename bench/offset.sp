*-------------------------------------------------------------------------------
* offset.sp  Residual offset after the loop, comparator offset added
*-------------------------------------------------------------------------------
* The receiver sits settled at the 5 uA mean. Beside it a second comparator,
* with its own mismatch draw, is ramped slowly at its pins from sources of
* the post-amplifier's output resistance; the input at its first '1' is its
* offset.

.include receiver.inc
.param clk_on=0 imean_ua=5

* ramped comparator
vrcm  rcm   0     {vdd - 0.2}
vrp   rps   rcm   pwl(0 -12.5m 2n -12.5m 127n 12.5m)
vrn   rcm   rns   pwl(0 -12.5m 2n -12.5m 127n 12.5m)
rrp   rps   rinp  1.5k
rrn   rns   rinn  1.5k
vrck  rcks  0     pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rrck  rcks  rclk  100
xcmpr rinp  rinn  rclk  rq    vdd   0     comparator
xldr  rqb   rq    vddl  0     sg13g2_inv_1
cldr  rq    0     10f

.control
op
let vres_mv = 1000*(v(xdut.op) - v(xdut.on))
print vres_mv

ac dec 10 1meg 100meg
let zt = mag(v(xdut.op, xdut.on))
meas ac zt_ohm find zt at=10meg

* ramp: 0.4 mV a cycle over +/-25 mV
tran 10p 129n
* The ramp is read at its sources, clear of the kickback on rinp and rinn.
let vin = v(rps) - v(rns)
meas tran tflip when v(rq)=0.6 rise=1 from=3n
meas tran vflip find vin at=tflip
let vos_comp_mv = 1000*vflip - 0.2
let vos_comp_abs_mv = abs(vos_comp_mv)
print vos_comp_mv vos_comp_abs_mv

let ios_ua = (abs(op1.vres_mv) + abs(vos_comp_mv))*1e-3/ac1.zt_ohm*1e6
print ios_ua
.endc
.end
