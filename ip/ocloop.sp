*-------------------------------------------------------------------------------
* ocloop.sp  Offset-cancellation loop, sense to injector
*-------------------------------------------------------------------------------
* vint rises when sp is above sn, and xnc then sinks more from ip.

.subckt ocloop sp sn ip in ibn vdd vss

*-------------------------------------------------------------------------------
* Injector reference
*-------------------------------------------------------------------------------
* degenerated diode, 20 uA from the bias
xmd   ibn  ibn  dd   vss  sg13_lv_nmos  w=8u     l=1u    ng=2
xrdd  dd   vss  vss       rppd          w=1u     l=25u

* gate filter for the fixed half
* The bias PMOS couples the supply tone into ibn through its drain. The
* filter keeps it off xnf, whose partner xnc sits on its own capacitor.
xrgf  ibn  gf   vss       rppd          w=0.5u   l=96u
xcgf  gf   vss            cap_cmim      w=36u    l=36u

*-------------------------------------------------------------------------------
* OTA bias
*-------------------------------------------------------------------------------
* reference tap, about 45 nA
xmo   pr   ibn  vss  vss  sg13_lv_nmos  w=0.15u  l=65u   ng=1

* PMOS unit and copies
xpr   pr   pr   vdd  vdd  sg13_lv_pmos  w=2u     l=20u   ng=1
xpn   nr   pr   vdd  vdd  sg13_lv_pmos  w=4u     l=20u   ng=2
xpk   nk   pr   vdd  vdd  sg13_lv_pmos  w=2u     l=20u   ng=1

* NMOS reference
* Long L for output resistance: the tail copies this diode at about twice
* its Vds.
xnr   nr   nr   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1

* NMOS cascode gate
* A replica of the mirror branch holds xlb at the Vds of xla. Without it
* the output, some 0.25 V above the diode, left 0.5 mV of offset.
xkr   nk   nk   kr   vss  sg13_lv_nmos  w=2u     l=2u    ng=1
xlr   kr   kr   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1

* PMOS cascode gate
* A follower from the pair's own source puts the fold node Vsg(xca) - Vgs(xsf),
* about 0.2 V, above that source. Both terms move together with process and
* temperature, which holds the pair and the fold sources in saturation
* at fast_hot and 1.08 V.
xsf   vdd  co   pcg  vss  sg13_lv_nmos  w=8u     l=4u    ng=2
xss   pcg  nr   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1

*-------------------------------------------------------------------------------
* Sense OTA
*-------------------------------------------------------------------------------
* series sense resistors, about 50 kohm
* No DC current flows in them, so their mismatch leaves no offset.
xrsp  sp   gp   vss       rppd          w=0.5u   l=96u
xrsn  sn   gn   vss       rppd          w=0.5u   l=96u

* tail and pair, 0.19 uA
xto   co   nr   vss  vss  sg13_lv_nmos  w=1u     l=40u   ng=2  $ twice xnr
xoa   fa   gp   co   vss  sg13_lv_nmos  w=20u    l=10u   ng=4  $ 200 um2 for 0.4 mV sigma
xob   fb   gn   co   vss  sg13_lv_nmos  w=20u    l=10u   ng=4

* fold sources, 1.5 times the pair current
xfa   fa   pr   vdd  vdd  sg13_lv_pmos  w=6u     l=20u   ng=3  $ low gm/Id, small share of offset
xfb   fb   pr   vdd  vdd  sg13_lv_pmos  w=6u     l=20u   ng=3

* PMOS cascodes
xca   nd   pcg  fa   vdd  sg13_lv_pmos  w=0.5u   l=2u    ng=1
xcb   vint pcg  fb   vdd  sg13_lv_pmos  w=0.5u   l=2u    ng=1

* NMOS mirror, cascoded output
xla   nd   nd   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1  $ low gm/Id, small share of offset
xlb   kb   nd   vss  vss  sg13_lv_nmos  w=0.5u   l=40u   ng=1
xkb   vint nk   kb   vss  sg13_lv_nmos  w=2u     l=2u    ng=1

* integrating capacitor, about 3.9 pF
xci   vint vss            cap_cmim      w=51u    l=51u

*-------------------------------------------------------------------------------
* Injectors
*-------------------------------------------------------------------------------
* Both are copies of the degenerated diode at twice its current, so that
* xnf alone covers 24 uA of negative offset at slow_cold. The rppd holds the
* effective gm/Id near 4 at tt, which keeps their noise small. At L of 1 um
* they need half the width, and so half the drain capacitance on the TIA
* inputs, of copies at L of 2 um, which cost 15 MHz of bandwidth at slow_cold.
xnf   in   gf   sf   vss  sg13_lv_nmos  w=16u    l=1u    ng=4
xrsf  sf   vss  vss       rppd          w=2u     l=25u
xnc   ip   vint sc   vss  sg13_lv_nmos  w=16u    l=1u    ng=4
xrsc  sc   vss  vss       rppd          w=2u     l=25u

.ends ocloop
