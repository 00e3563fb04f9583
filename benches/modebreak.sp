adafuse modebreak: PE and PGM dropped at full VPP, and a VDD dip longer than the supply's fall
.option trtol=1
.include cells/af_row.spice

* SUPPLIES
* The read bias net is vrbias: a node named like the corner parameter vrb is cut by
* ngspice's substitution in lines with parameters.
Vpwr pwr 0 pwl(0 0 50n 1)
Vdip dip 0 pwl(0 0 3.7u 0 3.72u 1 4.3u 1 4.32u 0)
Bvdd vdd 0 V = v(pwr)*({vdd} - ({vdd} - 0.2)*v(dip))
Bvrb vrbs 0 V = {vrb}*v(pwr)
Rrb vrbs vrbias 1
Biref 0 iref I = 10u*v(pwr)

* program supply: 300 ns ramps, 1 ohm
Vfq fq 0 pwl(0 0 0.45u 0 0.75u 1 1.05u 1 1.35u 0 1.85u 0 2.15u 1 2.45u 1 2.75u 0 3.25u 0 3.55u 1
+ 3.72u 1 4.02u 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* PINS
* logic levels times VDD through 1 kOhm with 1 ns edges; (5, 5) is A 0101, C 101. First PE
* falls in the pulse, then PGM; in the third program VDD dips to 0.2 V for 600 ns while the
* host drops PP and VPP_REQ and holds PGM and PE
Vla0 la0 0 pwl(0 0 0.1u 0 0.101u 1)
Vlpgm lpgm 0 pwl(0 0 0.2u 0 0.201u 1 1.5u 1 1.501u 0 1.6u 0 1.601u 1 2.3u 1 2.301u 0 3.0u 0 3.001u 1
+ 4.65u 1 4.651u 0)
Vlpe lpe 0 pwl(0 0 0.35u 0 0.351u 1 0.9u 1 0.901u 0 1.75u 0 1.751u 1 2.4u 1 2.401u 0 3.15u 0 3.151u 1
+ 4.5u 1 4.501u 0)
Vlpp lpp 0 pwl(0 0 0.8u 0 0.801u 1 1.0u 1 1.001u 0 2.2u 0 2.201u 1 2.4u 1 2.401u 0 3.6u 0 3.601u 1
+ 3.7u 1 3.701u 0)
Ba0 a0s 0 V = v(la0)*v(vdd)
Ra0 a0s a0 1k
Ra1 0 a1 1k
Ra2 a0s a2 1k
Ra3 0 a3 1k
Rc0 a0s c0 1k
Rc1 0 c1 1k
Rc2 a0s c2 1k
Bpgm pgms 0 V = v(lpgm)*v(vdd)
Rpgm pgms pgm 1k
Bpe pes 0 V = v(lpe)*v(vdd)
Rpe pes pe 1k
Bpp pps 0 V = v(lpp)*v(vdd)
Rpp pps pp 1k

.include benches/mode_slice.inc

.control
save nointernals
tran 0.1n 4.8u 0 5n uic
write stress.raw
.endc
.end
