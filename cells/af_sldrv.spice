.subckt af_sldrv SL K PGS PPW VMID VRB VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)

* LOGIC: PGSB = !PGS, N1 = !(PPW & K), HOLDB = !(PGS & N1)
XMPI1 PGSB PGS VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI1 PGSB PGS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPA1 N1 PPW VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPA2 N1 K VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA1 N1 PPW NA VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA2 NA K VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPB1 HOLDB PGS VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPB2 HOLDB N1 VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB1 HOLDB PGS NB VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB2 NB N1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* FOOT GATE: FTG = PGS & PPW & K at VRB level
* VMID-level inputs turn the VRB-rail PMOS fully off (gate above source); their
* n-well on VRB sees at most VMID - VRB
XMPC1 N2 PGS VRB VRB sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC2 N2 PPW VRB VRB sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC3 N2 K VRB VRB sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC1 N2 PGS NC1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC2 NC1 PPW NC2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC3 NC2 K VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPD FTG N2 VRB VRB sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMND FTG N2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* V_SLC REFERENCE
* On while PGS is high. IB = (VRB - Vgs(MNR))/RB, about 5 uA, drops 0.3 V across RT,
* so A = VMID - 0.3 V; both are rhigh, so the drop follows their ratio, not the sheet.
* MCR, the clamp's replica at the hold current's density, puts its gate GC one Vsg under A.
XRT VMID A VSS rhigh w=0.5u l=20u
XMCR GC GC A VMID sg13_hv_pmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMNR GC VRB B VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRB B BE VSS rhigh w=0.5u l=54u
XMNE BE PGS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SL DEVICES
* MSW: read switch; one bit's sense current (under 10 uA) flows: 2 um gives millivolts
XMSW SL PGSB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MFT: the foot; gate at VRB, so it saturates near 0.3 mA (1.5 um at Vgs 1.8 V): below
* the 1 mA of a broken bit, which then lifts SL to the clamp
XMFT SL FTG VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MCL: the clamp, 100 um so that it takes the 0.7 mA that the foot leaves about 0.2 V
* over V_SLC; n-well on VMID like its replica MCR
XMCL VSS GC SL VMID sg13_hv_pmos w=200u l=0.45u ng=1 ad=68p as=68p pd=400.68u ps=400.68u
* MHU: hold pull-up, about 20 uA, so SL reaches V_SLC within 30 ns of PGS
XMHU SL HOLDB VMID VMID sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_sldrv
