adafuse shifter: the VPP shifters under the detector's read hold, power-up to program and back
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1

* SUPPLIES
* every supply ramps from 0 over 50 ns and the run starts from 0 V (uic). The read bias net
* is vrbias: a node named like the corner parameter vrb is cut in lines with parameters
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrbs vrbs 0 pwl(0 0 50n {vrb})
Rrb vrbs vrbias 1
Biref 0 iref I = 10u*v(pwr)

* program supply: a step through a 60 ns time constant, first in program (up at 0.6 us,
* down at 1.4 us), then with PGM low (up at 2.4 us, down at 2.9 us)
Vfs fs 0 pwl(0 0 0.6u 0 0.601u 1 1.4u 1 1.401u 0 2.4u 0 2.401u 1 2.9u 1 2.901u 0)
Rfq fs fq 60
Cfq fq 0 1n
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* MODE LINES
* 1.2 V sources through 1 kOhm into the macro's input shifters: column 5 and the row
* selected at 0.3 us, PGM at 0.4 us; LEN while the supply is at program level; PGM falls
* at 1.9 us, the selects at 2.0 us
Vk ks 0 pwl(0 0 300n 0 300.2n {vdd} 2.0u {vdd} 2.0002u 0)
Rk ks ki 1k
XIK ki k5 kb vdd vmid 0 af_inshift
Vrs rss 0 pwl(0 0 300n 0 300.2n {vdd} 2.0u {vdd} 2.0002u 0)
Rrs rss rsi 1k
XIR rsi rsel rselb vdd vmid 0 af_inshift
Vpgm pgms 0 pwl(0 0 400n 0 400.2n {vdd} 1.9u {vdd} 1.9002u 0)
Rpgm pgms pgmi 1k
XIPGM pgmi pgm pgmb vdd vmid 0 af_inshift
Vlen lens 0 pwl(0 0 0.95u 0 0.9502u {vdd} 1.35u {vdd} 1.3502u 0)
Rlen lens leni 1k
XILEN leni len lenb vdd vmid 0 af_inshift
Ruk unk 0 1k

* DETECTOR AND LIMITER
* zero-volt sources measure the detector's supply currents
Vdpp vpp vppd 0
Vdmid vmid vmidd 0
Vdrb vrbias vrbd 0
XDET plv rl vppd vmidd vrbd 0 af_vppdet
* the hold of the other 21 shifters and its wire across the macro (estimate)
CRL rl 0 250f
XLIM vgl iref pbs len vpp vmid vrbias 0 af_limiter

* COLUMN 5, SELECTED
XCA5 k5 pgm con5 coff5 conb5 vmid 0 af_pgsel
XSH5 con5 coff5 conh5 conhb5 rl vpp vmid vrbias 0 af_vppshift
XBD5 conhb5 bld5 vpp vmid 0 af_bldrv
RBL5 bld5 bl5 17
* 16 rows of Metal2 (25 fF) and 16 MP1a sources (about 75 fF)
CBL5 bl5 0 100f

* COLUMN 0, UNSELECTED
XCA0 unk pgm con0 coff0 conb0 vmid 0 af_pgsel
XSH0 con0 coff0 conh0 conhb0 rl vpp vmid vrbias 0 af_vppshift
XBD0 conhb0 bld0 vpp vmid 0 af_bldrv
RBL0 bld0 bl0 17
CBL0 bl0 0 100f

* ROW, SELECTED
XPSR rsel pgm onr offr onbr vmid 0 af_pgsel
XSHR onr offr onhr onhbr rl vpp vmid vrbias 0 af_vppshift
XWDR onhr wl selh vgl vpp vmid 0 af_wldrv
CWL wl 0 1p

.control
* save no model-internal nodes; the stress script reads shifter.raw
save nointernals
tran 0.1n 4.4u 0 5n uic
write shifter.raw
let dv = v(vpp) - v(vmid)

