* af_rdctl: self-timed read window (L domain, 0..VMID).
* RE: VMID-level read enable. SEN rises with RE (one NAND2 and one inverter)
* and falls after a real delay: three slow stages, each an inverter whose
* falling edge is set by a long-channel NMOS (W 0.5u L 4.0u, gate on VMID,
* switched at its drain by a small NMOS on the stage input) discharging a kit
* MIM capacitor (cap_cmim 7.6u x 7.6u, about 87 fF; 6.2u gave a 13.6 ns window at
* sf and 125 C, too short for an intact bit to trip there), each followed by
* a plain inverter that squares the edge. The rising edges of those nodes are
* fast (wide PMOS), so when RE falls the chain resets within about 1 ns.
* LAT (latch transparent while high) rises with SEN and falls two inverter
* delays before SEN, so the data are latched before the sense window closes
* and S is parked. RE low: SEN and LAT low. Static CMOS, no static current.
* Ports: RE (in), SEN (out, to the 16 af_rowdrv, about 100 fF), LAT (out, to
* the 8 af_colmux latches, about 100 fF), VMID, VSS.
.subckt af_rdctl RE SEN LAT VMID VSS
* --- slow stage 1: N1 falls slowly after its input rises, rises fast when it falls
* fast reset of the timing node: 2u PMOS charges the MIM capacitor in about 0.3 ns
XMPS1 N1 RE VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* timing device, gate on VMID: its long channel sets the discharge current of the MIM capacitor (a third of the window); its gate does not move, so its large gate area does not kick N{k} past the rails (with the gate on the input N1 overshot VMID by 0.14 V)
XMNL1 T1 VMID VSS VSS sg13_hv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* switch above the timing device: small gate, low on-resistance against the long device; T{k} stays tied to VSS through the always-on timing device, so it cannot float
XMNS1 N1 RE T1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* timing capacitor (kit MIM)
XCS1 N1 VSS cap_cmim w=7.6u l=7.6u
* squaring inverter after N1: small, input edge is slow
XMPSQ1 N1B N1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNSQ1: pull-down of the same inverter
XMNSQ1 N1B N1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- slow stage 2: N2 falls slowly after its input rises, rises fast when it falls
* fast reset of the timing node: 2u PMOS charges the MIM capacitor in about 0.3 ns
XMPS2 N2 N1B VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* timing device, gate on VMID: its long channel sets the discharge current of the MIM capacitor (a third of the window); its gate does not move, so its large gate area does not kick N{k} past the rails (with the gate on the input N1 overshot VMID by 0.14 V)
XMNL2 T2 VMID VSS VSS sg13_hv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* switch above the timing device: small gate, low on-resistance against the long device; T{k} stays tied to VSS through the always-on timing device, so it cannot float
XMNS2 N2 N1B T2 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* timing capacitor (kit MIM)
XCS2 N2 VSS cap_cmim w=7.6u l=7.6u
* squaring inverter after N2: small, input edge is slow
XMPSQ2 N2B N2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNSQ2: pull-down of the same inverter
XMNSQ2 N2B N2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- slow stage 3: N3 falls slowly after its input rises, rises fast when it falls
* fast reset of the timing node: 2u PMOS charges the MIM capacitor in about 0.3 ns
XMPS3 N3 N2B VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* timing device, gate on VMID: its long channel sets the discharge current of the MIM capacitor (a third of the window); its gate does not move, so its large gate area does not kick N{k} past the rails (with the gate on the input N1 overshot VMID by 0.14 V)
XMNL3 T3 VMID VSS VSS sg13_hv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* switch above the timing device: small gate, low on-resistance against the long device; T{k} stays tied to VSS through the always-on timing device, so it cannot float
XMNS3 N3 N2B T3 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* timing capacitor (kit MIM)
XCS3 N3 VSS cap_cmim w=7.6u l=7.6u
* squaring inverter after N3: small, input edge is slow
XMPSQ3 N3B N3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNSQ3: pull-down of the same inverter
XMNSQ3 N3B N3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* N3B = RE delayed by the window on its rising edge (DLY)
* DLYB = not DLY, for the LAT gate
XMPD1 DLYB N3B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MND1: pull-down of the same inverter
XMND1 DLYB N3B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* two more inverters: DLYB2 falls about 0.3 ns after DLYB, so SEN outlasts LAT
XMPD2 DLY2 DLYB VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MND2: pull-down of the same inverter
XMND2 DLY2 DLYB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* second of the pair
XMPD3 DLYB2 DLY2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MND3: pull-down of the same inverter
XMND3 DLYB2 DLY2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- LAT = RE and not DLY
* NAND2 for LAT: 2u/2u into the 6u/3u output inverter
XMPLa LATN DLYB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* parallel pull-up 1
XMPLb LATN RE VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series pull-down 0
XMNLa LATN_s0 RE VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series pull-down 1
XMNLb LATN DLYB LATN_s0 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of stack node LATN_s0 to VSS while DLYB is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTLa LATN_s0 N3B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* LAT driver: 6u/3u for about 100 fF (8 latches plus wire) in about 0.3 ns at ss_cold
XMPLO LAT LATN VMID VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MNLO: pull-down of the same inverter
XMNLO LAT LATN VSS VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* --- SEN = RE and not DLY2
* NAND2 for SEN: 2u/2u into the 6u/3u output inverter
XMPSa SENN DLYB2 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* parallel pull-up 1
XMPSb SENN RE VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series pull-down 0
XMNSa SENN_s0 RE VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series pull-down 1
XMNSb SENN DLYB2 SENN_s0 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of stack node SENN_s0 to VSS while DLYB2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTSa SENN_s0 DLY2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SEN driver: 6u/3u for about 100 fF (16 af_rowdrv inputs plus wire)
XMPSO SEN SENN VMID VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MNSO: pull-down of the same inverter
XMNSO SEN SENN VSS VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends af_rdctl
