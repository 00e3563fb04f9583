adafuse read_stress: the macro reads every row back to back after program exit
* The whole macro at the read level with the program pattern of the macro bench
* (bit (r, r mod 8) programmed at 300 ohm, the rest intact), reading rows 0..15 back
* to back: RE high 30 ns every 60 ns, the address changing while RE is low. Pins
* from 1.2 V sources through 1 kOhm with 200 ps edges. Every node is written to
* stress.raw; the post script prints intact_ox_max_v, the largest oxide voltage of
* any intact antifuse, with the bit and time. The deck prints read_errors (bits read
* wrong at each read's end), so that the oxide figure comes from a working read.
* KLU: 1.7 times faster than the default solver on the whole macro (60 ns of the access deck)
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1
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
Vpp vpp 0 pwl(0 0 50n {vread})
Vmid vmid 0 pwl(0 0 50n {vread})
Biref 0 iref I = 10u*v(pwr)
Va0 a0s 0 pwl(0 0 210.0n 0 210.2n 0 270.0n 0 270.2n {vdd} 330.0n {vdd} 330.2n 0 390.0n 0 390.2n {vdd} 450.0n {vdd} 450.2n 0 510.0n 0 510.2n {vdd} 570.0n {vdd} 570.2n 0 630.0n 0 630.2n {vdd} 690.0n {vdd} 690.2n 0 750.0n 0 750.2n {vdd} 810.0n {vdd} 810.2n 0 870.0n 0 870.2n {vdd} 930.0n {vdd} 930.2n 0 990.0n 0 990.2n {vdd} 1050.0n {vdd} 1050.2n 0 1110.0n 0 1110.2n {vdd})
Ra0 a0s a0 1k
Va1 a1s 0 pwl(0 0 210.0n 0 210.2n 0 270.0n 0 270.2n 0 330.0n 0 330.2n {vdd} 390.0n {vdd} 390.2n {vdd} 450.0n {vdd} 450.2n 0 510.0n 0 510.2n 0 570.0n 0 570.2n {vdd} 630.0n {vdd} 630.2n {vdd} 690.0n {vdd} 690.2n 0 750.0n 0 750.2n 0 810.0n 0 810.2n {vdd} 870.0n {vdd} 870.2n {vdd} 930.0n {vdd} 930.2n 0 990.0n 0 990.2n 0 1050.0n 0 1050.2n {vdd} 1110.0n {vdd} 1110.2n {vdd})
Ra1 a1s a1 1k
Va2 a2s 0 pwl(0 0 210.0n 0 210.2n 0 270.0n 0 270.2n 0 330.0n 0 330.2n 0 390.0n 0 390.2n 0 450.0n 0 450.2n {vdd} 510.0n {vdd} 510.2n {vdd} 570.0n {vdd} 570.2n {vdd} 630.0n {vdd} 630.2n {vdd} 690.0n {vdd} 690.2n 0 750.0n 0 750.2n 0 810.0n 0 810.2n 0 870.0n 0 870.2n 0 930.0n 0 930.2n {vdd} 990.0n {vdd} 990.2n {vdd} 1050.0n {vdd} 1050.2n {vdd} 1110.0n {vdd} 1110.2n {vdd})
Ra2 a2s a2 1k
Va3 a3s 0 pwl(0 0 210.0n 0 210.2n 0 270.0n 0 270.2n 0 330.0n 0 330.2n 0 390.0n 0 390.2n 0 450.0n 0 450.2n 0 510.0n 0 510.2n 0 570.0n 0 570.2n 0 630.0n 0 630.2n 0 690.0n 0 690.2n {vdd} 750.0n {vdd} 750.2n {vdd} 810.0n {vdd} 810.2n {vdd} 870.0n {vdd} 870.2n {vdd} 930.0n {vdd} 930.2n {vdd} 990.0n {vdd} 990.2n {vdd} 1050.0n {vdd} 1050.2n {vdd} 1110.0n {vdd} 1110.2n {vdd})
Ra3 a3s a3 1k
Vre res 0 pulse(0 {vdd} 220n 200p 200p 30n 60n)
Rre res re 1k
XDUT a0 a1 a2 a3 0 0 0 re 0 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p5_5=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1
.control
tran 50p 1180n 0 2n uic
write stress.raw
let vh = 0.5*v(vdd)[length(time)-1]
let read_errors = 0
let r = 0
while r lt 16
  let ts = r*60n + 249n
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
