*-------------------------------------------------------------------------------
* startup.sp  Bias start-up after a supply ramp
*-------------------------------------------------------------------------------
.param   tramp_us = 0.01
.csparam tramp_us = {tramp_us}

* supply ramp, dc value for the reference point
vsup  vdd  0    dc {vdd} pwl(0 0 {tramp_us*1u} {vdd})

* bias with its real loads
xdut  ipa  ioc  icm  icp  vdd  0    bias
xla   ipa  ipa  0    0    sg13_lv_nmos w=8u  l=1u ng=4
xlo   ioc  ioc  0    0    sg13_lv_nmos w=30u l=2u ng=6
xlc   icm  icm  0    0    sg13_lv_nmos w=12u l=1u ng=3
xlp   icp  icp  0    0    sg13_lv_nmos w=10u l=0.5u ng=2

* started state for the reference point
.nodeset v(xdut.nb)=0.4 v(xdut.su)=0

.control
* reference point, solved from the started state
op
let ipa_ref  = @n.xla.nsg13_lv_nmos[ids]
let ioc_ref  = @n.xlo.nsg13_lv_nmos[ids]
let icm_ref  = @n.xlc.nsg13_lv_nmos[ids]
let icp_ref  = @n.xlp.nsg13_lv_nmos[ids]

* headroom of M2, M3, the output mirrors and their cascodes
let hr2      = @n.xdut.xm2.nsg13_lv_nmos[vds]  - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let hr3      = @n.xdut.xm3.nsg13_lv_pmos[vds]  - @n.xdut.xm3.nsg13_lv_pmos[vdss]
let hrpa     = @n.xdut.xmpa.nsg13_lv_pmos[vds] - @n.xdut.xmpa.nsg13_lv_pmos[vdss]
let hroc     = @n.xdut.xmoc.nsg13_lv_pmos[vds] - @n.xdut.xmoc.nsg13_lv_pmos[vdss]
let hrcm     = @n.xdut.xmcm.nsg13_lv_pmos[vds] - @n.xdut.xmcm.nsg13_lv_pmos[vdss]
let hrcp     = @n.xdut.xmpp.nsg13_lv_pmos[vds] - @n.xdut.xmpp.nsg13_lv_pmos[vdss]
let hrca     = @n.xdut.xcpa.nsg13_lv_pmos[vds] - @n.xdut.xcpa.nsg13_lv_pmos[vdss]
let hrco     = @n.xdut.xcoc.nsg13_lv_pmos[vds] - @n.xdut.xcoc.nsg13_lv_pmos[vdss]
let hrcc     = @n.xdut.xccm.nsg13_lv_pmos[vds] - @n.xdut.xccm.nsg13_lv_pmos[vdss]
let hrcq     = @n.xdut.xcpp.nsg13_lv_pmos[vds] - @n.xdut.xcpp.nsg13_lv_pmos[vdss]
compose hrall values $&hr2 $&hr3 $&hrpa $&hroc $&hrcm $&hrcp $&hrca $&hrco $&hrcc $&hrcq
let hr       = vecmin(hrall)

* core stack, Vsg of M4 plus Vgs of M1
let stack_mv = (v(vdd) - v(xdut.pb) + v(xdut.nb))*1e3

set ipa_ref  = $&ipa_ref
set ioc_ref  = $&ioc_ref
set icm_ref  = $&icm_ref
set icp_ref  = $&icp_ref
let ipa_ua   = ipa_ref*1e6
let ioc_ua   = ioc_ref*1e6
let icm_ua   = icm_ref*1e6
let icp_ua   = icp_ref*1e6
let hr_mv    = hr*1e3
echo "ipa_ua = $&ipa_ua"
echo "ioc_ua = $&ioc_ua"
echo "icm_ua = $&icm_ua"
echo "icp_ua = $&icp_ua"
echo "bias_hr_mv = $&hr_mv"
echo "bias_stack_mv = $&stack_mv"

* ramp, then 10 us to settle
let tstop    = tramp_us*1e-6 + 10e-6
let tstep    = tstop/2000
save vdd vsup#branch
save @n.xla.nsg13_lv_nmos[ids] @n.xlo.nsg13_lv_nmos[ids] @n.xlc.nsg13_lv_nmos[ids] @n.xlp.nsg13_lv_nmos[ids]
save @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xms3.nsg13_lv_nmos[ids]
tran $&tstep $&tstop

* worst of the four load currents, relative to the reference
let epa      = abs(@n.xla.nsg13_lv_nmos[ids]/$ipa_ref - 1)
let eoc      = abs(@n.xlo.nsg13_lv_nmos[ids]/$ioc_ref - 1)
let ecm      = abs(@n.xlc.nsg13_lv_nmos[ids]/$icm_ref - 1)
let ecp      = abs(@n.xlp.nsg13_lv_nmos[ids]/$icp_ref - 1)
let err2     = (epa + eoc + abs(epa - eoc))/2
let err3     = (err2 + ecm + abs(err2 - ecm))/2
let err      = (err3 + ecp + abs(err3 - ecp))/2

* end state: in band, start-up released
let nend     = length(err) - 1
let err_end  = err[nend]
let isu      = abs(@n.xdut.xms3.nsg13_lv_nmos[ids])
let icore    = abs(@n.xdut.xm1.nsg13_lv_nmos[ids])
let su_pct   = 100*isu[nend]/icore[nend]
echo "startup_pct = $&su_pct"

* supply power at the end, outputs included
let pw       = -v(vdd)*i(vsup)
let bias_mw  = pw[nend]*1e3
echo "bias_mw = $&bias_mw"

* The crossing is measured only once the end state is known good, so
* the measure always finds one and never leaves a stale value.
let settle   = 1000
if err_end < 0.02
  if su_pct < 1
    meas tran t_out when err=0.02 cross=LAST
    let settle = t_out*1e6 - tramp_us
    if settle < 0
      let settle = 0
    end
  end
end
echo "settle_us = $&settle"
.endc
.end
