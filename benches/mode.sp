adafuse mode: mode order and power-on of af_mode
.option trtol=1
.param vmp={vpp_prog*vmid_ratio}

* SUPPLIES
* VMID at the read level, at VPP/2 while the program supply is up; VDD 1 us behind VMID at power-up
Vmid vmid 0 pwl(0 0 0.5u {vread} 3.3u {vread} 3.5u {vmp} 4.0u {vmp} 4.1u {vread}
+ 4.9u {vread} 5.1u {vmp} 5.45u {vmp} 5.55u {vread} 9.0u {vread} 9.5u 0)
Vvdd vdd 0 pwl(0 0 1.0u 0 2.0u {vdd} 6.7u {vdd} 8.7u 0)

* INPUTS
* logic patterns, scaled to the VMID level of the moment and fed through 1 kOhm with 1 ns edges;
* the latched inputs sit at VMID while VDD is absent, as stuck input shifters would
Vlpgm lpgm 0 pwl(0 1 2.5u 1 2.501u 0 3.0u 0 3.001u 1 4.4u 1 4.401u 0 4.8u 0 4.801u 1 5.3u 1 5.301u 0
+ 6.5u 0 6.501u 1)
Vlpp lpp 0 pwl(0 1 2.5u 1 2.501u 0 3.7u 0 3.701u 1 3.9u 1 3.901u 0 5.15u 0 5.151u 1 5.25u 1 5.251u 0
+ 7.9u 0 7.901u 1)
Vlre lre 0 pwl(0 1 2.5u 1 2.501u 0 3.1u 0 3.101u 1 3.15u 1 3.151u 0 6.1u 0 6.101u 1 6.2u 1 6.201u 0
+ 7.9u 0 7.901u 1)
Vlplv lplv 0 pwl(0 0 3.5u 0 3.501u 1 4.1u 1 4.101u 0 5.1u 0 5.101u 1 5.6u 1 5.601u 0)
Bpgm pgms 0 v = v(vmid)*v(lpgm)
Rpgm pgms pgm 1k
Bpp pps 0 v = v(vmid)*v(lpp)
Rpp pps pp 1k
Bre res 0 v = v(vmid)*v(lre)
Rre res re 1k
Bplv plvs 0 v = v(vmid)*v(lplv)
Rplv plvs plv 1k

XDUT pgm pp re plv vdd pgs pgw ppw len rew vmid 0 af_mode

* LOADS
* PGS 8 source-line drivers; PGW 16 row drivers, 24 program selects and the column decoder;
* PPW 8 source-line drivers; LEN and REW a gate or two and their wire
Cpgs pgs 0 40f
Cpgw pgw 0 300f
Cppw ppw 0 40f
Clen len 0 20f
Crew rew 0 20f

.control
set num_threads=1
tran 0.1n 9.6u 0 2n uic

* TIMING
meas tran vmid_read find v(vmid) at=2.9u
let hv = vmid_read/2
meas tran tau_entry_s trig v(pgs) val=$&hv rise=1 td=2.9u targ v(pgw) val=$&hv rise=1 td=2.9u
meas tran tau_exit_s trig v(pgw) val=$&hv fall=1 td=4.05u targ v(pgs) val=$&hv fall=1 td=4.05u
meas tran exit_after_plv_s trig v(plv) val=$&hv fall=1 td=4.05u targ v(pgw) val=$&hv fall=1 td=4.05u
meas tran tau_exit_late_s trig v(pgw) val=$&hv fall=1 td=5.55u targ v(pgs) val=$&hv fall=1 td=5.55u
meas tran vdd_good_v find v(vdd) when v(xdut.vddok)=$&hv rise=1
meas tran vdd_bad_v find v(vdd) when v(xdut.vddok)=$&hv fall=1 td=6.6u
meas tran iq_a avg i(vmid) from=6.35u to=6.45u
let tau_entry_ns = tau_entry_s*1e9
let tau_exit_ns = tau_exit_s*1e9
let exit_after_plv_ns = exit_after_plv_s*1e9
let tau_exit_late_ns = tau_exit_late_s*1e9
let iq_ua = -iq_a*1e6

* HIGHEST OUTPUT WITHOUT VDD
let novdd = (v(vdd) lt 0.5) & (time lt 9.0u)
let top = v(pgs)
let top = top + (v(pgw) - top)*(v(pgw) gt top)
let top = top + (v(ppw) - top)*(v(ppw) gt top)
let top = top + (v(len) - top)*(v(len) gt top)
let top = top + (v(rew) - top)*(v(rew) gt top)
let powerup_glitch_v = vecmax(top*novdd)
let rew_powerup_v = vecmax(v(rew)*(time lt 2.5u))

* LEVELS AT THE SAMPLE TIMES
let half = 0.5*v(vmid)
let inprog = ((time gt 2.0u) & (time lt 2.55u)) | ((time gt 3.05u) & (time lt 4.15u))
let inprog = inprog | ((time gt 4.85u) & (time lt 5.65u)) | ((time gt 6.55u) & (time lt 6.9u))
let inlimit = ((time gt 3.55u) & (time lt 4.1u)) | ((time gt 5.15u) & (time lt 5.6u))
let inpulse = ((time gt 3.75u) & (time lt 3.9u)) | ((time gt 5.2u) & (time lt 5.25u))
let inread = (time gt 6.1u) & (time lt 6.2u)
let wrong = ((v(pgs) gt half) ne inprog) + ((v(pgw) gt half) ne inprog)
let wrong = wrong + ((v(len) gt half) ne inlimit) + ((v(ppw) gt half) ne inpulse)
let wrong = wrong + ((v(rew) gt half) ne inread)
let errors = 0
foreach t 0.8u 2.4u 2.8u 3.13u 3.2u 3.6u 3.8u 4.0u 4.3u 4.5u 5.0u 5.22u 5.4u 5.8u 6.15u 6.3u 6.6u 8.5u
  meas tran w find wrong at=$t
  let errors = errors + w
end

print errors
print tau_entry_ns
print tau_exit_ns
print exit_after_plv_ns
print tau_exit_late_ns
print powerup_glitch_v
print rew_powerup_v
print vdd_good_v
print vdd_bad_v
print iq_ua
.endc
.end