* READ AFTER THE POWER-UP
let dev_all = max(max(abs(v(conh5) - v(vmid)), abs(v(conhb5) - v(vmid))), max(max(abs(v(conh0) - v(vmid)), abs(v(conhb0) - v(vmid))), max(abs(v(onhr) - v(vmid)), abs(v(onhbr) - v(vmid)))))
meas tran read_latch_dev_v max dev_all from=240n to=260n
let rl_low = v(vmid) - v(rl)
meas tran rl_read_low_v max rl_low from=100n to=260n
meas tran rl_powerup_low_v max rl_low from=30n to=100n
meas tran plv_powerup_v max v(plv) from=0 to=260n

* PROGRAM ENTRY AT READ LEVEL
let under = v(vmid) - min(min(min(v(conh5), v(conhb5)), min(v(conh0), v(conhb0))), min(v(onhr), v(onhbr)))
meas tran entry_latch_under_v max under from=400n to=600n

* PROGRAM LEVEL
meas tran vpp_p find v(vpp) at=1.3u
meas tran vmid_p find v(vmid) at=1.3u
meas tran bl5_p find v(bl5) at=1.3u
meas tran bl0_p find v(bl0) at=1.3u
meas tran wl_p find v(wl) at=1.3u
let bl_sel_v = bl5_p
let bl_sel_drop_v = vpp_p - bl5_p
let bl_unsel_v = bl0_p
let bl_unsel_over_vmid_v = bl0_p - vmid_p
let wl_sel_v = wl_p
let wl_sel_under_vpp_v = vpp_p - wl_p

* SWITCHING POINTS OF THE DETECTOR
let half = v(vmid)/2
let rl_m = v(rl) - half
let plv_m = v(plv) - half
meas tran t_rlf when rl_m=0 fall=1 from=0.6u
meas tran t_plvr when plv_m=0 rise=1 from=0.6u
meas tran t_rlr when rl_m=0 rise=1 from=1.4u
meas tran t_plvf when plv_m=0 fall=1 from=1.4u
meas tran rl_fall_dv find dv at=t_rlf
meas tran plv_rise_dv find dv at=t_plvr
meas tran rl_rise_dv find dv at=t_rlr
meas tran plv_fall_dv find dv at=t_plvf
meas tran vpp_at_rl_fall_v find v(vpp) at=t_rlf
meas tran vrb_now find v(vrbias) at=t_rlf
let rl_fall_margin_v = vrb_now + 3.63 - vpp_at_rl_fall_v

* DETECTOR STATIC CURRENT
meas tran idpp_r avg i(vdpp) from=4.2u to=4.4u
meas tran idmid_r avg i(vdmid) from=4.2u to=4.4u
meas tran idrb_r avg i(vdrb) from=4.2u to=4.4u
meas tran idpp_p avg i(vdpp) from=1.2u to=1.3u
meas tran idmid_p avg i(vdmid) from=1.2u to=1.3u
meas tran idrb_p avg i(vdrb) from=1.2u to=1.3u
let det_iread_na = (idpp_r + idmid_r + idrb_r)*1e9
let det_iprog_ua = (idpp_p + idmid_p + idrb_p)*1e6

* EXIT AND READ AGAIN, PGM LOW AT PROGRAM LEVEL, READ AGAIN
* the detector's read current at the end, 1.5 us after the last ramp: earlier it still
* charges its nodes
meas tran exit_latch_dev_v max dev_all from=2.2u to=2.4u
meas tran pgm_low_plv_v find v(plv) at=2.85u
meas tran pgm_low_rl_v find v(rl) at=2.85u
meas tran pgm_low_latch_dev_v max dev_all from=4.3u to=4.4u

print read_latch_dev_v
print rl_read_low_v
print rl_powerup_low_v
print plv_powerup_v
print entry_latch_under_v
print bl_sel_v
print bl_sel_drop_v
print bl_unsel_v
print bl_unsel_over_vmid_v
print wl_sel_v
print wl_sel_under_vpp_v
print rl_fall_dv
print plv_rise_dv
print rl_rise_dv
print plv_fall_dv
print vpp_at_rl_fall_v
print rl_fall_margin_v
print det_iread_na
print det_iprog_ua
print exit_latch_dev_v
print pgm_low_plv_v
print pgm_low_rl_v
print pgm_low_latch_dev_v
.endc
.end
