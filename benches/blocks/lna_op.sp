dablna operating point of every LNA core device in receive, both self-test searches and power-down
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/receive_mode.inc
.option num_threads=1

vdd vdd 0 {vdd}
xdut rfin rfout tone vth en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 cmp vdd 0 dablna_analog

* PORTS
rin rfin 0 50
rout rfout 0 50
rtone tone 0 50

.control
op
let rail = v(vdd)
set rail = "$&rail"

* MODES
* 1 receive, 2 self-test LNA search (S_T, R_TERM and detector on), 3 self-test bypass search (LNA
* off, S_B, R_TERM and detector on), 4 power-down; a device line gives VGS, VDS, VDSAT and VTH in V,
* the drain current in uA and VDS - VDSAT in mV, PMOS values source-referred
foreach mode 1 2 3 4
  if $mode = 2
    alter vc_det dc = $rail
    alter vc_st dc = $rail
    alter vc_term dc = $rail
  end
  if $mode = 3
    alter vc_lna dc = 0
    alter vc_st dc = 0
    alter vc_sb dc = $rail
  end
  if $mode = 4
    alter vc_det dc = 0
    alter vc_sb dc = 0
    alter vc_term dc = 0
    alter vc_bias dc = 0
  end
  op
  echo "mode $mode"
  foreach dev xstack.xm1 xstack.xm2 xstack.xm2ra xstack.xm2rb xstack.xm2rc xstack.xm2rd xstack.xm1ra xstack.xm1rb xstack.xm1rc xstack.xm1rd xbuffer.xm3 xbuffer.xm4 xbuffer.xm4s xbuffer.xm3r xbuffer.xm4r xbuffer.xm4rs xbias.xma xbias.xmb xbias.xsb xbias.xms3 xbias.xms1 xbias.xms4 xbias.xoff2 xbias.xmr xbias.xsr xbias.xt4 xbias.xst4 xbias.xa4 xbias.xb4 xbias.xnb4 xbias.xno4 xbias.xsrb xbias.xna xbias.xnb xbias.xncs xbias.xscs xbias.xn1off xbias.xpd1 xbias.xpdr xbias.xpd4
    let vgs = @n.xdut.xcore.{$dev}.nsg13_lv_nmos[vgs]
    let vds = @n.xdut.xcore.{$dev}.nsg13_lv_nmos[vds]
    let vdss = @n.xdut.xcore.{$dev}.nsg13_lv_nmos[vdss]
    let vth = @n.xdut.xcore.{$dev}.nsg13_lv_nmos[vth]
    let ids = @n.xdut.xcore.{$dev}.nsg13_lv_nmos[ids] * 1e6
    let margin = (vds - vdss) * 1000
    echo "  nmos $dev $&vgs $&vds $&vdss $&vth $&ids $&margin"
  end
  foreach dev xbias.xmc xbias.xmd xbias.xms2 xbias.xoff1 xbias.xmi1 xbias.xsi1 xbias.xla4 xbias.xlb4 xbias.xka4 xbias.xkb4 xbias.xsl xbias.xmfb xbias.xmdet xbias.xsdet xbias.xmref xbias.xmt xbias.xst xbias.xpa xbias.xpb xbias.xpu2
    let vgs = @n.xdut.xcore.{$dev}.nsg13_lv_pmos[vgs]
    let vds = @n.xdut.xcore.{$dev}.nsg13_lv_pmos[vds]
    let vdss = @n.xdut.xcore.{$dev}.nsg13_lv_pmos[vdss]
    let vth = @n.xdut.xcore.{$dev}.nsg13_lv_pmos[vth]
    let ids = @n.xdut.xcore.{$dev}.nsg13_lv_pmos[ids] * 1e6
    let margin = (vds - vdss) * 1000
    echo "  pmos $dev $&vgs $&vds $&vdss $&vth $&ids $&margin"
  end
  echo "  nodes vb1 $&v(xdut.xcore.vb1) vb2 $&v(xdut.xcore.vb2) vb4 $&v(xdut.xcore.vb4) x $&v(xdut.x) d1 $&v(xdut.d1) src $&v(xdut.xcore.xbuffer.src) s3r $&v(xdut.xcore.xbuffer.s3r) i1 $&v(xdut.xcore.xbias.i1) sense4 $&v(xdut.xcore.sense4) ref $&v(xdut.xcore.xbias.ref) vp $&v(xdut.xcore.xbias.vp) vgn $&v(xdut.xcore.xbias.vgn) st $&v(xdut.xcore.xbias.st) d1r $&v(xdut.xcore.d1r) vref $&v(xdut.xcore.xbias.vref) n1 $&v(xdut.xcore.xbias.n1)"
  if $mode = 2
    let idet_ua = @n.xdut.xcore.xbias.xsdet.nsg13_lv_pmos[ids] * 1e6
    echo "idet_ua = $&idet_ua"
  end
end
.endc
.end
