*-------------------------------------------------------------------------------
* ocloop.sp  Offset-cancellation loop, sense to injector
*-------------------------------------------------------------------------------
* vint rises when sp is above sn, and then sinks more from ip.

.subckt ocloop sp sn ip in ibn vdd vss

*-------------------------------------------------------------------------------
* Injector reference
*-------------------------------------------------------------------------------
* degenerated diode, 20 uA from the bias
xmd   ibn  ibn  dd   vss  sg13_lv_nmos  w=16u    l=2u    ng=4
xrdd  dd   vss  vss       rppd          w=1u     l=25u

* gate filter for the fixed half
* The bias PMOS couples the supply tone into ibn through its drain; the
* fixed half would turn that into differential current, the driven half
* sitting on its own capacitor.
xrgf  ibn  gf   vss       rppd          w=0.5u   l=96u
xcgf  gf   vss            cap_cmim      w=36u    l=36u

*-------------------------------------------------------------------------------
* OTA bias
*-------------------------------------------------------------------------------
* strong-inversion tap, about 50 nA
xmo   pr   ibn  vss  vss  sg13_lv_nmos  w=0.15u  l=65u   ng=1

* PMOS unit diode and its copies
xpr   pr   pr   vdd  vdd  sg13_lv_pmos  w=2u     l=20u   ng=1
xpn   nr   pr   vdd  vdd  sg13_lv_pmos  w=4u     l=20u   ng=2

* NMOS reference, 0.1 uA
* Long and narrow for a high output resistance: the tail works at several
* times this diode's Vds.
xnr   nr   nr   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1

* NMOS cascode gate
* A replica of the mirror branch holds xlb at the Vds of xla, which removes
* the systematic offset that the output's higher level would leave.
xpk   nk   pr   vdd  vdd  sg13_lv_pmos  w=2u     l=20u   ng=1
xkr   nk   nk   kr   vss  sg13_lv_nmos  w=2u     l=2u    ng=1
xlr   kr   kr   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1

* PMOS cascode gate, one Vgs below the pair's source
* The fold node then sits Vsg(xca) - Vgs(xsf) above the pair's source,
* and both shift together with process and temperature.
xsf   vdd  co   pcg  vss  sg13_lv_nmos  w=8u     l=4u    ng=2
xss   pcg  nr   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1

*-------------------------------------------------------------------------------
* Sense OTA, folded cascode
*-------------------------------------------------------------------------------
* series sense resistors, about 50 kohm
* No DC current flows in them, so their mismatch leaves no offset.
xrsp  sp   gp   vss       rppd          w=0.5u   l=96u
xrsn  sn   gn   vss       rppd          w=0.5u   l=96u

* tail and pair
* 200 um2 a side for a 0.4 mV pair sigma.
xto   co   nr   vss  vss  sg13_lv_nmos  w=1u     l=40u   ng=2
xoa   fa   gp   co   vss  sg13_lv_nmos  w=20u    l=10u   ng=4
xob   fb   gn   co   vss  sg13_lv_nmos  w=20u    l=10u   ng=4

* fold sources
* Long and narrow for a low gm/Id, which keeps their share of the offset small.
xfa   fa   pr   vdd  vdd  sg13_lv_pmos  w=6u     l=20u   ng=3
xfb   fb   pr   vdd  vdd  sg13_lv_pmos  w=6u     l=20u   ng=3

* PMOS cascodes
xca   nd   pcg  fa   vdd  sg13_lv_pmos  w=0.5u   l=2u    ng=1
xcb   vint pcg  fb   vdd  sg13_lv_pmos  w=0.5u   l=2u    ng=1

* NMOS mirror, cascoded on the output side
xla   nd   nd   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1
xlb   kb   nd   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1
xkb   vint nk   kb   vss  sg13_lv_nmos  w=2u     l=2u    ng=1

* integrating capacitor
xci   vint vss            cap_cmim      w=36u    l=36u

*-------------------------------------------------------------------------------
* Injectors, each a copy of the degenerated diode
*-------------------------------------------------------------------------------
xnf   in   gf   sf   vss  sg13_lv_nmos  w=16u    l=2u    ng=4
xrsf  sf   vss  vss       rppd          w=1u     l=25u
xnc   ip   vint sc   vss  sg13_lv_nmos  w=16u    l=2u    ng=4
xrsc  sc   vss  vss       rppd          w=1u     l=25u

.ends ocloop
