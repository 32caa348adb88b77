det_op: detector operating point at the corner, with its bias current from lna_bias
.option num_threads=1 reltol=1e-4 rshunt=1e12
.include $ROOT/benches/blocks/det_parts.sp
.param ib=0 threshold=22m az_len=100n

* SEQUENCE
* lna_bias and the detector start together at 20 ns with the LNA mirrors
* off, as in the bypass search; az falls at 180 ns. Each device is read at
* 170 ns (az) and at 400 ns (hold).
vsup vdd 0 {vdd}
vlogic_en en_in 0 pwl(0 0 20n 0 20.1n {vdd})
vlogic_az az_in 0 pwl(0 0 20n 0 20.1n {vdd} {20n+az_len} {vdd} {20.1n+az_len} 0)
vlogic_clk clk_in 0 0
xdrv_en en_in en en_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver
xdrv_clk clk_in clk clk_b vdd 0 det_driver
xsource en en_b idet vdd 0 det_source ib={ib}
videt idet ibias 0
vth_src vth_ext 0 {threshold}
rth vth_ext vth 1k
vdrive drive 0 0
xrf drive rf 0 det_rfout
xdet rf vth az az_b en en_b ibias outp outn vdd 0 detector
xcmp outp outn clk cmp vdd 0 comparator
xcmp_load cmp 0 cap_cmim w=3u l=3u

.control
save i(videt) v(ibias) v(xdet.ref_src) v(xdet.sig) v(xdet.sig_buf) v(xdet.casc) v(xdet.casc_mid) v(xdet.drain_sq) v(xdet.source_sq) v(xdet.pre_sq) v(xdet.tail_a) v(xdet.mid_sq) v(xdet.mid_pre_sq) v(xdet.tail_b) v(xdet.pos) v(xdet.neg) v(xdet.buf_p) v(xdet.buf_n) v(xdet.ref_bias) v(xdet.refp) v(xdet.refn) v(outp) v(outn) v(xdet.vsq) v(xdet.src_sq)
foreach device xbias_in xref_sink xsq_diode xsquare xreplica xcascode_sq xcascode_rep xcasc_top xinbuf_sq xinbuf_rep xinsink_sq xinsink_rep
  save @n.xdet.{$device}.nsg13_lv_nmos[vds] @n.xdet.{$device}.nsg13_lv_nmos[vdss] @n.xdet.{$device}.nsg13_lv_nmos[ids]
end
foreach device xref_diode xsq_src xcasc_src xtail_a xtail_b xpair_a_sq xpair_a_rep xpair_b_sq xpair_b_rep xfollow_p xfollow_n xsource_p xsource_n xref_src_p xref_src_n xshift_p xshift_n
  save @n.xdet.{$device}.nsg13_lv_pmos[vds] @n.xdet.{$device}.nsg13_lv_pmos[vdss] @n.xdet.{$device}.nsg13_lv_pmos[ids]
end
tran 0.1n 400n 0 0.5n
meas tran idet_az find i(videt) at=399n
let idet_ua = 1e6*idet_az
print idet_ua
foreach node ibias xdet.ref_src xdet.vsq xdet.src_sq xdet.source_sq xdet.casc xdet.casc_mid xdet.drain_sq xdet.sig xdet.sig_buf xdet.pre_sq xdet.tail_a xdet.mid_sq xdet.mid_pre_sq xdet.tail_b xdet.pos xdet.neg xdet.buf_p xdet.buf_n xdet.ref_bias xdet.refp xdet.refn outp outn
  meas tran level find v({$node}) at=399n
  echo "node $node $&level"
end
foreach device xbias_in xref_sink xsq_diode xsquare xreplica xcascode_sq xcascode_rep xcasc_top xinbuf_sq xinbuf_rep xinsink_sq xinsink_rep
  let margin = 1000*(@n.xdet.{$device}.nsg13_lv_nmos[vds] - @n.xdet.{$device}.nsg13_lv_nmos[vdss])
  let current = 1e6*@n.xdet.{$device}.nsg13_lv_nmos[ids]
  meas tran az_mv find margin at=170n
  meas tran hold_mv find margin at=399n
  meas tran ids_ua find current at=399n
  meas tran vds_v find @n.xdet.{$device}.nsg13_lv_nmos[vds] at=399n
  meas tran vdss_v find @n.xdet.{$device}.nsg13_lv_nmos[vdss] at=399n
  echo "$device az $&az_mv hold $&hold_mv ids $&ids_ua vds $&vds_v vdss $&vdss_v"
end
foreach device xref_diode xsq_src xcasc_src xtail_a xtail_b xpair_a_sq xpair_a_rep xpair_b_sq xpair_b_rep xfollow_p xfollow_n xsource_p xsource_n xref_src_p xref_src_n xshift_p xshift_n
  let margin = 1000*(@n.xdet.{$device}.nsg13_lv_pmos[vds] - @n.xdet.{$device}.nsg13_lv_pmos[vdss])
  let current = 1e6*@n.xdet.{$device}.nsg13_lv_pmos[ids]
  meas tran az_mv find margin at=170n
  meas tran hold_mv find margin at=399n
  meas tran ids_ua find current at=399n
  meas tran vds_v find @n.xdet.{$device}.nsg13_lv_pmos[vds] at=399n
  meas tran vdss_v find @n.xdet.{$device}.nsg13_lv_pmos[vdss] at=399n
  echo "$device az $&az_mv hold $&hold_mv ids $&ids_ua vds $&vds_v vdss $&vdss_v"
end
.endc
.end
