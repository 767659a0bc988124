*-------------------------------------------------------------------------------
* bias.sp  Constant-gm bias with start-up, cascoded outputs
*-------------------------------------------------------------------------------
.subckt bias ipa ioc icm icp vdd vss

* core nmos, 1:4
* L of 2 um lowers Vth (halo) and W/L of 4 keeps M1 near moderate
* inversion, so Vsg + Vgs of the core stays below 0.9 V at slow_cold.
xm1  nb   nb   vss  vss  sg13_lv_nmos w=8u    l=2u    ng=2
xm2  nd   nb   ns   vss  sg13_lv_nmos w=32u   l=2u    ng=8

* source resistor, 10 uA at tt
xrs  ns   vss  vss       rppd         w=1u    l=28u

* core pmos mirror, 1:1, 5 um fingers
xm3  nb   pb   vdd  vdd  sg13_lv_pmos w=20u   l=2u    ng=4
xm4  pb   pb   vdd  vdd  sg13_lv_pmos w=20u   l=2u    ng=4

* start-up pull-up, about 0.5 uA
xms1 su   vss  vdd  vdd  sg13_lv_pmos w=0.3u  l=20u   ng=1

* start-up sense, half of M1
* Same L as M1 so that it turns on at the core's own Vgs. A shorter
* device has a higher Vth and cannot hold su low at slow_cold.
xms2 su   nb   vss  vss  sg13_lv_nmos w=4u    l=2u    ng=1

* start-up injector, pb into nb
* It draws current through M4 while su is high. Once the core runs, su
* sits near 0 V and its Vgs is about -0.4 V, so it leaks only pA.
xms3 pb   su   nb   vss  sg13_lv_nmos w=1u    l=1u    ng=1

* M2 cascode
* M2 alone moved the core current 0.4 % for 10 mV of supply, which the
* injector pair turns into differential current at a mean photocurrent.
xm2c pb   nc   nd   vss  sg13_lv_nmos w=32u   l=0.5u  ng=8
xncp nc   pb   vdd  vdd  sg13_lv_pmos w=20u   l=2u    ng=4
xncd nc   nc   vss  vss  sg13_lv_nmos w=1u    l=2u    ng=1

* cascode gate, one core current
* The narrow diode sits about 0.2 V further below vdd than the cascodes'
* own Vsg, which is the room left to the output mirrors.
xmcn pc   nb   vss  vss  sg13_lv_nmos w=8u    l=2u    ng=2
xmcp pc   pc   vdd  vdd  sg13_lv_pmos w=3u    l=2u    ng=1

* outputs, 50, 20, 10 and 20 uA at tt
xmpa da   pb   vdd  vdd  sg13_lv_pmos w=100u  l=2u    ng=20
xmoc dc   pb   vdd  vdd  sg13_lv_pmos w=40u   l=2u    ng=8
xmcm dm   pb   vdd  vdd  sg13_lv_pmos w=20u   l=2u    ng=4
xmpp dq   pb   vdd  vdd  sg13_lv_pmos w=40u   l=2u    ng=8

* output cascodes
xcpa ipa  pc   da   vdd  sg13_lv_pmos w=50u   l=0.5u  ng=10
xcoc ioc  pc   dc   vdd  sg13_lv_pmos w=20u   l=0.5u  ng=4
xccm icm  pc   dm   vdd  sg13_lv_pmos w=10u   l=0.5u  ng=2
xcpp icp  pc   dq   vdd  sg13_lv_pmos w=20u   l=0.5u  ng=4

.ends bias
