.subckt af_alatch D DB Q QB HOLD HOLDB VMID VSS
* Latch both polarities side by side, so Q and QB leave at the same depth and the
* decoders' stacks see no skew between an input and its complement.
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)

* TRUE HALF
* transmission gate, open in read: 1u/1u adds about 0.1 ns to the access path
XMTN1 D HOLDB N1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTP1 D HOLD N1 VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP1 M1 N1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN1 M1 N1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* keeper: an inverter always on, joined to N1 by a transmission gate only while HOLD is
* high. A clocked inverter left its stack nodes floating in read, and they rose 0.16 V
* over VMID (iread bench, tt).
XMKP1 K1 M1 VMID VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKN1 K1 M1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKN2 K1 HOLD N1 VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP2 K1 HOLDB N1 VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output: eight decoder gates and the wire, about 50 fF
XMOP1 Q M1 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMON1 Q M1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* COMPLEMENT HALF
XMTN2 DB HOLDB N2 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTP2 DB HOLD N2 VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP2 M2 N2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN2 M2 N2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKP3 K3 M2 VMID VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKN3 K3 M2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKN4 K3 HOLD N2 VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP4 K3 HOLDB N2 VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP2 QB M2 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMON2 QB M2 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends af_alatch
