adafuse read_stress: the macro reads every row back to back after program exit
* The whole macro at the read level with the program pattern of the macro bench
* (bit (r, r mod 8) programmed at 300 ohm, the rest intact), reading rows 0..15 back
* to back: RE high 30 ns every 60 ns, the address changing while RE is low. Pins
* from 1.2 V sources through 1 kOhm with 200 ps edges. Every node is written to
* stress.raw; the post script prints intact_ox_max_v, the largest oxide voltage of
* any intact antifuse, with the bit and time. The deck prints read_errors (bits read
* wrong at each read's end), so that the oxide figure comes from a working read.
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc
Vvdd vdd 0 {vdd}
Vrbs vrbs 0 {vrb}
Rrb vrbs vrb 1
Vpp vpp 0 {vread}
Vmid vmid 0 {vread}
Iref 0 iref 10u
Va0 a0s 0 pwl(0 0 10.0n 0 10.2n 0 70.0n 0 70.2n {vdd} 130.0n {vdd} 130.2n 0 190.0n 0 190.2n {vdd} 250.0n {vdd} 250.2n 0 310.0n 0 310.2n {vdd} 370.0n {vdd} 370.2n 0 430.0n 0 430.2n {vdd} 490.0n {vdd} 490.2n 0 550.0n 0 550.2n {vdd} 610.0n {vdd} 610.2n 0 670.0n 0 670.2n {vdd} 730.0n {vdd} 730.2n 0 790.0n 0 790.2n {vdd} 850.0n {vdd} 850.2n 0 910.0n 0 910.2n {vdd})
Ra0 a0s a0 1k
Va1 a1s 0 pwl(0 0 10.0n 0 10.2n 0 70.0n 0 70.2n 0 130.0n 0 130.2n {vdd} 190.0n {vdd} 190.2n {vdd} 250.0n {vdd} 250.2n 0 310.0n 0 310.2n 0 370.0n 0 370.2n {vdd} 430.0n {vdd} 430.2n {vdd} 490.0n {vdd} 490.2n 0 550.0n 0 550.2n 0 610.0n 0 610.2n {vdd} 670.0n {vdd} 670.2n {vdd} 730.0n {vdd} 730.2n 0 790.0n 0 790.2n 0 850.0n 0 850.2n {vdd} 910.0n {vdd} 910.2n {vdd})
Ra1 a1s a1 1k
Va2 a2s 0 pwl(0 0 10.0n 0 10.2n 0 70.0n 0 70.2n 0 130.0n 0 130.2n 0 190.0n 0 190.2n 0 250.0n 0 250.2n {vdd} 310.0n {vdd} 310.2n {vdd} 370.0n {vdd} 370.2n {vdd} 430.0n {vdd} 430.2n {vdd} 490.0n {vdd} 490.2n 0 550.0n 0 550.2n 0 610.0n 0 610.2n 0 670.0n 0 670.2n 0 730.0n 0 730.2n {vdd} 790.0n {vdd} 790.2n {vdd} 850.0n {vdd} 850.2n {vdd} 910.0n {vdd} 910.2n {vdd})
Ra2 a2s a2 1k
Va3 a3s 0 pwl(0 0 10.0n 0 10.2n 0 70.0n 0 70.2n 0 130.0n 0 130.2n 0 190.0n 0 190.2n 0 250.0n 0 250.2n 0 310.0n 0 310.2n 0 370.0n 0 370.2n 0 430.0n 0 430.2n 0 490.0n 0 490.2n {vdd} 550.0n {vdd} 550.2n {vdd} 610.0n {vdd} 610.2n {vdd} 670.0n {vdd} 670.2n {vdd} 730.0n {vdd} 730.2n {vdd} 790.0n {vdd} 790.2n {vdd} 850.0n {vdd} 850.2n {vdd} 910.0n {vdd} 910.2n {vdd})
Ra3 a3s a3 1k
Vre res 0 pulse(0 {vdd} 20n 200p 200p 30n 60n)
Rre res re 1k
XDUT a0 a1 a2 a3 0 0 0 re 0 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p5_5=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1
.control
tran 50p 980n 0 0.5n
write stress.raw
let vh = 0.5*v(vdd)[0]
let read_errors = 0
let r = 0
while r lt 16
  let ts = r*60n + 49n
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
