* af_sldrv: source-line driver of one column (plan section 6, with the rules of the
* second review: foot only while the pulse is on, hold at V_SLC for the rest of
* program mode). Inputs K (column selected), PGM and PP at VMID level.
*  read (PGM low):           SL tied to VSS by MSW.
*  program, pulse on this column (PGM, PP, K): foot MFT sinks up to about 0.3 mA,
*    so SL sits near 0 V while the oxide is intact (only nanoamperes flow); after
*    breakdown the 1 mA exceeds the foot and SL rises to the clamp.
*  program otherwise: weak pull-up MHU lifts SL to the clamp level V_SLC, set by MCL
*    (a PMOS with its gate on VRB: V_SLC = VRB + |Vtp|, about 2.6 to 2.9 V), so that
*    programmed bits keep F = SL + 0.4 V near VMID and never forward-bias the
*    selected row's isolated well (at VMID).
* Junction areas: ad = as = W*0.34u, pd = ps = 2*(W+0.34u).
.subckt af_sldrv SL K PGM PP VMID VRB VSS
* --- VMID-domain logic: PGMB = !PGM, N1 = !(PP & K), HOLDB = !(PGM & N1) -----------
XMPI1 PGMB PGM VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI1 PGMB PGM VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPA1 N1 PP VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPA2 N1 K VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA1 N1 PP NA VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA2 NA K VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPB1 HOLDB PGM VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPB2 HOLDB N1 VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB1 HOLDB PGM NB VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB2 NB N1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- VRB-domain foot gate: FTG = PGM & PP & K at VRB level (1.8 V); VMID-level inputs
* turn the VRB-rail PMOS fully off (gate above source) and their n-well on VRB sees at most 1.8 V
XMPC1 N2 PGM VRB VRB sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC2 N2 PP VRB VRB sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC3 N2 K VRB VRB sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC1 N2 PGM NC1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC2 NC1 PP NC2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC3 NC2 K VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPD FTG N2 VRB VRB sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMND FTG N2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- SL devices ----------------------------------------------------------------------
* MSW: read switch; one bit's sense current (under 10 uA) flows: 2 um gives millivolts
XMSW SL PGMB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MFT: the foot; gate at VRB, so it saturates near 0.3 mA (1.5 um at Vgs 1.8 V): below
* the 1 mA of a broken bit, which then lifts SL to the clamp
XMFT SL FTG VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MCL: the clamp, PMOS from SL to VSS with its gate on VRB; 60 um, wide enough to take the
* 0.7 mA that the foot leaves with under 0.3 V of overdrive; n-well on VMID (SL below it)
XMCL VSS VRB SL VMID sg13_hv_pmos w=60u l=0.45u ng=1 ad=20.4p as=20.4p pd=120.68u ps=120.68u
* MHU: weak pull-up (tens of microamperes) that lifts SL to the clamp level in program
XMHU SL HOLDB VMID VMID sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends af_sldrv
