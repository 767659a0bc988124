*-------------------------------------------------------------------------------
* tia.sp  Inverter shunt-feedback TIA with rppd feedback
*-------------------------------------------------------------------------------
* core joins fb to in; a bench breaks the loop there.

.subckt tia in fb out vdd vss

* inverter
* L 0.2 um from (A.4) at slow_cold: A*fa still gives 1.1 GHz with the
* detector's 150 fF, where 0.13 um loses gain and 0.3 um loses fT.
xmn   out  in   vss  vss  sg13_lv_nmos  w=12u   l=0.2u  ng=4
xmp   out  in   vdd  vdd  sg13_lv_pmos  w=24u   l=0.2u  ng=8

* feedback resistor, about 3 kohm
xrf   out  fb   vss       rppd          w=0.5u  l=6.5u

* bleed to vss
* About 45 uA of bleed and the 40 uA that the loop's injector sinks flow
* through xrf and lift the output 0.26 to 0.34 V above the trip point at
* 1.08 V. The post-amplifier's first tail needs that lift at fast_hot.
xrb   in   vss  vss       rppd          w=0.5u  l=20u

.ends tia
