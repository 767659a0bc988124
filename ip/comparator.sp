*-------------------------------------------------------------
* comparator.sp  StrongARM comparator with NAND SR latch
*-------------------------------------------------------------
.subckt comparator inp inn clk q vdd vss

* clock buffer
xbn1  ckb   clk   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xbp1  ckb   clk   vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xbn2  ck    ckb   vss   vss   sg13_lv_nmos  w=3u    l=0.13u  ng=2
xbp2  ck    ckb   vdd   vdd   sg13_lv_pmos  w=6u    l=0.13u  ng=2

* current-limiting tail
xmt   tail  ck    vss   vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2

* input pair
xm1   xp    inp   tail  vss   sg13_lv_nmos  w=16u   l=0.5u   ng=4
xm2   xn    inn   tail  vss   sg13_lv_nmos  w=16u   l=0.5u   ng=4

* cross-coupled latch
xm3   sb    rb    xp    vss   sg13_lv_nmos  w=4u    l=0.2u   ng=2
xm4   rb    sb    xn    vss   sg13_lv_nmos  w=4u    l=0.2u   ng=2
xm5   sb    rb    vdd   vdd   sg13_lv_pmos  w=3u    l=0.2u   ng=2
xm6   rb    sb    vdd   vdd   sg13_lv_pmos  w=3u    l=0.2u   ng=2

* precharge
xm7   sb    ck    vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm8   rb    ck    vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm9   xp    ck    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm10  xn    ck    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1

* NAND SR latch
xsp1  q     sb    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xsp2  q     qb    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xsn1  q     sb    sn1   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xsn2  sn1   qb    vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xrp1  qb    rb    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xrp2  qb    q     vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xrn1  qb    rb    rn1   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xrn2  rn1   q     vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

.ends comparator
