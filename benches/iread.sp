adafuse iread: read supply current, one row of eight bits at 1 kOhm read back to back
* The whole macro at the read level, row 0 programmed with every filament at 1 kOhm,
* read continuously: RE pulses every 50 ns (25 ns high) at address 0, from a 1.2 V
* source through 1 kOhm with 200 ps edges. Averaged over reads 3 to 8.
* Figure: iread_ua, the current from VPP, VMID and VRB together (the read supply and
* the read bias); iref_ua is the 10 uA reference, printed apart; idd_ua the 1.2 V side.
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
Vrb vrb 0 pwl(0 0 50n {vrb})
Vpp vpp 0 pwl(0 0 50n {vread})
Vmid vmid 0 pwl(0 0 50n {vread})
Biref 0 iref I = 10u*v(pwr)
Vre res 0 pulse(0 {vdd} 220n 200p 200p 25n 50n)
Rre res re 1k
XDUT 0 0 0 0 0 0 0 re 0 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p0_1=1 p0_2=1 p0_3=1 p0_4=1 p0_5=1 p0_6=1 p0_7=1 rfil=1000
.control
tran 0.1n 620n 0 2n uic
meas tran ipp avg i(vpp) from=320n to=620n
meas tran imid avg i(vmid) from=320n to=620n
meas tran irb avg i(vrb) from=320n to=620n
meas tran idd avg i(vvdd) from=320n to=620n
meas tran d0 find v(do0) at=615n
let iread_ua = -(ipp + imid + irb)*1e6
let idd_ua = -idd*1e6
let iref_ua = 10
print iread_ua
print idd_ua
print d0
.endc
.end
