adafuse filament: one intact and one programmed filament at the corner's temperature
.option trtol=1

* INTACT
Vox_i fi 0 {vpp_prog}
XFI fi 0 af_filament prog=0 rfil=300 ileak=0
Vox_r fr 0 {vread}
XFR fr 0 af_filament prog=0 rfil=300 ileak=0
Vox_l fl 0 {vread}
XFL fl 0 af_filament prog=0 rfil=300 ileak=100n

* PROGRAMMED
Ik 0 fk 10u
XFK fk 0 af_filament prog=1 rfil=300 ileak=0
Im 0 fm 1m
XFM fm 0 af_filament prog=1 rfil=300 ileak=0

.control
tran 10p 5n 0 0.1n uic
let nl = length(time) - 1
let intact_read_na = abs(i(vox_r)[nl])*1e9
let intact_prog_na = abs(i(vox_i)[nl])*1e9
let intact_na = max(intact_read_na, intact_prog_na)
let leak_extra_na = abs(i(vox_l)[nl])*1e9 - intact_read_na
let knee_v = v(fk)[nl] - 10u*300
let v_1ma = v(fm)[nl]
print intact_na
print leak_extra_na
print knee_v
print v_1ma
.endc
.end
