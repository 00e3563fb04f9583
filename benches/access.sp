adafuse access: read access, RE to valid data into one 1.2 V stdcell load, both data
* The whole macro at the read level. Row 10 holds 0x5A and row 5 holds 0xA5 (bits
* programmed at 300 ohm), so that reading row 10, then row 5, turns every DO over, four
* each way. Pins from 1.2 V sources through 1 kOhm, 200 ps edges; each DO loads one
* sg13g2_inv_1 input. The address is set 20 ns before RE rises.
* Figure: t_access_ns, from RE (pin, half of VDD) to the last DO crossing half of VDD
* in the second read; a DO that ends the read wrong counts as never valid (1000 ns).
* Stage delays of the second read: t_in_ns (RE pin to RE at VMID level),
* t_win_ns (to the sense window of row 5), t_sense_ns (to the last sense output of row 5
* settling), t_out_ns (last DO after the last sense output).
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
* A = 10 (A1, A3) until 280 ns, then A = 5 (A0, A2)
Va0 a0s 0 pwl(0 0 280n 0 280.2n {vdd})
Ra0 a0s a0 1k
Va1 a1s 0 pwl(0 0 50n {vdd} 280n {vdd} 280.2n 0)
Ra1 a1s a1 1k
Va2 a2s 0 pwl(0 0 280n 0 280.2n {vdd})
Ra2 a2s a2 1k
Va3 a3s 0 pwl(0 0 50n {vdd} 280n {vdd} 280.2n 0)
Ra3 a3s a3 1k
* RE: first read 220..260 ns, second read 300..360 ns (after the 50 ns power-up)
Vre res 0 pwl(0 0 220n 0 220.2n {vdd} 260n {vdd} 260.2n 0 300n 0 300.2n {vdd} 360n {vdd} 360.2n 0)
Rre res re 1k
XDUT a0 a1 a2 a3 0 0 0 re 0 0 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p10_1=1 p10_3=1 p10_4=1 p10_6=1 p5_0=1 p5_2=1 p5_5=1 p5_7=1
.control
tran 20p 370n 0 0.5n uic
let vh = 0.5*v(vdd)[length(time)-1]
let vm = 0.5*v(vmid)[length(time)-1]
meas tran tre when v(re)=$&vh rise=1 td=295n
meas tran tin when v(xdut.re_m)=$&vm rise=1 td=295n
meas tran twin when v(xdut.sen)=$&vm rise=1 td=295n
let t_access_ns = 0
let t_sense_end = 0
let tlast = 0
let wrong = 0
foreach c 0 1 2 3 4 5 6 7
  let want = 0
  if $c eq 0
    let want = 1
  end
  if $c eq 2
    let want = 1
  end
  if $c eq 5
    let want = 1
  end
  if $c eq 7
    let want = 1
  end
  meas tran tdo when v(do$c)=$&vh cross=last
  meas tran dend find v(do$c) at=359n
  meas tran tsn when v(xdut.d5_$c)=$&vm cross=last
  if tdo > tlast
    let tlast = tdo
  end
  if tsn > t_sense_end
    let t_sense_end = tsn
  end
  if (dend > vh) ne want
    let wrong = wrong + 1
  end
end
let t_access_ns = (tlast - tre)*1e9
if wrong > 0
  let t_access_ns = 1000
end
let t_in_ns = (tin - tre)*1e9
let t_win_ns = (twin - tin)*1e9
let t_sense_ns = (t_sense_end - twin)*1e9
let t_out_ns = (tlast - t_sense_end)*1e9
print t_access_ns
print wrong
print t_in_ns
print t_win_ns
print t_sense_ns
print t_out_ns
.endc
.end
