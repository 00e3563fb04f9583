.subckt af_vppdet PLV RL VPP VMID VRB VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)

* RL CROSSING
* RR: 480 kOhm (290k at ff_hot, 700k at ss_cold): holds PR at VPP in read, 3 to 10 uA at
* program level; rhigh over the VPP n-well
XRR PR VPP VPP rhigh w=0.5e-6 l=10e-6 b=13
* CS: 14 fF across RR, so PR follows a supply ramp without RR's delay
XCS VPP PR cap_cmim w=3e-6 l=3e-6
* MC1R: conducts once VPP - VMID passes its Vt; wide, so its Vsg stays near Vt; own n-well on PR
XMC1R QR VMID PR PR sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* own n-well of MC1R, about 4 x 3 um, to the substrate (isolbox with its p-well on the well: its
* nBuLay diode, the nearest model of a plain n-well)
XDWR PR PR VSS isolbox w=4u l=3u
* MQ1R: level diode, wide and short: holds QR 0.6 V over ground with no current, so MC1R never
* sees VMID + Vt from well to drain as it starts to conduct
XMQ1R QR QR Q1R VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MQ2R: the mirror's diode, narrow and long so the mirror gains with little gate area
XMQ2R Q1R Q1R VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MMR: 6.5 x MQ2R in W/L: trips while the crossing carries under a fifth of the load current
XMMR R1 Q1R VSS VSS sg13_hv_nmos w=0.65u l=1u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
* MLR: load, gate on VSS, 1 to 3 uA; it draws current only in program
XMLR R1 VSS VMID VMID sg13_hv_pmos w=0.3u l=15u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* CR: 14 fF to VMID: in the power-up MLR's channel charge would drag R1 under VMID
XCR R1 VMID cap_cmim w=3e-6 l=3e-6

* RL OUTPUT
* MR1: trips near 0.8 V (wide NMOS, long PMOS), so RL stays high while R1 lags VMID early in the
* power-up
XMR1P R1B R1 VMID VMID sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR1N R1B R1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MR2: drives the hold of 24 shifters, about 0.25 pF with the wire, in about 4 ns; 4 um made
* HOLD's rise couple each shifter's gates 60 mV over VMID (ff_hot)
XMR2P RL R1B VMID VMID sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR2N RL R1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PLV CROSSING
* RP: 1.4 MOhm, so PLV's crossing draws 1 to 3 uA at program level
XRP PP VPP VPP rhigh w=0.5e-6 l=10e-6 b=40
* MD1: PMOS diode in the VPP well: PLV's threshold is two Vt, about 2 V
XMD1 PP1 PP1 PP VPP sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* CSP: 14 fF, takes PP1 down with VPP as the supply falls; else PP1 stayed a threshold over
* VMID and MD1's drain forward-biased the VPP well by 0.5 V (ss_cold)
XCSP VPP PP1 cap_cmim w=3e-6 l=3e-6
* MC1P: as MC1R, own n-well on PP1
XMC1P QP VMID PP1 PP1 sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* own n-well of MC1P, as XDWR
XDWP PP1 PP1 VSS isolbox w=4u l=3u
* MQ1P, MQ2P, MMP, MLP, CP: as on the RL side; MMP 9 x MQ2P in W/L
XMQ1P QP QP Q1P VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQ2P Q1P Q1P VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMMP R2 Q1P VSS VSS sg13_hv_nmos w=0.9u l=1u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMLP R2 VSS VMID VMID sg13_hv_pmos w=0.3u l=15u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCP R2 VMID cap_cmim w=3e-6 l=3e-6

* PLV OUTPUT
* MP1: PLV = not R2, tripping near 0.8 V as MR1, so PLV stays low in the power-up
XMP1P PLV R2 VMID VMID sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1N PLV R2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_vppdet
