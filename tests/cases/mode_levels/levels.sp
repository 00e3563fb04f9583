mode levels check on set node voltages
* NODES: READ STATE UNTIL 1.5 US, THEN PROGRAM ON (5, 5)
.subckt rowstub wl_prog=0 giso_prog=0 pw_prog=0
Vwl wl 0 pwl(0 {wl_read} 1.5u {wl_read} 1.501u {wl_prog})
Vgiso giso 0 pwl(0 1.8 1.5u 1.8 1.501u {giso_prog})
Vpw pwiso 0 pwl(0 0 1.5u 0 1.501u {pw_prog})
.ends rowstub
.param wl_read=3.3
Xr5 rowstub wl_prog=4.0 giso_prog=3.3 pw_prog=3.3
Xr10 rowstub wl_prog=6.6 giso_prog=1.8 pw_prog=0
Vvpp vpp 0 pwl(0 3.3 1.5u 3.3 1.501u 6.6)
Vvmid vmid 0 3.3
Vbl5 bl5 0 pwl(0 3.3 1.5u 3.3 1.501u 6.6)
Vbl3 bl3 0 3.3
Vsl5 sl5 0 0
Vsl3 sl3 0 pwl(0 0 1.5u 0 1.501u 2.9)
.control
tran 10n 2.5u
compose ts values 1u 2u
* TABLE
.endc
.include MODE_LEVELS
.end
