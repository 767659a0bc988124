*-------------------------------------------------------------------------------
* core.sp  TIA pair, post-amplifier and offset loop
*-------------------------------------------------------------------------------
* op rises above on with light into inp. The level above joins fbp and ocp
* to inp, fbn and ocn to inn, so that a bench can break either loop at a
* port. Wire loads come from the drawn core's extraction.

.include tia.sp
.include postamp.sp
.include ocloop.sp

.subckt core inp inn fbp fbn ocp ocn op on ipa ioc vdd vss

xtp   inp  fbp  tp   vdd  vss  tia
xtn   inn  fbn  tn   vdd  vss  tia
xpa   tp   tn   on   op   ipa  vdd  vss  postamp
xoc   op   on   ocp  ocn  ioc  vdd  vss  ocloop

.ends core
