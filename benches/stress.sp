adafuse stress: whole macro, a program with mode entry and exit, then one cut by a sequencer reset
.option trtol=1
* KLU: 1.7 times faster than the default solver on the whole macro
.option klu
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc
.include benches/step_guard.inc

* SUPPLIES
* start from 0 V (uic) so that latches take their state in the transient
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrbs vrbs 0 pwl(0 0 50n {vrb})
Rrb vrbs vrb 10
Biref 0 iref I = 10u*v(pwr)

* program supply: 300 ns ramps, 1 ohm
Vfq fq 0 pwl(0 0 0.4u 0 0.7u 1 5.9u 1 6.2u 0 7.3u 0 7.6u 1 7.85u 1 8.15u 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* PINS
* Bit (5, 5) takes a 5 us pulse; bit (10, 3) then sees the pins that af_seq gives after a
* reset in its pulse: PP and VPP_REQ fall at once, PGM, PE, A and C are held for 500 ns,
* then PE falls, and PGM 100 ns after it.
Va0 a0s 0 pwl(0 0 150n 0 150.2n {vdd} 6600n {vdd} 6600.2n 0)
Ra0 a0s a0 1k
Va2 a2s 0 pwl(0 0 150n 0 150.2n {vdd} 6600n {vdd} 6600.2n 0)
Ra2 a2s a2 1k
Va1 a1s 0 pwl(0 0 7000n 0 7000.2n {vdd} 8550n {vdd} 8550.2n 0)
Ra1 a1s a1 1k
Va3 a3s 0 pwl(0 0 7000n 0 7000.2n {vdd} 8550n {vdd} 8550.2n 0)
Ra3 a3s a3 1k
Vc0 c0s 0 pwl(0 0 150n 0 150.2n {vdd} 6600n {vdd} 6600.2n 0 7000n 0 7000.2n {vdd} 8550n {vdd} 8550.2n 0)
Rc0 c0s c0 1k
Vc2 c2s 0 pwl(0 0 150n 0 150.2n {vdd} 6600n {vdd} 6600.2n 0)
Rc2 c2s c2 1k
Vc1 c1s 0 pwl(0 0 7000n 0 7000.2n {vdd} 8550n {vdd} 8550.2n 0)
Rc1 c1s c1 1k
Vpgm pgms 0 pwl(0 0 200n 0 200.2n {vdd} 6500n {vdd} 6500.2n 0 7100n 0 7100.2n {vdd} 8450n {vdd} 8450.2n 0)
Rpgm pgms pgm 1k
Vpe pes 0 pwl(0 0 300n 0 300.2n {vdd} 6400n {vdd} 6400.2n 0 7200n 0 7200.2n {vdd} 8350n {vdd} 8350.2n 0)
Rpe pes pe 1k
Vpp pps 0 pwl(0 0 800n 0 800.2n {vdd} 5800n {vdd} 5800.2n 0 7700n 0 7700.2n {vdd} 7850n {vdd} 7850.2n 0)
Rpp pps pp 1k

* MACRO
* (r, r mod 8) programmed in every other row, (5, 2) in the selected row; bit (10, 3)
* breaks slowly, so that the reset finds it intact
XDUT a0 a1 a2 a3 c0 c1 c2 0 pgm pe pp do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1 p5_2=1 t10_3=100u

.control
* save no model-internal nodes: nine in ten of the macro's vectors, over 6 GB a run
save nointernals
tran 0.1n 8.7u 0 50n uic
write stress.raw
meas tran tbd when v(xdut.xarr.xr5.xf5.lat)=0.5 rise=1
let xf = v(xdut.xarr.xr5.xb5.x) - v(xdut.xarr.xr5.f5)
meas tran x_minus_f_max_v max xf

* largest time step within 1 ns of breakdown
let n = length(time)
let t1 = time[1,n-1]
let dt = t1 - time[0,n-2]
let near = (t1 ge tbd - 1n) and (t1 le tbd + 1n)
let dt_bd_ps = vecmax(dt*near)*1e12
print dt_bd_ps
.endc
.end
