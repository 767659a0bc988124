*-------------------------------------------------------------------------------
* headroom.sp  Vds - Vdsat of every tail, pair and mirror output
*-------------------------------------------------------------------------------
* At the 5 uA mean with the clock held low. A device name is spliced into
* its @-reference through a variable, which ngspice accepts only this way. The kit's vdss is the model's
* own saturation voltage, which in weak inversion is larger than the few
* kT/q that the device needs, so the figure errs on the safe side.

.include receiver.inc
.param clk_on=0 imean_ua=5

.control
op
let hr_min_mv = 1e6

foreach dev xcore.xpa.xt1 xcore.xpa.xt2 xcore.xpa.xm1a xcore.xpa.xm1b xcore.xpa.xm2a xcore.xpa.xm2b xcore.xoc.xto xcore.xoc.xoa xcore.xoc.xob xcore.xoc.xlb xcore.xoc.xkb xcore.xoc.xss xcore.xoc.xmo xcore.xoc.xnf xcore.xoc.xnc xbias.xm2
  set vds = @n.xdut.{$dev}.nsg13_lv_nmos[vds]
  set vsat = @n.xdut.{$dev}.nsg13_lv_nmos[vdss]
  let m = 1000*(abs($vds) - abs($vsat))
  echo "headroom $dev $&m mV"
  if m < hr_min_mv
    let hr_min_mv = m
  end
end

foreach dev xcore.xoc.xfa xcore.xoc.xfb xcore.xoc.xca xcore.xoc.xcb xcore.xoc.xpn xcore.xoc.xpk xbias.xm3 xbias.xmpa xbias.xmoc
  set vds = @n.xdut.{$dev}.nsg13_lv_pmos[vds]
  set vsat = @n.xdut.{$dev}.nsg13_lv_pmos[vdss]
  let m = 1000*(abs($vds) - abs($vsat))
  echo "headroom $dev $&m mV"
  if m < hr_min_mv
    let hr_min_mv = m
  end
end

print hr_min_mv
.endc
.end
