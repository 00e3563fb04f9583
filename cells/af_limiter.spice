* af_limiter: program-current limiter and read-current bias (plan section 6).
* IREF: 10 uA from the bench into the pin, mirrored in the L domain (x10 to 100 uA
* for the program mirror while PGM is high, x0.7 to 7 uA for the sense bias always).
* The 100 uA crosses into the H domain through two diode-connected PMOS in own
* n-wells (MX1, MX2), each taking about 1.2 V, so that no device sees more than
* 3.6 V, and feeds the mirror's diode (MBR, MDIO, MDC): a one-tenth replica of the
* bit-line driver's pull-up, of MP1a and of MP1b. VGL is the diode's gate voltage,
* carried by the selected word line to MP1a: 1 mA in the bit (ratio 10).
* PBS is the gate bias of the sense pull-ups (af_sense), a replica of enable + pull-up.
* Junction areas: ad = as = W*0.34u, pd = ps = 2*(W+0.34u).
.subckt af_limiter VGL IREF PBS PGM VPP VMID VRB VSS
* --- L domain: reference diode and mirrors -------------------------------------
* MR: reference diode, 10 uA at Vgs near 1 V; long (2 um) for matching and low Vt spread
XMR IREF IREF VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNS: 10 x MR (100 uA), same L; ten fingers' worth of width
XMNS U1 IREF VSS VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* MSWL: switch, on only in program (PGM at VMID level), so no mirror current flows in read
XMSWL U PGM U1 VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* MNC: cascode gated from VRB: holds U near 0.9 V so MNS sees about MR's drain voltage,
* and takes the drop up to the crossing node W (about 2.5 V)
XMNC W VRB U VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* MX2, MX1: the domain crossing, diode-connected PMOS in own n-wells tied to their sources,
* 100 uA at about 1.2 V each: W sits about 2.4 V under VGL (2.0 V at ss_cold, 2.9 V at ff_hot)
XMX2 W W W1 W1 sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMX1 W1 W1 VGL VGL sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* --- H domain: the mirror's diode, one tenth of the bit's program path ------------
* MDC: replica of MP1b (24u/10), gate VMID, own n-well at its source
XMDC VGL VMID Y Y sg13_hv_pmos w=2.4u l=0.45u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
* MDIO: replica of MP1a (12u/10, same L), gate and the mirror's output VGL
XMDIO Y VGL R1 VPP sg13_hv_pmos w=1.2u l=0.6u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* MBR: replica of the bit-line driver's pull-up (40u/10), fully on like it (gate VMID)
XMBR R1 VMID VPP VPP sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MVF: floor of VGL at VMID - Vtn while the mirror is off (read, VPP ramps), so that the
* word-line pass devices of unselected rows stay off; off in program (VGL > VMID).
* Isolated NMOS, well at VMID.
XMVF VPP VMID VGL VMID sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- sense bias --------------------------------------------------------------------
* MNB: 0.7 x MR (7 uA) into the sense replica: the top of the read window (plan R7), for speed
XMNB PBS IREF VSS VSS sg13_hv_nmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
* MPB, MPBE: replica of the sense pull-up (same W/L as af_sense MPS) and of its enable
XMPB PBS PBS NB VMID sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPBE NB VSS VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_limiter
