adafuse stress: whole macro, one program with mode entry and exit, breakdown included
* The whole macro (af_macro), pins driven from 1.2 V sources through 1 kOhm with
* 200 ps edges. Bit (5, 5) is programmed by one pulse long enough to break it at every
* corner (5 us); bits already programmed: (r, r mod 8) of every other row (among them
* (13, 5) in the selected column) and (5, 2) in the selected row (plan R2, R4, R10).
* Mode entry and exit in the sequencer's order: address, PGM, VPP ramp (300 ns),
* PP, VPP back to the read level, PGM low, address cleared.
* Every node is written to stress.raw; the post script (scripts/stress.py) reads this
* netlist and that file for every hv device's four terminals and every antifuse's
* oxide, and prints hv_max_v, unsel_ox_max_v and fwd_max_v with the worst device,
* pair and time. The deck prints tbd (breakdown time) and x_minus_f_max_v, the largest
* X - F of the selected bit (R4). The time step around breakdown is not printed yet.
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1
.param tpp=0.8u tppw=5u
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
Vfq fq 0 pwl(0 0 0.4u 0 0.7u 1 {tpp+tppw+0.1u} 1 {tpp+tppw+0.4u} 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1
Va0 a0s 0 pwl(0 0 150n 0 150.2n {vdd} {tpp+tppw+0.8u} {vdd} {tpp+tppw+0.8002u} 0)
Ra0 a0s a0 1k
Va2 a2s 0 pwl(0 0 150n 0 150.2n {vdd} {tpp+tppw+0.8u} {vdd} {tpp+tppw+0.8002u} 0)
Ra2 a2s a2 1k
Vc0 c0s 0 pwl(0 0 150n 0 150.2n {vdd} {tpp+tppw+0.8u} {vdd} {tpp+tppw+0.8002u} 0)
Rc0 c0s c0 1k
Vc2 c2s 0 pwl(0 0 150n 0 150.2n {vdd} {tpp+tppw+0.8u} {vdd} {tpp+tppw+0.8002u} 0)
Rc2 c2s c2 1k
Vpgm pgms 0 pwl(0 0 200n 0 200.2n {vdd} {tpp+tppw+0.6u} {vdd} {tpp+tppw+0.6002u} 0)
Rpgm pgms pgm 1k
Vpp ppsrc 0 pwl(0 0 {tpp} 0 {tpp+0.2n} {vdd} {tpp+tppw} {vdd} {tpp+tppw+0.2n} 0)
Rpp ppsrc pp 1k
XDUT a0 0 a2 0 c0 0 c2 0 pgm pp do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1 p5_2=1
.control
tran 0.1n 7u 0 50n uic
write stress.raw
meas tran tbd when v(xdut.xarr.xr5.xf5.lat)=0.5 rise=1
let xf = v(xdut.xarr.xr5.xb5.x) - v(xdut.xarr.xr5.f5)
meas tran x_minus_f_max_v max xf
.endc
.end
