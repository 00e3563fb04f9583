adafuse hosterror: host errors through the mode control and one slice of the array
.option trtol=1
.include cells/af_row.spice

* SUPPLIES
* The read bias net is vrbias: a node named like the corner parameter vrb is cut by
* ngspice's substitution in lines with parameters.
Vpwr pwr 0 pwl(0 0 50n 1 0.35u 1 0.4u 0 0.5u 0 0.55u 1)
Vdip dip 0 pwl(0 0 1.9u 0 1.92u 1 2.1u 1 2.12u 0 3.6u 0 3.62u 1 3.8u 1 3.82u 0)
Bvdd vdd 0 V = v(pwr)*({vdd} - ({vdd} - 0.2)*v(dip))
Bvrb vrbs 0 V = {vrb}*v(pwr)
Rrb vrbs vrbias 1
Biref 0 iref I = 10u*v(pwr)

* program supply: 300 ns ramps, 1 ohm
Vfq fq 0 pwl(0 0 1.4u 0 1.7u 1 1.92u 1 2.22u 0 3.15u 0 3.45u 1 4.05u 1 4.35u 0)
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* PINS
* each pin pulled through 1 MOhm to 0 and then to VDD until the host drives it through
* 1 kOhm at 0.85 us; the host's levels follow VDD through the dips; (5, 5) is A 0101, C 101;
* in the first dip the host drops PP and VPP_REQ, through the second it keeps them
Vpullup pullup 0 pwl(0 0 0.44u 0 0.45u 1)
Bpull pull 0 V = v(pullup)*v(vdd)
Vdrive drive 0 pwl(0 0 0.85u 0 0.851u 1)
Vla0 la0 0 pwl(0 0 1.05u 0 1.051u 1)
Vla1 la1 0 0
Vla2 la2 0 pwl(0 0 1.05u 0 1.051u 1)
Vla3 la3 0 0
Vlc0 lc0 0 pwl(0 0 1.05u 0 1.051u 1)
Vlc1 lc1 0 0
Vlc2 lc2 0 pwl(0 0 1.05u 0 1.051u 1)
Vlpgm lpgm 0 pwl(0 0 1.15u 0 1.151u 1 2.6u 1 2.601u 0 2.9u 0 2.901u 1 4.7u 1 4.701u 0)
Vlpe lpe 0 pwl(0 0 1.3u 0 1.301u 1 2.45u 1 2.451u 0 3.05u 0 3.051u 1 4.55u 1 4.551u 0)
Vlpp lpp 0 pwl(0 0 1.75u 0 1.751u 1 1.9u 1 1.901u 0 3.5u 0 3.501u 1 4.0u 1 4.001u 0)
Ba0 0 a0 I = v(drive)*(v(la0)*v(vdd) - v(a0))/1k
Ba1 0 a1 I = v(drive)*(v(la1)*v(vdd) - v(a1))/1k
Ba2 0 a2 I = v(drive)*(v(la2)*v(vdd) - v(a2))/1k
Ba3 0 a3 I = v(drive)*(v(la3)*v(vdd) - v(a3))/1k
Bc0 0 c0 I = v(drive)*(v(lc0)*v(vdd) - v(c0))/1k
Bc1 0 c1 I = v(drive)*(v(lc1)*v(vdd) - v(c1))/1k
Bc2 0 c2 I = v(drive)*(v(lc2)*v(vdd) - v(c2))/1k
Bpgm 0 pgm I = v(drive)*(v(lpgm)*v(vdd) - v(pgm))/1k
Bpe 0 pe I = v(drive)*(v(lpe)*v(vdd) - v(pe))/1k
Bpp 0 pp I = v(drive)*(v(lpp)*v(vdd) - v(pp))/1k
Ra0 a0 pull 1Meg
Ra1 a1 pull 1Meg
Ra2 a2 pull 1Meg
Ra3 a3 pull 1Meg
Rc0 c0 pull 1Meg
Rc1 c1 pull 1Meg
Rc2 c2 pull 1Meg
Rpgm pgm pull 1Meg
Rpe pe pull 1Meg
Rpp pp pull 1Meg

.include benches/mode_slice.inc

.control
save nointernals
tran 0.1n 4.85u 0 5n uic
write stress.raw

* LEVELS AT THE SAMPLE TIMES
* one line of the table a node, as benches/mode_levels.inc reads it; no level is asked of a
* word line at the read level unless VPP raised it unselected (the H domain is collapsed there)
compose ts values 0.3u 0.8u 1.0u 1.25u 1.85u 2.05u 2.35u 2.75u 3.55u 3.7u 3.9u 4.8u
compose e_wl5   values 2 2 2 2 0 0 2 2 0 0 0 2
compose e_wl10  values 2 2 2 2 1 1 1 1 1 1 1 1
compose e_bl5   values 0 0 0 0 1 1 0 0 1 1 1 0
compose e_bl3   values 0 0 0 0 0 0 0 0 0 0 0 0
compose e_sl5   values 0 1 0 1 0 1 1 0 0 1 0 0
compose e_sl3   values 0 1 0 1 1 1 1 0 1 1 1 0
compose e_giso5 values 0 0 0 0 1 1 1 0 1 1 1 0
compose e_giso10 values 0 0 0 0 0 0 0 0 0 0 0 0
compose e_pw5   values 0 0 0 0 1 1 1 0 1 1 1 0
.endc
.include benches/mode_levels.inc
.end
