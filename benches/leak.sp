adafuse leak: powered-down macro, current from every supply
* The whole macro in power-down: RE, PGM, PP and the address low, VPP = VMID = vread,
* VRB and VDD on, and the reference IREF off (the macro draws its bias only from IREF,
* which the user turns off in power-down). Bits (r, r mod 8) programmed, the others
* intact. Taken from a transient after 400 ns, once every latch has settled (a failed
* operating point would leave latches metastable).
* Figures: ioff_ua (VPP + VMID + VRB + VDD), and each supply's share.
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
XDUT 0 0 0 0 0 0 0 0 0 0 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p1_1=1 p2_2=1 p3_3=1 p4_4=1 p5_5=1 p6_6=1 p7_7=1 p8_0=1 p9_1=1 p10_2=1 p11_3=1
+ p12_4=1 p13_5=1 p14_6=1 p15_7=1
* IREF off: the pin left to its own diode (no current into it)
Riref iref 0 100meg
.control
tran 0.1n 500n 0 2n uic
meas tran ipp avg i(vpp) from=400n to=500n
meas tran imid avg i(vmid) from=400n to=500n
meas tran irb avg i(vrb) from=400n to=500n
meas tran idd avg i(vvdd) from=400n to=500n
let ioff_ua = -(ipp + imid + irb + idd)*1e6
let ivpp_ua = -ipp*1e6
let ivmid_ua = -imid*1e6
let ivrb_ua = -irb*1e6
let ivdd_ua = -idd*1e6
print ioff_ua
print ivpp_ua
print ivmid_ua
print ivrb_ua
print ivdd_ua
.endc
.end
