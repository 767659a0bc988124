*-------------------------------------------------------------------------------
* yerdo_rx.sp  Receiver top: core, comparator and bias
*-------------------------------------------------------------------------------
* dout is high with light into inp.

.subckt yerdo_rx inp inn clk dout vdd vss

xcore inp  inn  inp  inn  inp  inn  cm   cm   op   on   ipa  ioc  icm  vdd  vss  core
xcmp  op   on   clk  dout icp  vdd  vss  comparator
xbias ipa  ioc  icm  icp  vdd  vss  bias

* estimated wiring
cwipa ipa  vss  20f
cwioc ioc  vss  20f
cwicm icm  vss  20f
cwicp icp  vss  20f
cwclk clk  vss  10f

.ends yerdo_rx
