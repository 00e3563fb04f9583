adafuse modebreak: PE and then PGM dropped at full VPP, against the protocol
* Cases in order: a program entry on (5, 5) with PE dropped in the pulse at full VPP, exit; a
* second entry with PGM dropped in the pulse at full VPP, PE and PP a little later.
.option trtol=1
.include cells/af_row.spice

* SUPPLIES
* The read bias net is vrbias: a node named like the corner parameter vrb is cut by
* ngspice's substitution in lines with parameters.
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrbs vrbs 0 pwl(0 0 50n {vrb})
Rrb vrbs vrbias 1
Biref 0 iref I = 10u*v(pwr)

* program supply: 300 ns ramps, 1 ohm
Vfq fq 0 pwl(0 0 0.45u 0 0.75u 1 1.05u 1 1.35u 0 1.85u 0 2.15u 1 2.45u 1 2.75u 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* PINS
* 1.2 V through 1 kOhm with 200 ps edges; (5, 5) is A 0101, C 101
Va0 a0s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Va2 a2s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Vc0 c0s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Vc2 c2s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Vpgm pgms 0 pwl(0 0 0.2u 0 0.2002u {vdd} 1.5u {vdd} 1.5002u 0 1.6u 0 1.6002u {vdd} 2.3u {vdd} 2.3002u 0)
Vpe pes 0 pwl(0 0 0.35u 0 0.3502u {vdd} 0.9u {vdd} 0.9002u 0 1.75u 0 1.7502u {vdd} 2.4u {vdd} 2.4002u 0)
Vpp pps 0 pwl(0 0 0.8u 0 0.8002u {vdd} 1.0u {vdd} 1.0002u 0 2.2u 0 2.2002u {vdd} 2.4u {vdd} 2.4002u 0)
Ra0 a0s a0 1k
Ra1 0 a1 1k
Ra2 a2s a2 1k
Ra3 0 a3 1k
Rc0 c0s c0 1k
Rc1 0 c1 1k
Rc2 c2s c2 1k
Rpgm pgms pgm 1k
Rpe pes pe 1k
Rpp pps pp 1k

.include benches/mode_slice.inc

.control
save nointernals
tran 0.1n 2.9u 0 5n uic
write stress.raw
.endc
.end
