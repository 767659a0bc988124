*-------------------------------------------------------------------------------
* receiver_leaves.inc  Receiver built from the core's schematic leaves
*-------------------------------------------------------------------------------
* Benches on schematic transistors include this in place of receiver.inc,
* because the sign-off swaps ip/core.sp for the drawn core's extraction.
* Instance names follow core and yerdo_rx, so inner nets and device
* probes read the same in both.

.include ../ip/tia.sp
.include ../ip/postamp.sp
.include ../ip/ocloop.sp
.include ../ip/cmloop.sp

.subckt core_leaves inp inn op on ipa ioc icm vdd vss
xtp   inp  inp  tp   cm   vdd  vss  tia
xtn   inn  inn  tn   cm   vdd  vss  tia
xpa   tp   tn   on   op   ipa  vdd  vss  postamp
xoc   op   on   inp  inn  ioc  vdd  vss  ocloop
xcm   tp   tn   cm   icm  vdd  vss  cmloop
.ends core_leaves

.subckt receiver_leaves inp inn clk dout vdd vss
xcore inp  inn  op   on   ipa  ioc  icm  vdd  vss  core_leaves
xcmp  op   on   clk  dout icp  vdd  vss  comparator
xbias ipa  ioc  icm  icp  vdd  vss  bias

* estimated wiring, as in yerdo_rx
cwipa ipa  vss  20f
cwioc ioc  vss  20f
cwicm icm  vss  20f
cwicp icp  vss  20f
cwclk clk  vss  10f
.ends receiver_leaves
