*-------------------------------------------------------------------------------
* comparator.sp  Preamplifier, integrating double tail and SR latch
*-------------------------------------------------------------------------------
.subckt comparator inp inn clk q ibn vdd vss

* clock buffer
xb1n  ckb   clk   vss   vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1  $ drives the ck stage and xcr
xb1p  ckb   clk   vdd   vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=1
xb2n  ck    ckb   vss   vss   sg13_lv_nmos  w=2.15u  l=0.13u  ng=2  $ drives switch, resets and ckd
xb2p  ck    ckb   vdd   vdd   sg13_lv_pmos  w=4.3u   l=0.13u  ng=2
* The latch tail opens one small gate after ck, so the integrator has built
* up its differential before the latch starts to regenerate.
xb3n  ckd   ck    vss   vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  $ sized for delay, not speed
xb3p  ckd   ck    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
* ckk is weak on purpose: its edge must land with the fall of p.
xb4n  ckk   ckb   vss   vss   sg13_lv_nmos  w=0.7u   l=0.13u  ng=1
xb4p  ckk   ckb   vdd   vdd   sg13_lv_pmos  w=1.4u   l=0.13u  ng=1

* preamplifier tail, 40 times ibn
xpd   ibn   ibn   vss   vss   sg13_lv_nmos  w=10u    l=0.5u   ng=2  $ 20 uA at tt
xpt   pt    ibn   vss   vss   sg13_lv_nmos  w=400u   l=0.5u   ng=80 $ wide for Vdsat at ff, 1.08 V, 105 C

* preamplifier pair and loads
* The load's drop must equal the post-amplifier's, so that the integrator
* sees its usual common mode, and that caps the gain of a plain resistive
* load at 2.5 at slow_cold. PMOS sources carry half of each side's current,
* which lets the load be twice as large for the same drop.
xp1   an    inp   pt    vss   sg13_lv_nmos  w=24u    l=0.13u  ng=6  $ least L for the input capacitance
xp2   ap    inn   pt    vss   sg13_lv_nmos  w=24u    l=0.13u  ng=6
xl1   vdd   an    vss         rppd          w=1u     l=5.7u         $ about 1.5 kohm
xl2   vdd   ap    vss         rppd          w=1u     l=5.7u
xpm   pq    ibn   vss   vss   sg13_lv_nmos  w=10u    l=0.5u   ng=2  $ one ibn into the PMOS diode
xpq   pq    pq    vdd   vdd   sg13_lv_pmos  w=4u     l=0.3u   ng=1
xq1   an    pq    vdd   vdd   sg13_lv_pmos  w=40u    l=0.3u   ng=8  $ 10 ibn, about half a side, short for Vdsat
xq2   ap    pq    vdd   vdd   sg13_lv_pmos  w=40u    l=0.3u   ng=8

* preamplifier Miller neutralisers
xn1   ap    inp   ap    vss   sg13_lv_nmos  w=12u    l=0.13u  ng=3  $ half of xp1, cancels its Cgd
xn2   an    inn   an    vss   sg13_lv_nmos  w=12u    l=0.13u  ng=3

* AC coupling to the integrator
* The integrator's gates are biased from the midpoint of ap and an, so the
* preamplifier's own offset and any DC at the pins never reach it. Corner
* 40 to 120 kHz, below the offset loop's high-pass.
xcc1  ap    gp                cap_cmim      w=28u    l=28u          $ 1.2 pF, 25 times the gate load
xcc2  an    gn                cap_cmim      w=28u    l=28u
xrm1  ap    am    vss         rhigh         w=0.5u   l=50u    b=0   $ about 160 kohm, 1 % of the load
xrm2  an    am    vss         rhigh         w=0.5u   l=50u    b=0
xrb1  gp    am    vss         rhigh         w=0.5u   l=50u    b=11  $ about 2 Mohm, 1.2 at fast_hot
xrb2  gn    am    vss         rhigh         w=0.5u   l=50u    b=11

* integrator input pair
xm1   dp    gp    p     vss   sg13_lv_nmos  w=8u     l=0.25u  ng=2  $ W/L as before, a quarter of the area
xm2   dn    gn    p     vss   sg13_lv_nmos  w=8u     l=0.25u  ng=2

