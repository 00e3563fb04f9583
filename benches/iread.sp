adafuse iread: read supply current, one row of 1 kOhm bits read back to back
.option trtol=1
* KLU: 1.7 times faster than the default solver on the whole macro
.option klu
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc

* SUPPLIES
* ramp from 0 V with uic, so the latches take their state in the transient
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrb vrb 0 pwl(0 0 50n {vrb})
Vpp vpp 0 pwl(0 0 50n {vread})
Vmid vmid 0 pwl(0 0 50n {vread})
Biref 0 iref I = 10u*v(pwr)

* READS
* one every 50 ns at address 0; reads 3 to 5 are averaged
Vre res 0 pulse(0 {vdd} 220n 200p 200p 25n 50n)
Rre res re 1k
XDUT 0 0 0 0 0 0 0 re 0 0 0 do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ p0_0=1 p0_1=1 p0_2=1 p0_3=1 p0_4=1 p0_5=1 p0_6=1 p0_7=1 rfil=1000

.control
tran 0.1n 470n 0 2n uic
meas tran ipp avg i(vpp) from=320n to=470n
meas tran imid avg i(vmid) from=320n to=470n
meas tran irb avg i(vrb) from=320n to=470n
meas tran idd avg i(vvdd) from=320n to=470n
meas tran d0 find v(do0) at=465n

* read supply and read bias together; the 10 uA reference and the 1.2 V side apart
let iread_ua = -(ipp + imid + irb)*1e6
let idd_ua = -idd*1e6
print iread_ua
print idd_ua
print d0
.endc
.end
