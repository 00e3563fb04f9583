.subckt af_wldrv ON WL SELH VGL VPP VMID VSS
* change state only while VPP = VMID
* MWP: pull-up to VPP of 8 MP1a gates (about 1 pF): slow is fine, it moves with the VPP ramp
XMWP WL ON VPP VPP sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MWN: isolated NMOS (well VMID) passing VGL to the selected word line; no DC current flows
XMWN VGL ON WL VMID sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* SELH = !ON in the H domain (PMOS on VPP, isolated NMOS on VMID); 8 keeper gates
XMSP SELH ON VPP VPP sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN SELH ON VMID VMID sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends af_wldrv
