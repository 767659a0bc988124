*-------------------------------------------------------------------------------
* stability.sp  Phase margins and DC gain of the core's three loops
*-------------------------------------------------------------------------------
* Tian's double injection at the core's own ports: a series voltage source
* and a shunt current source at each break, one injection per run, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2). Both breaks carry 0 V and 0 A at DC, so
* every run sees the closed loops' operating point.

.include ../ip/core.sp
.include ../ip/yerdo_rx.sp
.param vtp=0 itp=0 vtn=0 itn=0 voc=0 ioc=0 vcb=0 icb=0

* supply, bias and detector
vdd   vdd   0     {vdd}
vpdp  vpdp  0     {vdd}
vpdn  vpdn  0     0
cpdp  inp   vpdp  150f
cpdn  inn   vpdn  150f
idkp  vpdp  inp   5n
idkn  inn   vpdn  5n
xbias ipa   ioc   icm   icp   vdd   0     bias

* core with each TIA broken at its fb port, the offset loop at ocp, ocn
* and the split-ratio loop between rb and cm
* The offset loop's two halves are driven in antiphase, so that neither
* injector closes it around the break.
xcore inp   inn   fbp   fbn   ocp   ocn   rb    cm    op    on    ipa   ioc   icm   vdd   0     core
xcmp  op    on    0     q     icp   vdd   0     comparator
vtbp  inp   fbp   dc 0 ac {vtp}
itbp  0     inp   dc 0 ac {itp}
vtbn  inn   fbn   dc 0 ac {vtn}
itbn  0     inn   dc 0 ac {itn}
vobp  inp   ocp   dc 0 ac {voc/2}
vobn  inn   ocn   dc 0 ac {-voc/2}
iobp  0     inp   dc 0 ac {ioc/2}
iobn  0     inn   dc 0 ac {-ioc/2}
vcmb  rb    cm    dc 0 ac {vcb}
icmb  0     rb    dc 0 ac {icb}

.control
op

* TIA loops, voltage then current
alterparam vtp = 1
reset
ac dec 20 1k 20g
let tv_tia = -v(fbp)/v(inp)
alterparam vtp = 0
alterparam itp = 1
reset
ac dec 20 1k 20g
let ti_tia = i(vtbp)/(1 - i(vtbp))
let t_tia  = (ac1.tv_tia*ti_tia - 1)/(ac1.tv_tia + ti_tia + 2)
alterparam itp = 0
alterparam vtn = 1
reset
ac dec 20 1k 20g
let tv_tia = -v(fbn)/v(inn)
alterparam vtn = 0
alterparam itn = 1
reset
ac dec 20 1k 20g
let ti_tia = i(vtbn)/(1 - i(vtbn))
let t_tia  = (ac3.tv_tia*ti_tia - 1)/(ac3.tv_tia + ti_tia + 2)

* offset loop, from 0.1 Hz so that its DC gain is seen below the
* integrator's pole
alterparam itn = 0
alterparam voc = 1
reset
ac dec 20 0.1 100meg
let tv_oc  = -(v(ocp) - v(ocn))/(v(inp) - v(inn))
alterparam voc = 0
alterparam ioc = 1
reset
ac dec 20 0.1 100meg
let iy     = i(vobp) - i(vobn)
let ti_oc  = iy/(1 - iy)
let t_oc   = (ac5.tv_oc*ti_oc - 1)/(ac5.tv_oc + ti_oc + 2)

* split-ratio loop, also from 0.1 Hz
alterparam ioc = 0
alterparam vcb = 1
reset
ac dec 20 0.1 100meg
let tv_cm  = -v(cm)/v(rb)
alterparam vcb = 0
alterparam icb = 1
reset
ac dec 20 0.1 100meg
let ti_cm  = i(vcmb)/(1 - i(vcmb))
let t_cm   = (ac7.tv_cm*ti_cm - 1)/(ac7.tv_cm + ti_cm + 2)

* TIA margins
foreach side 2 4
  setplot ac$side
  let mag_tia = mag(t_tia)
  let ph_tia = 180/pi*cph(t_tia)
  meas ac ph0_tia find ph_tia at=1k
  meas ac fc_tia when mag_tia=1 fall=last
  meas ac phc_tia find ph_tia at=fc_tia
  let pm = 180 + phc_tia - 360*floor(ph0_tia/360 + 0.5)
  set pm_$side = "$&pm"
end

* offset loop margin and gain at 1 Hz
setplot ac6
let mag_oc = mag(t_oc)
let ph_oc  = 180/pi*cph(t_oc)
meas ac oc_t0 find mag_oc at=1
meas ac ph0_oc find ph_oc at=1
meas ac fc_oc when mag_oc=1 fall=1
meas ac phc_oc find ph_oc at=fc_oc
let pm = 180 + phc_oc - 360*floor(ph0_oc/360 + 0.5)
set pm_oc = "$&pm"

* split-ratio loop margin, gain at 1 Hz and crossover
setplot ac8
let mag_cm = mag(t_cm)
let ph_cm  = 180/pi*cph(t_cm)
meas ac cm_t0 find mag_cm at=1
meas ac ph0_cm find ph_cm at=1
meas ac fc_cm when mag_cm=1 fall=1
meas ac phc_cm find ph_cm at=fc_cm

* The phase at the low end tells any whole turn that cph carried in.
let tia_pm_deg = min($pm_2, $pm_4)
let oc_pm_deg  = $pm_oc
let cm_pm_deg  = 180 + phc_cm - 360*floor(ph0_cm/360 + 0.5)
let cm_fc_khz  = fc_cm/1e3
print tia_pm_deg oc_pm_deg cm_pm_deg cm_fc_khz
.endc
.end
