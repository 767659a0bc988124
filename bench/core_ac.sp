*-------------------------------------------------------------------------------
* core_ac.sp  Core bandwidth from detector current to op/on
*-------------------------------------------------------------------------------
* The loops are closed at the core's ports, as the receiver top joins them.
* The comparator in reset (clock low) loads op and on.

.include ../ip/core.sp
.include ../ip/comparator.sp

* supply and bias currents
vdd   vdd   0     {vdd}
iipa  vdd   ipa   50u
iioc  vdd   ioc   20u
iicm  vdd   icm   10u
iicp  vdd   icp   20u

* split detector, 150 fF and 5 nA dark current a half
vpdp  vpdp  0     {vdd}
vpdn  vpdn  0     0
cpdp  inp   vpdp  150f
cpdn  inn   vpdn  150f
idkp  vpdp  inp   5n
idkn  inn   vpdn  5n
imp   vpdp  inp   dc 0 ac 0.5
imn   inn   vpdn  dc 0 ac 0.5

* core with its loops joined, comparator as load
xdut  inp   inn   inp   inn   inp   inn   cm    cm    op    on    ipa   ioc   icm   vdd   0     core
vclk  clk   0     0
xcmp  op    on    clk   q     icp   vdd   0     comparator

.control
op
ac dec 40 1k 10g
let zt    = mag(v(op, on))
meas ac zt_ohm find zt at=10meg
let ztn   = zt/zt_ohm
meas ac bw_hz when ztn=0.70711 fall=last
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
.end
