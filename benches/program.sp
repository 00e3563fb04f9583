adafuse program: one bit through breakdown, filament 300 and 1000 ohm, with programmed neighbours
* Two rows of the array and its eight column paths: row 5 (selected, bit (5, 2) already
* programmed) and row 3 (unselected, bit (3, 5) programmed in the selected column 5),
* with the limiter and the program-level detector. The mode lines come from 1.2 V
* sources through 1 kOhm with 200 ps edges and the macro's input shifters, in the
* macro's order: PGS, PGW, program supply up (60 ns time constant), PPW, which also
* starts the limiter's reference (LEN); then PPW low, supply down, PGW, PGS low.
* Figures (each run at rfil = 300 then 1000 ohm): ifuse_ma, the selected filament's
* current 300 ns after breakdown; vox_pre_v, the oxide voltage 5 ns before breakdown;
* tbd_ns, PPW rise to breakdown; sl_pre_mv, the selected source line then; x_sel_v and
* x_unsel_v, stack node X of the selected bit and of bit (3, 5) during the pulse;
* f_nb_margin_v, the lowest F of the programmed neighbour (5, 2) during the pulse less
* (VMID - 0.5 V); plv_rise_v and plv_fall_v, VPP - VMID where the detector's PLV rises
* and falls.
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1
.param rf=300 tpp=0.8u tppw=5u
.include cells/af_row.spice

* SUPPLIES
* every supply ramps from 0 over 50 ns and the run starts from 0 V (uic), so latches
* take their state in the transient. The read bias net is vrbias: a node named like
* the corner parameter vrb is cut by ngspice's substitution in lines with parameters.
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrbs vrbs 0 pwl(0 0 50n {vrb})
Rrb vrbs vrbias 1
Biref 0 iref I = 10u*v(pwr)

* program supply: a step through a 60 ns time constant, up at 0.3 us, down after the pulse
Vfs fs 0 pwl(0 0 0.3u 0 0.301u 1 {tpp+tppw+0.1u} 1 {tpp+tppw+0.101u} 0)
Rfq fs fq 60
Cfq fq 0 1n
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* MODE LINES
* 1.2 V sources through 1 kOhm into the macro's input shifters (VMID level out)
Vsel sels 0 pwl(0 0 100n 0 100.2n {vdd} {tpp+tppw+0.7u} {vdd} {tpp+tppw+0.7002u} 0)
Rsel sels seli 1k
XISEL seli sel5 selb vdd vmid 0 af_inshift
Vk kss 0 pwl(0 0 100n 0 100.2n {vdd} {tpp+tppw+0.7u} {vdd} {tpp+tppw+0.7002u} 0)
Rk kss ki 1k
XIK ki k5 kb vdd vmid 0 af_inshift
Vpgs pgss 0 pwl(0 0 150n 0 150.2n {vdd} {tpp+tppw+0.63u} {vdd} {tpp+tppw+0.6302u} 0)
Rpgs pgss pgsi 1k
XIPGS pgsi pgs pgsb vdd vmid 0 af_inshift
Vpgw pgws 0 pwl(0 0 180n 0 180.2n {vdd} {tpp+tppw+0.6u} {vdd} {tpp+tppw+0.6002u} 0)
Rpgw pgws pgwi 1k
XIPGW pgwi pgw pgwb vdd vmid 0 af_inshift
Vppw ppws 0 pwl(0 0 {tpp} 0 {tpp+0.2n} {vdd} {tpp+tppw} {vdd} {tpp+tppw+0.2n} 0)
Rppw ppws ppwi 1k
XIPPW ppwi ppw ppwb vdd vmid 0 af_inshift
Ruk unk 0 1k

* LIMITER AND DETECTOR
XLIM vgl iref pbs ppw vpp vmid vrbias 0 af_limiter
XDET plv rl vpp vmid vrbias 0 af_vppdet
CPLV plv 0 5f

* ROWS
XR5 sel5 pgw unk bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7
+ d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7 vgl pbs rl vpp vmid vrbias 0 af_row
+ prog2=1 rf0={rf} rf1={rf} rf2={rf} rf3={rf} rf4={rf} rf5={rf} rf6={rf} rf7={rf}
XR3 unk pgw unk bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 vgl pbs rl vpp vmid vrbias 0 af_row
+ prog5=1 rf0={rf} rf1={rf} rf2={rf} rf3={rf} rf4={rf} rf5={rf} rf6={rf} rf7={rf}

