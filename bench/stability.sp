*-------------------------------------------------------------------------------
* stability.sp  Phase margins of the TIA loop and the offset loop
*-------------------------------------------------------------------------------
* Each loop is broken by Tian's double injection: a series voltage source
* and a shunt current source at the break, run once each, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2). The core is written out here, with its
* estimated wiring, so that a break can sit inside it.

.param vac=1 iac=0

* supply, bias and detector
vdd   vdd   0     {vdd}
vpdp  vpdp  0     {vdd}
vpdn  vpdn  0     0
xbias ipa   ioc   vdd   0     bias

* core with the P TIA broken between fb and in
cpdp  inp   vpdp  150f
cpdn  inn   vpdn  150f
xtp   inp   fbp   tp    vdd   0     tia
xtn   inn   inn   tn    vdd   0     tia
xpa   tp    tn    on    op    ipa   vdd   0     postamp
xoc   op    on    inp   inn   ioc   vdd   0     ocloop
xcmp  op    on    0     q     vdd   0     comparator
cwip  inp   0     10f
cwin  inn   0     10f
cwtp  tp    0     15f
cwtn  tn    0     15f
cwop  op    0     10f
cwon  on    0     10f
vtb   inp   fbp   dc 0 ac {vac}
itb   0     inp   dc 0 ac {iac}

* core with the offset loop broken at the injector outputs
cpdp2 inp2  vpdp  150f
cpdn2 inn2  vpdn  150f
xtp2  inp2  inp2  tp2   vdd   0     tia
xtn2  inn2  inn2  tn2   vdd   0     tia
xpa2  tp2   tn2   on2   op2   ipa2  vdd   0     postamp
xoc2  op2   on2   ip2   in2   ioc2  vdd   0     ocloop
xcmp2 op2   on2   0     q2    vdd   0     comparator
xbia2 ipa2  ioc2  vdd   0     bias
cwip2 inp2  0     10f
cwin2 inn2  0     10f
cwtp2 tp2   0     15f
cwtn2 tn2   0     15f
cwop2 op2   0     10f
cwon2 on2   0     10f
vobp  inp2  ip2   dc 0 ac {vac/2}
vobn  inn2  in2   dc 0 ac {-vac/2}
iobp  0     inp2  dc 0 ac {iac/2}
iobn  0     inn2  dc 0 ac {-iac/2}

.control
op

* voltage injection
ac dec 40 1k 20g
let tv_tia = -v(fbp)/v(inp)
let tv_oc  = -(v(ip2) - v(in2))/(v(inp2) - v(inn2))

* current injection
alterparam vac = 0
alterparam iac = 1
reset
op
ac dec 40 1k 20g
let ti_tia = i(vtb)/(1 - i(vtb))
let iy     = i(vobp) - i(vobn)
let ti_oc  = iy/(1 - iy)

let t_tia  = (ac1.tv_tia*ti_tia - 1)/(ac1.tv_tia + ti_tia + 2)
let t_oc   = (ac1.tv_oc*ti_oc - 1)/(ac1.tv_oc + ti_oc + 2)
let mag_tia = mag(t_tia)
let mag_oc  = mag(t_oc)
let ph_tia = 180/pi*cph(t_tia)
let ph_oc  = 180/pi*cph(t_oc)
meas ac t0_oc find mag_oc at=1k
meas ac ph0_tia find ph_tia at=1k
meas ac ph0_oc find ph_oc at=1k
meas ac fc_tia when mag_tia=1 fall=last
meas ac fc_oc when mag_oc=1 fall=1
meas ac phc_tia find ph_tia at=fc_tia
meas ac phc_oc find ph_oc at=fc_oc
* The phase at 1 kHz tells any whole turn that cph carried in.
let tia_pm_deg = 180 + phc_tia - 360*floor(ph0_tia/360 + 0.5)
let oc_pm_deg  = 180 + phc_oc - 360*floor(ph0_oc/360 + 0.5)
print tia_pm_deg oc_pm_deg
.endc
.end
