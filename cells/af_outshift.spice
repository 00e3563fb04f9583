.subckt af_outshift IN OUT VMID VDD VSS
* all-NMOS output stage on VDD: the pull-up has Vgs = VMID - VDD >= 1.6 V at OUT = VDD
* MP1/MN1: INB = not IN on VMID, n-well on VMID; drives only the 2u pull-down gate
XMP1 INB IN VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MN1: INB pull-down, gate at VMID
XMN1 INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MN2: pull-up NMOS from VDD, gate at VMID level; 3u gives about 0.3 ns into 25 fF at ss_cold (Vgs falls from 2.7 to 1.6 V as OUT rises)
XMN2 OUT IN VDD VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MN3: pull-down, gate at VMID level; 2u for about 0.15 ns into 25 fF
XMN3 OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends af_outshift
