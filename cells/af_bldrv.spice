.subckt af_bldrv ONB BL VPP VMID VSS
* MBP: 1 mA at about 0.15 V drop with Vsg = VPP - VMID; the limiter holds a one-tenth
* replica (MBR) so that the drop is in the mirror's reference too
XMBP BL ONB VPP VPP sg13_hv_pmos w=40u l=0.45u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
* MBN: isolated NMOS (well VMID) holding BL at VMID on unselected columns (leakage only)
XMBN BL ONB VMID VMID sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_bldrv
