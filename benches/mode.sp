adafuse mode: mode order and power-on of af_mode
.option trtol=1
.param vmp={vpp_prog*vmid_ratio}

* SUPPLIES
* VMID at the read level, at VPP/2 while the program supply is up; VDD 1 us behind VMID at power-up
Vmid vmid 0 pwl(0 0 0.5u {vread} 3.3u {vread} 3.5u {vmp} 4.0u {vmp} 4.1u {vread}
+ 5.0u {vread} 5.1u {vmp} 5.45u {vmp} 5.55u {vread} 9.0u {vread} 9.5u 0)
Vvdd vdd 0 pwl(0 0 1.0u 0 2.0u {vdd} 6.7u {vdd} 8.7u 0)

* INPUTS
* logic patterns, scaled to the VMID level of the moment and fed through 1 kOhm with 1 ns edges;
* the pins sit at VMID while VDD is absent, as stuck input shifters would
Vlpgm lpgm 0 pwl(0 1 2.5u 1 2.501u 0 3.0u 0 3.001u 1 4.5u 1 4.501u 0 4.8u 0 4.801u 1 5.3u 1 5.301u 0
+ 6.5u 0 6.501u 1)
Vlpe lpe 0 pwl(0 1 2.5u 1 2.501u 0 2.6u 0 2.601u 1 2.7u 1 2.701u 0 3.2u 0 3.201u 1 4.3u 1 4.301u 0
+ 4.9u 0 4.901u 1 5.7u 1 5.701u 0 7.9u 0 7.901u 1)
Vlpp lpp 0 pwl(0 1 2.5u 1 2.501u 0 2.75u 0 2.751u 1 2.85u 1 2.851u 0 3.7u 0 3.701u 1 3.9u 1 3.901u 0
+ 5.15u 0 5.151u 1 5.25u 1 5.251u 0 7.9u 0 7.901u 1)
Vlre lre 0 pwl(0 1 2.5u 1 2.501u 0 4.6u 0 4.601u 1 4.65u 1 4.651u 0 6.1u 0 6.101u 1 6.2u 1 6.201u 0
+ 7.9u 0 7.901u 1)
Vlplv lplv 0 pwl(0 0 2.75u 0 2.751u 1 2.85u 1 2.851u 0 3.5u 0 3.501u 1 4.1u 1 4.101u 0 5.1u 0 5.101u 1
+ 5.6u 1 5.601u 0)
Bpgm pgms 0 v = v(vmid)*v(lpgm)
Rpgm pgms pgm 1k
Bpe pes 0 v = v(vmid)*v(lpe)
Rpe pes pe 1k
Bpp pps 0 v = v(vmid)*v(lpp)
Rpp pps pp 1k
Bre res 0 v = v(vmid)*v(lre)
Rre res re 1k
Bplv plvs 0 v = v(vmid)*v(lplv)
Rplv plvs plv 1k
* RL, af_vppdet's read hold, taken as low exactly while PLV is high
Brl rls 0 v = v(vmid)*(1 - v(lplv))
Rrl rls rl 1k

XDUT pgm pe pp re plv rl vdd pgs pgw ppw len rew hold holdb vmid 0 af_mode

* LOADS
* PGS 8 source-line drivers; PGW 16 row drivers, 24 program selects and the column decoder;
* PPW 8 source-line drivers; HOLD and HOLDB seven address latches; LEN and REW a gate or two
Cpgs pgs 0 40f
Cpgw pgw 0 300f
Cppw ppw 0 40f
Chold hold 0 60f
Choldb holdb 0 60f
Clen len 0 20f
Crew rew 0 20f

.control
set num_threads=1
tran 0.1n 9.6u 0 2n uic

* TIMING
meas tran vmid_read find v(vmid) at=2.9u
let hv = vmid_read/2
meas tran tau_exit_s trig v(pgw) val=$&hv fall=1 td=4.2u targ v(pgs) val=$&hv fall=1 td=4.2u
meas tran tau_drop_s trig v(pgw) val=$&hv fall=1 td=5.2u targ v(pgs) val=$&hv fall=1 td=5.2u
meas tran hold_after_pgm_s trig v(pgm) val=$&hv rise=1 td=2.9u targ v(hold) val=$&hv rise=1 td=2.9u
meas tran vdd_good_v find v(vdd) when v(xdut.vddok)=$&hv rise=1
meas tran vdd_bad_v find v(vdd) when v(xdut.vddok)=$&hv fall=1 td=6.6u
meas tran iq_a avg i(vmid) from=6.35u to=6.45u
let tau_exit_ns = tau_exit_s*1e9
let tau_drop_ns = tau_drop_s*1e9
let hold_after_pgm_ns = hold_after_pgm_s*1e9
let iq_ua = -iq_a*1e6

* HIGHEST OUTPUT WITHOUT VDD
let novdd = (v(vdd) lt 0.5) & (time lt 9.0u)
let top = v(pgs)
let top = top + (v(pgw) - top)*(v(pgw) gt top)
let top = top + (v(ppw) - top)*(v(ppw) gt top)
let top = top + (v(len) - top)*(v(len) gt top)
let top = top + (v(rew) - top)*(v(rew) gt top)
let powerup_glitch_v = vecmax(top*novdd)
* HOLD only follows VMID up through the subthreshold ramp; the latches are open again once VDDOK is defined
let hold_powerup_v = vecmax(v(hold)*novdd)

* LEVELS AT THE SAMPLE TIMES
* expected PGS PGW LEN PPW REW HOLD: power-up with every pin high once VDD is good; PE alone;
* PLV and PP without PGM; entry, VPP up, pulse, VPP down, PE low, read; entry, pulse, PGM
* dropped at program level, PE left high; read; PGM alone; VDD gone
compose ts values 0.8u 2.4u 2.65u 2.8u 3.1u 3.4u 3.6u 3.8u 4.0u 4.2u 4.4u 4.62u
+ 5.0u 5.2u 5.4u 5.65u 6.15u 6.6u 8.5u
compose e_pgs  values 0 1 0 0 1 1 1 1 1 1 0 0 1 1 0 0 0 1 0
compose e_pgw  values 0 1 0 0 0 1 1 1 1 1 0 0 1 1 0 0 0 0 0
compose e_len  values 0 0 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0
compose e_ppw  values 0 0 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0
compose e_rew  values 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0
compose e_hold values 0 1 0 0 1 1 1 1 1 1 1 0 1 1 0 0 0 1 0
let half = 0.5*v(vmid)
let errors = 0
let k = 0
while k lt length(ts)
  let tk = ts[k]
  meas tran vh find half at=$&tk
  meas tran v1 find v(pgs) at=$&tk
  meas tran v2 find v(pgw) at=$&tk
  meas tran v3 find v(len) at=$&tk
  meas tran v4 find v(ppw) at=$&tk
  meas tran v5 find v(rew) at=$&tk
  meas tran v6 find v(hold) at=$&tk
  let w = ((v1 gt vh) ne e_pgs[k]) + ((v2 gt vh) ne e_pgw[k]) + ((v3 gt vh) ne e_len[k])
  let w = w + ((v4 gt vh) ne e_ppw[k]) + ((v5 gt vh) ne e_rew[k]) + ((v6 gt vh) ne e_hold[k])
  if w gt 0
    echo wrong level at $&tk s
  end
  let errors = errors + w
  let k = k + 1
end

print errors
print tau_exit_ns
print tau_drop_ns
print hold_after_pgm_ns
print powerup_glitch_v
print hold_powerup_v
print vdd_good_v
print vdd_bad_v
print iq_ua
.endc
.end
