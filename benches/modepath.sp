adafuse modepath: the pins order the mode, through the mode control and one slice of the array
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
Vfq fq 0 pwl(0 0 0.2u 0 0.5u 1 0.8u 1 1.1u 0 1.5u 0 1.8u 1 2.1u 1 2.4u 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* PINS
* 1.2 V through 1 kOhm with 200 ps edges; (5, 5) is A 0101, C 101 and (10, 3) is A 1010, C 011
Va0 a0s 0 pwl(0 0 1.2u 0 1.2002u {vdd} 1.31u {vdd} 1.3102u 0 1.7u 0 1.7002u {vdd} 1.75u {vdd} 1.7502u 0
+ 2.9u 0 2.9002u {vdd})
Va1 a1s 0 pwl(0 0 1.31u 0 1.3102u {vdd} 1.7u {vdd} 1.7002u 0 1.75u 0 1.7502u {vdd} 2.9u {vdd} 2.9002u 0)
Va2 a2s 0 pwl(0 0 1.2u 0 1.2002u {vdd} 1.31u {vdd} 1.3102u 0 1.7u 0 1.7002u {vdd} 1.75u {vdd} 1.7502u 0
+ 2.9u 0 2.9002u {vdd})
Va3 a3s 0 pwl(0 0 1.31u 0 1.3102u {vdd} 1.7u {vdd} 1.7002u 0 1.75u 0 1.7502u {vdd} 2.9u {vdd} 2.9002u 0)
Vc0 c0s 0 pwl(0 0 1.2u 0 1.2002u {vdd})
Vc1 c1s 0 pwl(0 0 1.31u 0 1.3102u {vdd} 1.7u {vdd} 1.7002u 0 1.75u 0 1.7502u {vdd} 2.9u {vdd} 2.9002u 0)
Vc2 c2s 0 pwl(0 0 1.2u 0 1.2002u {vdd} 1.31u {vdd} 1.3102u 0 1.7u 0 1.7002u {vdd} 1.75u {vdd} 1.7502u 0
+ 2.9u 0 2.9002u {vdd})
Vpgm pgms 0 pwl(0 0 1.3u 0 1.3002u {vdd} 2.7u {vdd} 2.7002u 0 2.905u 0 2.9052u {vdd} 3.3u {vdd} 3.3002u 0)
Vpe pes 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.0u {vdd} 1.0002u 0 1.4u 0 1.4002u {vdd} 2.6u {vdd} 2.6002u 0
+ 3.0u 0 3.0002u {vdd} 3.2u {vdd} 3.2002u 0)
Vpp pps 0 pwl(0 0 0.3u 0 0.3002u {vdd} 1.0u {vdd} 1.0002u 0 1.9u 0 1.9002u {vdd} 2.0u {vdd} 2.0002u 0)
Ra0 a0s a0 1k
Ra1 a1s a1 1k
Ra2 a2s a2 1k
Ra3 a3s a3 1k
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rpgm pgms pgm 1k
Rpe pes pe 1k
Rpp pps pp 1k

.include benches/mode_slice.inc

.control
save nointernals
tran 0.1n 3.4u 0 5n uic
write stress.raw

* LEVELS AT THE SAMPLE TIMES
* one line of the table a node, as benches/mode_levels.inc reads it
compose ts values 0.65u 1.35u 1.45u 1.95u 2.65u 3.1u 3.35u
compose e_wl5   values 1 1 1 0 1 1 1
compose e_wl10  values 1 1 1 1 1 1 1
compose e_bl5   values 0 0 0 1 0 0 0
compose e_bl3   values 0 0 0 0 0 0 0
compose e_sl5   values 0 1 1 0 0 1 0
compose e_sl3   values 0 1 1 1 0 1 0
compose e_giso5 values 0 0 1 1 0 1 0
compose e_giso10 values 0 0 0 0 0 0 0
compose e_pw5   values 0 0 1 1 0 1 0

* LOWEST WORD LINE OF THE UNSELECTED ROW AGAINST VPP, PGM LOW
let wl_drop = v(vpp) - v(xr10.wl)
meas tran wl10_drop_v max wl_drop from=0.1u to=1.25u
print wl10_drop_v
.endc
.include benches/mode_levels.inc
.end
