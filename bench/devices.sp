*-------------------------------------------------------------------------------
* devices.sp  Threshold, gm/Id and fT of sg13_lv MOS against L
*-------------------------------------------------------------------------------
* Threshold at a constant current of 0.1 uA*W/L and |Vds| 50 mV. gm/Id and
* fT at 25 uA/um, the TIA inverter's density at the typical corner.

.param lch=0.13u

vdd   vdd   0     {vdd}
vgn   gn    0     0.5
vdn   dn    0     0.05
xn    dn    gn    0     0     sg13_lv_nmos  w=10u  l={lch}
vgp   vdd   gp    0.5
vdp   dp    0     {vdd - 0.05}
xp    dp    gp    vdd   vdd   sg13_lv_pmos  w=10u  l={lch}

* density bias
ibn   0     dbn   250u
xnb   dbn   dbn   0     0     sg13_lv_nmos  w=10u  l={lch}
ibp   dbp   0     250u
xpb   dbp   dbp   vdd   vdd   sg13_lv_pmos  w=10u  l={lch}

.control
echo "devices  L_um  vtn_V  vtp_V  gmid_n  gmid_p  ftn_GHz  ftp_GHz"
foreach l 0.13 0.2 0.3 0.5 1.0
  alterparam lch = $l*1u
  reset
  let ith = 0.1u*10/$l
  dc vgn 0 1.2 2m
  let idn = -i(vdn)
  meas dc vtn when idn=$&ith rise=1
  set vtnv = "$&vtn"
  dc vgp 0 1.2 2m
  let idp = abs(i(vdp))
  meas dc vsgp when idp=$&ith rise=1
  set vtpv = "$&vsgp"
  op
  let gmidn = @n.xnb.nsg13_lv_nmos[gm]/@n.xnb.nsg13_lv_nmos[ids]
  let gmidp = abs(@n.xpb.nsg13_lv_pmos[gm]/@n.xpb.nsg13_lv_pmos[ids])
  let ftn   = @n.xnb.nsg13_lv_nmos[gm]/(2*pi*@n.xnb.nsg13_lv_nmos[cgg])/1e9
  let ftp   = abs(@n.xpb.nsg13_lv_pmos[gm])/(2*pi*@n.xpb.nsg13_lv_pmos[cgg])/1e9
  echo "devices  $l  $vtnv  $vtpv  $&gmidn  $&gmidp  $&ftn  $&ftp"
end
.endc
.end
