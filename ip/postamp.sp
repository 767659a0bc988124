*-------------------------------------------------------------------------------
* postamp.sp  Two resistively loaded NMOS gain stages
*-------------------------------------------------------------------------------
* outp follows inp: each stage inverts.

.subckt postamp inp inn outp outn ibn vdd vss

* reference diode, 50 uA from the bias
xmb   ibn  ibn  vss  vss  sg13_lv_nmos  w=8u    l=1u    ng=4

* stage 1, tail 300 uA
* Wide tails keep Vdsat low at fast_hot, where the bias gives 1.6 times
* the typical current.
* The pair uses L 0.5 um for its lower threshold: its gates sit only about
* 0.7 V above vss at slow_cold.
xt1   s1   ibn  vss  vss  sg13_lv_nmos  w=48u   l=1u    ng=24
xm1a  x1n  inp  s1   vss  sg13_lv_nmos  w=20u   l=0.5u  ng=4
xm1b  x1p  inn  s1   vss  sg13_lv_nmos  w=20u   l=0.5u  ng=4
xr1a  vdd  x1n  vss       rppd          w=1u    l=6u
xr1b  vdd  x1p  vss       rppd          w=1u    l=6u

* stage 2, tail 300 uA
xt2   s2   ibn  vss  vss  sg13_lv_nmos  w=48u   l=1u    ng=24
xm2a  outp x1n  s2   vss  sg13_lv_nmos  w=16u   l=0.3u  ng=4
xm2b  outn x1p  s2   vss  sg13_lv_nmos  w=16u   l=0.3u  ng=4
xr2a  vdd  outp vss       rppd          w=1u    l=6u
xr2b  vdd  outn vss       rppd          w=1u    l=6u

.ends postamp