* COLUMNS
* Estimated wire loads as in the array: BL and SL run 16 rows of 12 um (192 um of
* Metal2, 25 fF each); the bit line's 17 ohm (1 um wide, 0.088 ohm/sq) is placed whole
* between its driver and the rows, as for the farthest row
XCA0 unk pgw con0 coff0 conb0 vmid 0 af_pgsel
XCS0 con0 coff0 conh0 conhb0 rl vpp vmid vrbias 0 af_vppshift
XBD0 conhb0 bld0 vpp vmid 0 af_bldrv
RBL0 bld0 bl0 17
XSD0 sl0 unk pgs ppw vmid vrbias 0 af_sldrv
CBL0 bl0 0 25f
CSL0 sl0 0 25f
XCA1 unk pgw con1 coff1 conb1 vmid 0 af_pgsel
XCS1 con1 coff1 conh1 conhb1 rl vpp vmid vrbias 0 af_vppshift
XBD1 conhb1 bld1 vpp vmid 0 af_bldrv
RBL1 bld1 bl1 17
XSD1 sl1 unk pgs ppw vmid vrbias 0 af_sldrv
CBL1 bl1 0 25f
CSL1 sl1 0 25f
XCA2 unk pgw con2 coff2 conb2 vmid 0 af_pgsel
XCS2 con2 coff2 conh2 conhb2 rl vpp vmid vrbias 0 af_vppshift
XBD2 conhb2 bld2 vpp vmid 0 af_bldrv
RBL2 bld2 bl2 17
XSD2 sl2 unk pgs ppw vmid vrbias 0 af_sldrv
CBL2 bl2 0 25f
CSL2 sl2 0 25f
XCA3 unk pgw con3 coff3 conb3 vmid 0 af_pgsel
XCS3 con3 coff3 conh3 conhb3 rl vpp vmid vrbias 0 af_vppshift
XBD3 conhb3 bld3 vpp vmid 0 af_bldrv
RBL3 bld3 bl3 17
XSD3 sl3 unk pgs ppw vmid vrbias 0 af_sldrv
CBL3 bl3 0 25f
CSL3 sl3 0 25f
XCA4 unk pgw con4 coff4 conb4 vmid 0 af_pgsel
XCS4 con4 coff4 conh4 conhb4 rl vpp vmid vrbias 0 af_vppshift
XBD4 conhb4 bld4 vpp vmid 0 af_bldrv
RBL4 bld4 bl4 17
XSD4 sl4 unk pgs ppw vmid vrbias 0 af_sldrv
CBL4 bl4 0 25f
CSL4 sl4 0 25f
XCA5 k5 pgw con5 coff5 conb5 vmid 0 af_pgsel
XCS5 con5 coff5 conh5 conhb5 rl vpp vmid vrbias 0 af_vppshift
XBD5 conhb5 bld5 vpp vmid 0 af_bldrv
RBL5 bld5 bl5 17
XSD5 sl5 k5 pgs ppw vmid vrbias 0 af_sldrv
CBL5 bl5 0 25f
CSL5 sl5 0 25f
XCA6 unk pgw con6 coff6 conb6 vmid 0 af_pgsel
XCS6 con6 coff6 conh6 conhb6 rl vpp vmid vrbias 0 af_vppshift
XBD6 conhb6 bld6 vpp vmid 0 af_bldrv
RBL6 bld6 bl6 17
XSD6 sl6 unk pgs ppw vmid vrbias 0 af_sldrv
CBL6 bl6 0 25f
CSL6 sl6 0 25f
XCA7 unk pgw con7 coff7 conb7 vmid 0 af_pgsel
XCS7 con7 coff7 conh7 conhb7 rl vpp vmid vrbias 0 af_vppshift
XBD7 conhb7 bld7 vpp vmid 0 af_bldrv
RBL7 bld7 bl7 17
XSD7 sl7 unk pgs ppw vmid vrbias 0 af_sldrv
CBL7 bl7 0 25f
CSL7 sl7 0 25f

.control
save v(xr5.xf5.lat) v(xr5.xf5.fb) v(sl5) v(xr5.f5) v(xr5.xb5.x) v(xr3.xb5.x) v(xr5.f2)
+ v(vmid) v(vpp) v(plv) v(vgl) v(ppw)
let tppv = 0.8e-6
foreach rfv 300 1000
  alterparam rf=$rfv
  reset
  tran 0.1n 6.6u 0 5n uic
  meas tran tbd when v(xr5.xf5.lat)=0.5 rise=1
  let tbd_ns = (tbd - tppv)*1e9
  let t_i = tbd + 300n
  let t_pre = tbd - 5n
  meas tran vfb find v(xr5.xf5.fb) at=$&t_i
  meas tran vsl find v(sl5) at=$&t_i
  let ifuse_ma = (vfb - vsl)/$rfv*1e3
  meas tran vf_pre find v(xr5.f5) at=$&t_pre
  meas tran vsl_pre find v(sl5) at=$&t_pre
  let vox_pre_v = vf_pre - vsl_pre
  let sl_pre_mv = vsl_pre*1e3
  meas tran x_sel_v find v(xr5.xb5.x) at=$&t_i
  meas tran x_unsel_v max v(xr3.xb5.x) from=$&tppv to=$&t_i
  meas tran vmid_p find v(vmid) at=$&t_i
  meas tran fnb2 min v(xr5.f2) from=$&tppv to=$&t_i
  let f_nb_margin_v = fnb2 - (vmid_p - 0.5)
  meas tran plvr when v(plv)=1.5 rise=1 from=0.25u
  meas tran plvf when v(plv)=1.5 fall=1 from=1u
  meas tran vpp_r find v(vpp) at=$&plvr
  meas tran vmid_r find v(vmid) at=$&plvr
  meas tran vpp_f find v(vpp) at=$&plvf
  meas tran vmid_f find v(vmid) at=$&plvf
  let plv_rise_v = vpp_r - vmid_r
  let plv_fall_v = vpp_f - vmid_f
  echo program run at rfil = $rfv ohm
  print ifuse_ma
  print tbd_ns
  print vox_pre_v
  print sl_pre_mv
  print x_sel_v
  print x_unsel_v
  print f_nb_margin_v
  print plv_rise_v
  print plv_fall_v
end
.endc
.end
