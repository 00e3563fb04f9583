.subckt af_vppshift IN INB OUT OUTB VPP VMID VRB VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)
* input pull-downs
XMN1 E1 IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 E2 INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* gate drive of the stacked PMOS: G1 = VRB when IN is high, else VMID (inverter between the
* VMID and VRB rails; the NMOS source sits on VRB, so its gate-source is within 1.8 V)
XMG1P G1 IN VMID VMID sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG1N G1 IN VRB VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG2P G2 INB VMID VMID sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG2N G2 INB VRB VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stacked PMOS; narrow and long: on the off side (gate VMID, source VPP) they set the static current
XMPC1 E1 G1 OUTB OUTB sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPC2 E2 G2 OUT OUT sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* own n-wells of MPC1 and MPC2 (2.3 x 6.7 um, 1 um beyond each device) to the substrate. The kit
* has no plain n-well diode model: an isolbox with its p-well on the well itself leaves only its
* nBuLay-to-substrate diode (ddnwpsub), the nearest model
XDWC1 OUTB OUTB VSS isolbox w=2.3u l=6.7u
XDWC2 OUT OUT VSS isolbox w=2.3u l=6.7u
* keepers of the inner nodes: on when the input is low; strong beside MPC so E stays at VMID
XMKP1 VMID IN E1 VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKP2 VMID INB E2 VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* H latch: PMOS stronger than the off side's stacked PMOS (holds VPP against its static
* current), weaker than the on side's early in the ramp; isolated NMOS to VMID
XMP3 OUT OUTB VPP VPP sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP4 OUTB OUT VPP VPP sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN3 OUT OUTB VMID VMID sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN4 OUTB OUT VMID VMID sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends af_vppshift
