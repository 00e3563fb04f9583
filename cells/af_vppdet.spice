.subckt af_vppdet PLV VPP VMID VRB VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)

* H DOMAIN: THRESHOLD
* A PMOS diode from VPP and the gate of MNT: N2 falls once VPP - VMID passes
* Vsg(MD1) + Vgs(MNT), about 2 V. MPH adds current into N1 while detected, so PLV
* falls a few hundred millivolts lower than it rises (hysteresis).
XMD1 N1 N1 VPP VPP sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPH N1 N2 VPP VPP sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MNS: sink of the diode string; long, so the string carries about a microampere
XMNS N1 VPP VMID VMID sg13_hv_nmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNT N2 N1 VMID VMID sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPL: weak load of N2 (gate on VMID), under a microampere
XMPL N2 VMID VPP VPP sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* CROSSING INTO THE L DOMAIN
* Once detected, MPS sends a few microamperes down through MPC1 (gate VMID) and MPC2
* (gate VRB) into Q. While it flows, P2 cannot fall below VRB + |Vtp|, so neither
* stacked device sees more than about 2.5 V; MKP holds P at VMID while MPS is off.
XMPS P N2 VPP VPP sg13_hv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKP P N2 VMID VMID sg13_hv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MPC1, MPC2: wide, so their Vsg stays near Vt at these currents; own n-wells
XMPC1 P2 VMID P P sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPC2 Q VRB P2 P2 sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* own n-wells of MPC1 and MPC2, about 4 x 3 um each
XDW1 P P VSS isolbox w=4u l=3u
XDW2 P2 P2 VSS isolbox w=4u l=3u
* MNF: floor of P2 at VRB - Vtn while MPS is off; without it P2 sat near 0 V at
* -40 C, and P rose to VMID + 0.8 V before P2 followed (4.0 V across MPC1)
XMNF VMID VRB P2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* L DOMAIN
* MCQ clamps Q near VRB + |Vtp| (about 3 V), under VMID;
* MQD, a long NMOS on VRB, holds Q at 0 against MPC2's leakage
XMCQ VSS VRB Q VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQD Q VRB VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR R Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MPR: weak load of R, on only while Q is high (program)
XMPR R VSS VMID VMID sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPO PLV R VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO PLV R VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends af_vppdet
