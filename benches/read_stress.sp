adafuse read_stress: program mode entry and exit, then four rows read back to back
.option trtol=1
* KLU: 1.7 times faster than the default solver on the whole macro
.option klu
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc
.include benches/step_guard.inc

* SUPPLIES
* start from 0 V (uic): the power-up is judged too
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrbs vrbs 0 pwl(0 0 50n {vrb})
Rrb vrbs vrb 10
Biref 0 iref I = 10u*v(pwr)

* program supply up and down with no pulse, so that the reads follow a program exit
Vfq fq 0 pwl(0 0 0.4u 0 0.7u 1 0.8u 1 1.1u 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* PINS
* program mode on bit (5, 5) from 200 to 1300 ns (PE from 300 to 1200 ns), then rows 0, 5, 10 and 15 read every
* 60 ns: each read stresses its row alike, and these four turn every address line over
Va0 a0s 0 pwl(0 0 150n 0 150.2n {vdd} 1350n {vdd} 1350.2n 0 1470n 0 1470.2n {vdd} 1530n {vdd} 1530.2n 0 1590n 0 1590.2n {vdd})
Ra0 a0s a0 1k
Va1 a1s 0 pwl(0 0 1530n 0 1530.2n {vdd})
Ra1 a1s a1 1k
Va2 a2s 0 pwl(0 0 150n 0 150.2n {vdd} 1350n {vdd} 1350.2n 0 1470n 0 1470.2n {vdd} 1530n {vdd} 1530.2n 0 1590n 0 1590.2n {vdd})
Ra2 a2s a2 1k
Va3 a3s 0 pwl(0 0 1530n 0 1530.2n {vdd})
Ra3 a3s a3 1k
Vc0 c0s 0 pwl(0 0 150.0n 0 150.2n {vdd} 1350.0n {vdd} 1350.2n 0)
Rc0 c0s c0 1k
Vc2 c2s 0 pwl(0 0 150.0n 0 150.2n {vdd} 1350.0n {vdd} 1350.2n 0)
Rc2 c2s c2 1k
Vpgm pgms 0 pwl(0 0 200.0n 0 200.2n {vdd} 1300.0n {vdd} 1300.2n 0)
Rpgm pgms pgm 1k
Vpe pes 0 pwl(0 0 300.0n 0 300.2n {vdd} 1200.0n {vdd} 1200.2n 0)
Rpe pes pe 1k
Vre res 0 pwl(0 0 1420n 0 1420.2n {vdd} 1450n {vdd} 1450.2n 0 1480n 0 1480.2n {vdd} 1510n {vdd} 1510.2n 0 1540n 0 1540.2n {vdd} 1570n {vdd} 1570.2n 0 1600n 0 1600.2n {vdd} 1630n {vdd} 1630.2n 0)
Rre res re 1k

* MACRO
* the macro bench's pattern: (r, r mod 8) programmed
XDUT a0 a1 a2 a3 c0 0 c2 re pgm pe 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p5_5=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1

.control
* save no model-internal nodes: nine in ten of the macro's vectors, over 6 GB a run
save nointernals
tran 50p 1660n 0 2n uic
write stress.raw
let vh = 0.5*v(vdd)[length(time)-1]
let read_errors = 0
let k = 0
foreach r 0 5 10 15
  let ts = k*60n + 1449n
  let rm = $r
  if rm ge 8
    let rm = $r - 8
  end
  foreach c 0 1 2 3 4 5 6 7
    meas tran dv find v(do$c) at=$&ts
    if (dv > vh) ne ($c eq rm)
      let read_errors = read_errors + 1
    end
  end
  let k = k + 1
end
print read_errors
.endc
.end
