*-------------------------------------------------------------------------------
* core.sp  TIA pair, post-amplifier and offset loop
*-------------------------------------------------------------------------------
* op rises above on with light into inp. Wire loads are estimates until the
* core is drawn.

.subckt core inp inn op on ipa ioc vdd vss

xtp   inp  inp  tp   vdd  vss  tia
xtn   inn  inn  tn   vdd  vss  tia
xpa   tp   tn   on   op   ipa  vdd  vss  postamp
xoc   op   on   inp  inn  ioc  vdd  vss  ocloop

* estimated wiring
cwip  inp  vss  10f
cwin  inn  vss  10f
cwtp  tp   vss  15f
cwtn  tn   vss  15f
cwop  op   vss  10f
cwon  on   vss  10f

.ends core
