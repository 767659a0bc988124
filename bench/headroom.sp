*-------------------------------------------------------------------------------
* headroom.sp  Vds - Vdsat of every tail, pair and mirror output
*-------------------------------------------------------------------------------
* At the 5 uA mean and at a 20 uA mean with the light split 0.3, 0.5 and
* 0.7, with the clock held low. Each operating point is read at the end of
* a 50 ns transient that must stay put. One that moves, as the end of
* ngspice's transient fallback does, is settled instead by a 300 us
* transient with the clock source flat, and voids the figure if it still
* moves at the end. A device name is spliced into
* its @-reference through a variable, which ngspice accepts only this way. The kit's vdss is the model's
* own saturation voltage, which in weak inversion is larger than the few
* kT/q that the device needs, so the figure errs on the safe side.
*
* The receiver is built here from the core's schematic leaves, because
* device probes do not survive extraction. The extraction holds only
* capacitance, so the drawn core has this same operating point.

.include receiver_leaves.inc
.include fixture.inc
.param clk_on=0

xdut  inp   inn   clk   dout  vdd   0     receiver_leaves

.control
set hr_min = 1e6
set failed = 0

* states: mean current in uA and split ratio
foreach mean 5 20
  foreach ratio 0.5 0.3 0.7
    let wanted = ($mean eq 20) + ($ratio eq 0.5)
    if wanted
      alterparam imean_ua = $mean
      alterparam ratio = $ratio
      reset

      * operating point, checked
      set done = 0
      foreach try 1 2
        if $done = 0
          if $try = 1
            tran 1n 50n
            let tol_mv = 0.01
            let start = 0
          else
            alter @vck[pulse] = [ 0 0 0 1n 1n 1 2 ]
            tran 1u 300u
            linearize
            let tol_mv = 0.05
            let start = 0.9
          end
          let cm = (v(xdut.xcore.tp) + v(xdut.xcore.tn))/2
          let vd = v(xdut.op) - v(xdut.on)
          let nend = length(cm) - 1
          let nref = floor(start*nend)
          let drift_mv = 1000*max(abs(cm[nend] - cm[nref]), abs(vd[nend] - vd[nref]))
          if drift_mv < tol_mv
            set done = 1
          else
            echo "state mean_ua $mean ratio $ratio moved, try $try"
          end
        end
      end
      if $done = 0
        set failed = 1
      end
      echo "state mean_ua $mean ratio $ratio"

      foreach dev xcore.xpa.xt1 xcore.xpa.xt2 xcore.xpa.xm1a xcore.xpa.xm1b xcore.xpa.xm2a xcore.xpa.xm2b xcore.xoc.xtl xcore.xoc.xjp xcore.xoc.xjn xcore.xoc.xto xcore.xoc.xoa xcore.xoc.xob xcore.xoc.xla xcore.xoc.xlb xcore.xoc.xqa xcore.xoc.xqb xcore.xoc.xka xcore.xoc.xkb xcore.xoc.xss xcore.xoc.xmo xcore.xoc.xmq xcore.xcm.xst xcore.xcm.xsr xcore.xcm.xnt xcore.xcm.xnb xcmp.xpt xcmp.xp1 xcmp.xp2 xcmp.xpm xbias.xm2 xbias.xm2c xbias.xmcn
        set vds = @n.xdut.{$dev}.nsg13_lv_nmos[vds]
        set vsat = @n.xdut.{$dev}.nsg13_lv_nmos[vdss]
        let m = 1000*(abs($vds) - abs($vsat))
        echo "headroom $dev $&m mV"
        if m < $hr_min
          set hr_min = "$&m"
        end
      end

      foreach dev xcore.xoc.xfa xcore.xoc.xfb xcore.xoc.xca xcore.xoc.xcb xcore.xoc.xpn xcore.xoc.xpk xcore.xoc.xpt xcore.xoc.xmr xcore.xoc.xku xcore.xoc.xct xcore.xoc.xcx xcore.xoc.xcr xcore.xcm.xpt xcore.xcm.xpg xcore.xcm.xpa xcore.xcm.xpb xcmp.xq1 xcmp.xq2 xbias.xm3 xbias.xncp xbias.xmpa xbias.xmoc xbias.xmcm xbias.xmpp xbias.xcpa xbias.xcoc xbias.xccm xbias.xcpp
        set vds = @n.xdut.{$dev}.nsg13_lv_pmos[vds]
        set vsat = @n.xdut.{$dev}.nsg13_lv_pmos[vdss]
        let m = 1000*(abs($vds) - abs($vsat))
        echo "headroom $dev $&m mV"
        if m < $hr_min
          set hr_min = "$&m"
        end
      end
    end
  end
end

if $failed = 0
  let hr_min_mv = $hr_min
  print hr_min_mv
else
  echo "a state did not settle; no figure"
end
.endc
.end
