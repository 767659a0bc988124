*-------------------------------------------------------------------------------
* ocloop.sp  Offset-cancellation loop, sense to injector
*-------------------------------------------------------------------------------
* vint rises when sp is above sn, and then sources less into ip.

.subckt ocloop sp sn ip in ibn vdd vss

* reference diode, 20 uA from the bias
xmd   ibn  ibn  vss  vss  sg13_lv_nmos  w=2u     l=1u    ng=1

* sense dividers
* They keep the large sense pair off the post-amplifier's outputs (a pole
* near 40 MHz with its gates) and bring its common mode down to half
* of the outputs', which the sense pair needs below the PMOS loads.
xrsp  sp   gp   vss       rppd          w=0.5u   l=96u
xrsn  sn   gn   vss       rppd          w=0.5u   l=96u
xrgp  gp   vss  vss       rppd          w=0.5u   l=96u
xrgn  gn   vss  vss       rppd          w=0.5u   l=96u

* integrator OTA
* A sub-uA tail keeps Gm near 3 uS so that the integrating caps stay small.
xto   co   ibn  vss  vss  sg13_lv_nmos  w=0.15u  l=10u   ng=1
xoa   vdio gp   co   vss  sg13_lv_nmos  w=8u     l=4u    ng=1
xob   vint gn   co   vss  sg13_lv_nmos  w=8u     l=4u    ng=1
xla   vdio vdio vdd  vdd  sg13_lv_pmos  w=0.3u   l=20u   ng=1
xlb   vint vdio vdd  vdd  sg13_lv_pmos  w=0.3u   l=20u   ng=1

* integrating caps to vdd
* Both injector gates ride on vdd, so the supply tone stays common mode.
xci   vint vdd            cap_cmim      w=36u    l=36u
xcr   vdio vdd            cap_cmim      w=36u    l=36u

* injector tail, 40 uA mirrored from its own vdd diode
xmr   pd   ibn  vss  vss  sg13_lv_nmos  w=2u     l=1u    ng=1
xpd   pd   pd   vdd  vdd  sg13_lv_pmos  w=16u    l=0.5u  ng=4
xpt   ct   pd   vdd  vdd  sg13_lv_pmos  w=32u    l=0.5u  ng=8

* degenerated PMOS injector pair
xrda  ct   da   vss       rppd          w=1u     l=8u
xrdb  ct   db   vss       rppd          w=1u     l=8u
xia   ip   vint da   vdd  sg13_lv_pmos  w=40u    l=0.5u  ng=8
xib   in   vdio db   vdd  sg13_lv_pmos  w=40u    l=0.5u  ng=8

.ends ocloop
