.subckt af_bldrv ONB BL VPP VMID VSS
* Buffer the shifter output: the 40 um gate of MBP, coupled up with VPP, pulled a column
* shifter into the wrong state during a 60 ns supply ramp at ss_cold and fs_hot.

* H-DOMAIN BUFFER
* PMOS on VPP, isolated NMOS (well VMID) on VMID; small first stage keeps the shifter's load light
XMB1P N1 ONB VPP VPP sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB1N N1 ONB VMID VMID sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* second stage holds MBP's gate at VMID against its coupling
XMB2P G N1 VPP VPP sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB2N G N1 VMID VMID sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* DRIVER
* MBP: 1 mA at about 0.15 V drop with Vsg = VPP - VMID; the limiter holds a one-tenth replica
XMBP BL G VPP VPP sg13_hv_pmos w=40u l=0.45u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
* MBN: isolated NMOS holding BL at VMID on unselected columns, leakage only
XMBN BL G VMID VMID sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_bldrv