* kickback neutralisers
* Each input also sees the opposite drain through an equal overlap, so the
* differential swing of dp and dn does not feed back into the coupling caps.
xk1   dn    gp    dn    vss   sg13_lv_nmos  w=4u     l=0.25u  ng=1  $ half of xm1, both ends on dn
xk2   dp    gn    dp    vss   sg13_lv_nmos  w=4u     l=0.25u  ng=1

* integrator reset
xr1   dp    ck    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ dp within 30 mV of vdd by the next edge
xr2   dn    ck    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xeq   dp    ck    dn    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ clears the last decision at slow_cold

* charge-limited tail
* The pair discharges dp and dn into ct, which starts each evaluation at 0 V.
* Its current falls as ct rises, so the pair ends in weak inversion (high
* gm/Id) and the drains settle near 0.6 V instead of collapsing to ground.
xsw   p     ck    ct    vss   sg13_lv_nmos  w=3u     l=0.13u  ng=2  $ tail switch
xct   vdd   ct    vdd   vdd   sg13_lv_pmos  w=8.4u   l=1u     ng=2  $ about 90 fF while ct is below 0.7 V
xcr   ct    ckb   vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ empties ct in precharge

* common-mode kick compensation
* When p falls, the pair draws its channel charge from gp and gn. Each gate
* gets it back from a gate capacitor whose channel ckk empties at the same
* time. The ckb capacitors on p, dp and dn cancel the feedthrough of the
* rising clock through xsw and the resets, which kicked the gates upwards.
xc1   ckk   gp    ckk   vss   sg13_lv_nmos  w=1.5u   l=0.25u  ng=1  $ 3/16 of the pair's gate area
xc2   ckk   gn    ckk   vss   sg13_lv_nmos  w=1.5u   l=0.25u  ng=1
xfp   p     ckb   p     vss   sg13_lv_nmos  w=2u     l=0.13u  ng=1
xfd1  dp    ckb   dp    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xfd2  dn    ckb   dn    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* latch tail
xlt   lt    ckd   vdd   vdd   sg13_lv_pmos  w=10u    l=0.13u  ng=2  $ lt stays within 0.1 V of vdd

* latch
xlp1  op    on    lt    vdd   sg13_lv_pmos  w=7u     l=0.2u   ng=1  $ regenerates with outputs low
xlp2  on    op    lt    vdd   sg13_lv_pmos  w=7u     l=0.2u   ng=1
xln1  op    on    vss   vss   sg13_lv_nmos  w=0.5u   l=0.2u   ng=1  $ finishes the low side only
xln2  on    op    vss   vss   sg13_lv_nmos  w=0.5u   l=0.2u   ng=1
xld1  op    dp    vss   vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1  $ integrator to latch, high Vt
xld2  on    dn    vss   vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1

* latch kickback neutralisers
xkd1  on    dp    on    vss   sg13_lv_nmos  w=2.8u   l=0.13u  ng=2  $ cancels op to dp through xld1
xkd2  op    dn    op    vss   sg13_lv_nmos  w=2.8u   l=0.13u  ng=2

* output inverters
* They keep the state-dependent gate load of the SR latch off the latch nodes.
xi1n  sb    op    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ low threshold, early fall
xi1p  sb    op    vdd   vdd   sg13_lv_pmos  w=0.4u   l=0.13u  ng=1
xi2n  rb    on    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xi2p  rb    on    vdd   vdd   sg13_lv_pmos  w=0.4u   l=0.13u  ng=1

* NAND SR latch
xs1p  q     sb    vdd   vdd   sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ drives 10 fF and the load inverter
xs2p  q     qb    vdd   vdd   sg13_lv_pmos  w=1.2u   l=0.13u  ng=1
xs1n  sn    sb    vss   vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  $ sb at the bottom, load independent of state
xs2n  q     qb    sn    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xr1p  qb    rb    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ drives only the q gate
xr2p  qb    q     vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xr1n  rn    rb    vss   vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xr2n  qb    q     rn    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* direct reset of the SR latch
* The rising latch output also pulls the opposite NAND output low, so q falls
* one gate after the decision instead of two; xs2p and xr2p yield to it.
xf1   q     on    vss   vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  $ outdrives xs2p about threefold
xf2   qb    op    vss   vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1

.ends comparator
