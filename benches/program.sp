adafuse program: one bit through breakdown, filament 300 and 1000 ohm, with programmed neighbours
* The whole macro (af_macro), its pins driven directly from 1.2 V sources through
* 1 kOhm with 200 ps edges (no sequencer): bit (5, 5) is programmed by one long pulse.
* Already programmed: bit (r, r mod 8) of every other row (15 bits, among them (13, 5)
* in the selected column) and (5, 2) in the selected row, so that the source lines
* and wells carry what they would at the 16th bit (plan R2, R10).
* Mode entry and exit in the sequencer's order: address, PGM, VPP ramp (bench supply,
* 300 ns), PP, VPP back to the read level, PGM low.
* Figures (each run at rfil = 300 then 1000 ohm): ifuse_ma, the selected filament's
* current 300 ns after breakdown; vox_pre_v, the oxide voltage 5 ns before breakdown;
* tbd_ns, PP rise to breakdown; sl_pre_mv, the selected source line before breakdown;
* x_sel_v and x_unsel_v, stack node X of the selected bit and of bit (3, 5) (same
* column, unselected row) during the pulse; f_nb_margin_v, the lowest F of the
* programmed neighbours in the selected row less (VMID - 0.5 V), which must stay positive.
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1
.param rf=300 tpp=0.8u tppw=5u
* KLU: 1.7 times faster than the default solver on the whole macro (60 ns of the access deck)
.option klu
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc
* power-up: every supply ramps from 0 over 50 ns and the run starts from 0 V (uic), so
* latches take their state in the transient, not from an operating point
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrbs vrbs 0 pwl(0 0 50n {vrb})
Rrb vrbs vrb 1
Biref 0 iref I = 10u*v(pwr)
* program supply: f ramps 0 -> 1 over 300 ns after 0.4 us, back after the pulse
Vfq fq 0 pwl(0 0 0.4u 0 0.7u 1 {tpp+tppw+0.1u} 1 {tpp+tppw+0.4u} 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1
* pins (1.2 V through 1 kOhm): A = 5, C = 5, PGM, PP, RE low
Va0 a0s 0 pwl(0 0 150n 0 150.2n {vdd})
Ra0 a0s a0 1k
Va2 a2s 0 pwl(0 0 150n 0 150.2n {vdd})
Ra2 a2s a2 1k
Vc0 c0s 0 pwl(0 0 150n 0 150.2n {vdd})
Rc0 c0s c0 1k
Vc2 c2s 0 pwl(0 0 150n 0 150.2n {vdd})
Rc2 c2s c2 1k
Vpgm pgms 0 pwl(0 0 200n 0 200.2n {vdd} {tpp+tppw+0.6u} {vdd} {tpp+tppw+0.6002u} 0)
Rpgm pgms pgm 1k
Vpp ppsrc 0 pwl(0 0 {tpp} 0 {tpp+0.2n} {vdd} {tpp+tppw} {vdd} {tpp+tppw+0.2n} 0)
Rpp ppsrc pp 1k
XDUT a0 0 a2 0 c0 0 c2 0 pgm pp do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1 p5_2=1 rfil={rf}
.control
save v(xdut.xarr.xr5.xf5.lat) v(xdut.xarr.xr5.xf5.fb) v(xdut.xarr.sl5) v(xdut.xarr.xr5.f5)
+ v(xdut.xarr.xr5.xb5.x) v(xdut.xarr.xr3.xb5.x) v(xdut.xarr.xr5.f2) v(xdut.xarr.xr5.f7) v(vmid) v(pp)
foreach rfv 300 1000
  alterparam rf=$rfv
  reset
  tran 0.1n 6.6u 0 50n uic
  let tppv = 0.8e-6
  meas tran tbd when v(xdut.xarr.xr5.xf5.lat)=0.5 rise=1
  let tbd_ns = (tbd - tppv)*1e9
  let t_i = tbd + 300n
  let t_pre = tbd - 5n
  meas tran vfb find v(xdut.xarr.xr5.xf5.fb) at=$&t_i
  meas tran vsl find v(xdut.xarr.sl5) at=$&t_i
  let ifuse_ma = (vfb - vsl)/$rfv*1e3
  meas tran vf_pre find v(xdut.xarr.xr5.f5) at=$&t_pre
  meas tran vsl_pre find v(xdut.xarr.sl5) at=$&t_pre
  let vox_pre_v = vf_pre - vsl_pre
  let sl_pre_mv = vsl_pre*1e3
  meas tran x_sel_v find v(xdut.xarr.xr5.xb5.x) at=$&t_i
  meas tran x_unsel_v max v(xdut.xarr.xr3.xb5.x) from=$&tppv to=$&t_i
  meas tran vmid_p find v(vmid) at=$&t_i
  meas tran fnb2 min v(xdut.xarr.xr5.f2) from=$&tppv to=$&t_i
  meas tran fnb7 min v(xdut.xarr.xr5.f7) from=$&tppv to=$&t_i
  let f_nb_margin_v = fnb2 - (vmid_p - 0.5)
  if fnb7 < fnb2
    let f_nb_margin_v = fnb7 - (vmid_p - 0.5)
  end
  echo program run at rfil = $rfv ohm
  print ifuse_ma
  print tbd_ns
  print vox_pre_v
  print sl_pre_mv
  print x_sel_v
  print x_unsel_v
  print f_nb_margin_v
end
.endc
.end
