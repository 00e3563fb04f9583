.subckt af_inshift IN OUT OUTB VDD VMID VSS
* Drive the pull-downs at their sources, gates on VDD: a gate-driven pull-down pushed
* XB to -0.14 V through its Cgd, 3.74 V against the VMID n-well at a 3.6 V read supply.
* Long, narrow cross-coupled loads, so that the 1.08 V-driven pull-down wins at sf_cold.
* MP0/MN0: IB = not IN on VDD, n-well on VDD; an hv PMOS at |Vgs| 1.08 V is weak (the IB rise set the ss_cold delay with 3u), 8u
XMP0 IB IN VDD VDD sg13_hv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* MN0: sinks the XB pull-down current through MC1; 6u in series with MC1 (about 130 uA at ss_cold) beats the 0.4u/0.9u load PMOS by > 3x at sf_cold
XMN0 IB IN VSS VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MP5/MN5: IBB = IN (drives the other side); MP5 4u
XMP5 IBB IB VDD VDD sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MN5: sinks the X pull-down current through MC2; 4u (smaller than MN0 to keep IB light; X side only has to win the contention, checked at sf_cold)
XMN5 IBB IB VSS VSS sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MC1/MC2: source-driven pull-downs, gate on VDD; on with Vgs = VDD while the source is low, off (Vgs = 0) when it is at VDD; 6u to match MN0
XMC1 XB VDD IB VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MC2: mirror of MC1
XMC2 X VDD IBB VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MP1/MP2: cross-coupled loads, n-well on VMID; W/L 0.44 so the pull-down wins by > 3x at sf_cold; small gate area (0.36 um2) keeps the channel charge it draws at turn-on small
XMP1 XB X VMID VMID sg13_hv_pmos w=0.4u l=0.9u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* MP2: mirror of MP1
XMP2 X XB VMID VMID sg13_hv_pmos w=0.4u l=0.9u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* MP3/MN3: first buffer stage YB = not X, small (1u/0.5u) so X stays light for the weak MP2
XMP3 YB X VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MN3: YB pull-down
XMN3 YB X VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MP4/MN4: OUT = X, sized for 50 fF in about 0.25 ns at ss_cold
XMP4 OUT YB VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MN4: OUT pull-down
XMN4 OUT YB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MP6/MN6: first buffer stage Y = not XB, as MP3/MN3
XMP6 Y XB VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MN6: Y pull-down
XMN6 Y XB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MP7/MN7: OUTB = XB, as MP4/MN4
XMP7 OUTB Y VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MN7: OUTB pull-down
XMN7 OUTB Y VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* C1/C2: kit MIM capacitors (about 10 fF) on IB and IBB; they halve the Miller kick of the
* 1.2 V inverters (IBB fell to -0.1 V, and X with it through MC2: 3.7 V against the VMID n-well
* at vread 3.6); cost about 0.2 ns
XC1 IB VSS cap_cmim w=2.6u l=2.6u
XC2 IBB VSS cap_cmim w=2.6u l=2.6u
.ends af_inshift
