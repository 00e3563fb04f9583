adafuse read_stress: program mode entry and exit, then every row read back to back
.option trtol=1
* KLU: 1.7 times faster than the default solver on the whole macro
.option klu
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc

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
* program mode on bit (5, 5) from 200 to 1300 ns, then rows 0 to 15 read every 60 ns
Va0 a0s 0 pwl(0 0 150.0n 0 150.2n {vdd} 1300.0n {vdd} 1300.2n 0 1470.0n 0 1470.2n {vdd} 1530.0n {vdd} 1530.2n 0 1590.0n 0 1590.2n {vdd} 1650.0n {vdd} 1650.2n 0 1710.0n 0 1710.2n {vdd} 1770.0n {vdd} 1770.2n 0 1830.0n 0 1830.2n {vdd} 1890.0n {vdd} 1890.2n 0 1950.0n 0 1950.2n {vdd} 2010.0n {vdd} 2010.2n 0 2070.0n 0 2070.2n {vdd} 2130.0n {vdd} 2130.2n 0 2190.0n 0 2190.2n {vdd} 2250.0n {vdd} 2250.2n 0 2310.0n 0 2310.2n {vdd})
Ra0 a0s a0 1k
Va1 a1s 0 pwl(0 0 1530.0n 0 1530.2n {vdd} 1650.0n {vdd} 1650.2n 0 1770.0n 0 1770.2n {vdd} 1890.0n {vdd} 1890.2n 0 2010.0n 0 2010.2n {vdd} 2130.0n {vdd} 2130.2n 0 2250.0n 0 2250.2n {vdd})
Ra1 a1s a1 1k
Va2 a2s 0 pwl(0 0 150.0n 0 150.2n {vdd} 1300.0n {vdd} 1300.2n 0 1650.0n 0 1650.2n {vdd} 1890.0n {vdd} 1890.2n 0 2130.0n 0 2130.2n {vdd})
Ra2 a2s a2 1k
Va3 a3s 0 pwl(0 0 1890.0n 0 1890.2n {vdd})
Ra3 a3s a3 1k
Vc0 c0s 0 pwl(0 0 150.0n 0 150.2n {vdd} 1300.0n {vdd} 1300.2n 0)
Rc0 c0s c0 1k
Vc2 c2s 0 pwl(0 0 150.0n 0 150.2n {vdd} 1300.0n {vdd} 1300.2n 0)
Rc2 c2s c2 1k
Vpgm pgms 0 pwl(0 0 200.0n 0 200.2n {vdd} 1300.0n {vdd} 1300.2n 0)
Rpgm pgms pgm 1k
Vre res 0 pwl(0 0 1420.0n 0 1420.2n {vdd} 1450.0n {vdd} 1450.2n 0 1480.0n 0 1480.2n {vdd} 1510.0n {vdd} 1510.2n 0 1540.0n 0 1540.2n {vdd} 1570.0n {vdd} 1570.2n 0 1600.0n 0 1600.2n {vdd} 1630.0n {vdd} 1630.2n 0 1660.0n 0 1660.2n {vdd} 1690.0n {vdd} 1690.2n 0 1720.0n 0 1720.2n {vdd} 1750.0n {vdd} 1750.2n 0 1780.0n 0 1780.2n {vdd} 1810.0n {vdd} 1810.2n 0 1840.0n 0 1840.2n {vdd} 1870.0n {vdd} 1870.2n 0 1900.0n 0 1900.2n {vdd} 1930.0n {vdd} 1930.2n 0 1960.0n 0 1960.2n {vdd} 1990.0n {vdd} 1990.2n 0 2020.0n 0 2020.2n {vdd} 2050.0n {vdd} 2050.2n 0 2080.0n 0 2080.2n {vdd} 2110.0n {vdd} 2110.2n 0 2140.0n 0 2140.2n {vdd} 2170.0n {vdd} 2170.2n 0 2200.0n 0 2200.2n {vdd} 2230.0n {vdd} 2230.2n 0 2260.0n 0 2260.2n {vdd} 2290.0n {vdd} 2290.2n 0 2320.0n 0 2320.2n {vdd} 2350.0n {vdd} 2350.2n 0)
Rre res re 1k

* MACRO
* the macro bench's pattern: (r, r mod 8) programmed
XDUT a0 a1 a2 a3 c0 0 c2 re pgm 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p5_5=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1

.control
tran 50p 2400n 0 2n uic
write stress.raw
let vh = 0.5*v(vdd)[length(time)-1]
let read_errors = 0
let r = 0
while r lt 16
  let ts = r*60n + 1449n
  let rm = r
  if rm ge 8
    let rm = r - 8
  end
  foreach c 0 1 2 3 4 5 6 7
    meas tran dv find v(do$c) at=$&ts
    if (dv > vh) ne ($c eq rm)
      let read_errors = read_errors + 1
    end
  end
  let r = r + 1
end
print read_errors
.endc
.end
