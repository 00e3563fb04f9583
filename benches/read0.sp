adafuse read0: a row of eight intact bits, each with 100 nA extra leakage
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1
.include cells/af_row.spice
* power-up: supplies ramp from 0 over 50 ns and the run starts from 0 V (uic)
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vpp vpp 0 pwl(0 0 50n {vread})
Vmid vmid 0 pwl(0 0 50n {vread})
Vrb vrb 0 pwl(0 0 50n {vrb})
Biref 0 iref I = 10u*v(pwr)
Vpgm pgmd 0 0
Rpgm pgmd pgm 1k
Vpp_ ppd 0 0
Rpp_ ppd pp 1k
Vk kd 0 0
Rk kd k 1k
Vsel seld 0 pwl(0 0 50n {vread})
Rsel seld sel 1k
Vre red 0 pulse(0 {vread} 205n 200p 200p 60n 400n)
Rre red re 1k
XRC re sen lat pbs vrb iref vmid 0 af_rdctl
XL vgl iref pbs pgm vpp vmid vrb 0 af_limiter
* the shifters' read hold
XDET plv rl vpp vmid vrb 0 af_vppdet
XROW sel pgm sen bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7
+ d0 d1 d2 d3 d4 d5 d6 d7 vgl pbs rl vpp vmid vrb 0 af_row
+ ileak=100n
* COLUMNS
* SL tied low by af_sldrv; BL from the column path as in the array (select, shifter, driver) and its wire
XSD0 sl0 k pgm pp vmid vrb 0 af_sldrv
XSD1 sl1 k pgm pp vmid vrb 0 af_sldrv
XSD2 sl2 k pgm pp vmid vrb 0 af_sldrv
XSD3 sl3 k pgm pp vmid vrb 0 af_sldrv
XSD4 sl4 k pgm pp vmid vrb 0 af_sldrv
XSD5 sl5 k pgm pp vmid vrb 0 af_sldrv
XSD6 sl6 k pgm pp vmid vrb 0 af_sldrv
XSD7 sl7 k pgm pp vmid vrb 0 af_sldrv
XCA0 k pgm con0 coff0 conb0 vmid 0 af_pgsel
XCS0 con0 coff0 conh0 conhb0 rl vpp vmid vrb 0 af_vppshift
XBD0 conhb0 bl0 vpp vmid 0 af_bldrv
CBL0 bl0 0 25f
CSL0 sl0 0 25f
XCA1 k pgm con1 coff1 conb1 vmid 0 af_pgsel
XCS1 con1 coff1 conh1 conhb1 rl vpp vmid vrb 0 af_vppshift
XBD1 conhb1 bl1 vpp vmid 0 af_bldrv
CBL1 bl1 0 25f
CSL1 sl1 0 25f
XCA2 k pgm con2 coff2 conb2 vmid 0 af_pgsel
XCS2 con2 coff2 conh2 conhb2 rl vpp vmid vrb 0 af_vppshift
XBD2 conhb2 bl2 vpp vmid 0 af_bldrv
CBL2 bl2 0 25f
CSL2 sl2 0 25f
XCA3 k pgm con3 coff3 conb3 vmid 0 af_pgsel
XCS3 con3 coff3 conh3 conhb3 rl vpp vmid vrb 0 af_vppshift
XBD3 conhb3 bl3 vpp vmid 0 af_bldrv
CBL3 bl3 0 25f
CSL3 sl3 0 25f
XCA4 k pgm con4 coff4 conb4 vmid 0 af_pgsel
XCS4 con4 coff4 conh4 conhb4 rl vpp vmid vrb 0 af_vppshift
XBD4 conhb4 bl4 vpp vmid 0 af_bldrv
CBL4 bl4 0 25f
CSL4 sl4 0 25f
XCA5 k pgm con5 coff5 conb5 vmid 0 af_pgsel
XCS5 con5 coff5 conh5 conhb5 rl vpp vmid vrb 0 af_vppshift
XBD5 conhb5 bl5 vpp vmid 0 af_bldrv
CBL5 bl5 0 25f
CSL5 sl5 0 25f
XCA6 k pgm con6 coff6 conb6 vmid 0 af_pgsel
XCS6 con6 coff6 conh6 conhb6 rl vpp vmid vrb 0 af_vppshift
XBD6 conhb6 bl6 vpp vmid 0 af_bldrv
CBL6 bl6 0 25f
CSL6 sl6 0 25f
XCA7 k pgm con7 coff7 conb7 vmid 0 af_pgsel
XCS7 con7 coff7 conh7 conhb7 rl vpp vmid vrb 0 af_vppshift
XBD7 conhb7 bl7 vpp vmid 0 af_bldrv
CBL7 bl7 0 25f
CSL7 sl7 0 25f
* next stage: one column multiplexer a column, this row as its row 0, the other inputs parked high
XM0 d0 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q0 qb0 vmid 0 af_colmux
XM1 d1 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q1 qb1 vmid 0 af_colmux
XM2 d2 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q2 qb2 vmid 0 af_colmux
XM3 d3 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q3 qb3 vmid 0 af_colmux
XM4 d4 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q4 qb4 vmid 0 af_colmux
XM5 d5 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q5 qb5 vmid 0 af_colmux
XM6 d6 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q6 qb6 vmid 0 af_colmux
XM7 d7 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lat q7 qb7 vmid 0 af_colmux
* output level shifters to the DO pins, one kit stdcell input on each
XO0 q0 do0 vmid vdd 0 af_outshift
XO1 q1 do1 vmid vdd 0 af_outshift
XO2 q2 do2 vmid vdd 0 af_outshift
XO3 q3 do3 vmid vdd 0 af_outshift
XO4 q4 do4 vmid vdd 0 af_outshift
XO5 q5 do5 vmid vdd 0 af_outshift
XO6 q6 do6 vmid vdd 0 af_outshift
XO7 q7 do7 vmid vdd 0 af_outshift
.include benches/do_load.inc
* TRIP
* one sense inverter, disabled and not parked, its input ramped slowly before the read
* (a DC sweep of the whole deck at zero supplies took minutes at -40 C)
Vts ts 0 pwl(0 0 60n 0.3 200n 1.8)
XTRIP ts tout vmid 0 vmid vmid vmid 0 af_sense
.control
tran 20p 280n 0 1n uic
let vh = v(vmid)[length(time)-1]/2
meas tran t_trip when v(tout)=$&vh fall=1 td=60n
meas tran trip_v find v(ts) at=$&t_trip
meas tran tlat when v(lat)=$&vh fall=1 td=200n
let tq = tlat + 2n
let vhd = v(vdd)[length(time)-1]/2
let errors = 0
let s_worst_v = 10
let f_max_v = 0
foreach c 0 1 2 3 4 5 6 7
  meas tran qv find v(do$c) at=$&tq
  meas tran sv find v(xrow.s$c) at=$&tlat
  meas tran fv max v(xrow.f$c) from=205n to=$&tq
  if qv > vhd
    let errors = errors + 1
  end
  if sv < s_worst_v
    let s_worst_v = sv
  end
  if fv > f_max_v
    let f_max_v = fv
  end
end
let window_ns = tlat*1e9 - 205
print window_ns
print errors
print s_worst_v
print trip_v
let margin_v = s_worst_v - trip_v
print margin_v
print f_max_v
.endc
.end
