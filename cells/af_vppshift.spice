.subckt af_vppshift IN INB OUT OUTB HOLD VPP VMID VRB VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)

* INPUTS
* CI1, CI2: 45 fF each. They slow af_pgsel's edges: at a 3.6 V read supply its 0.1 ns edge
* kicked IN to -0.09 V and E1 to VMID + 0.15 V as PGM rose (3.75 V on MN1)
XCI1 IN VSS cap_cmim w=5.5e-6 l=5.5e-6
XCI2 INB VSS cap_cmim w=5.5e-6 l=5.5e-6
* MN1, MN2: pull-downs; they sink only the on side's stacked PMOS, so 1 um
XMN1 E1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 E2 INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MKP1, MKP2: keepers of E on the side whose input is low. 0.6 um holds E within 60 mV of
* VMID against the off side's stacked PMOS (fs_hot); wider, their channel charge kicks E
* over VMID as the input rises
XMKP1 VMID IN E1 VMID sg13_hv_pmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMKP2 VMID INB E2 VMID sg13_hv_pmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* CE1, CE2: 18 fF, take the rest of that kick
XCE1 E1 VSS cap_cmim w=3.5e-6 l=3.5e-6
XCE2 E2 VSS cap_cmim w=3.5e-6 l=3.5e-6

* GATES OF THE STACKED PMOS
* G1 = NOR(IN, HOLD) and G2 = IN (through IB), between the VMID and VRB rails; NMOS sources on VRB
* keep every gate-source within 1.8 V. Hold OUT's side whenever IN is low, at any VPP: with
* both sides released as the supply rose under PGM low, every row latch resolved to the
* selected state. OUTB's side is held at read level only, since OUTB then rises to VPP.
* MGH: G1's hold PMOS in series; 2 um, so it holds GH at VMID while HOLD rises (1 um let G
* rise 60 mV over VMID, ff_hot)
XMGH GH HOLD VMID VMID sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MG1P: in series with MGH, twice the single inverter's 0.5 um
XMG1P G1 IN GH VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMG1N G1 IN VRB VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MGH1N: from the hold; only leakage to overcome in read, and less drain overlap for
* HOLD's rising edge to couple into G1
XMGH1N G1 HOLD VRB VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MIB: IB = NOT IN on the VMID rail, minimum
XMIBP IB IN VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIBN IB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MG2: G2 = NOT IB, 0.5 um pull-up as the single inverter, 2 um to VRB as MG1N
XMG2P G2 IB VMID VMID sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG2N G2 IB VRB VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* STACKED PMOS
* narrow and long: on the off side (gate VMID, source VPP) they set the static current
XMPC1 E1 G1 OUTB OUTB sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPC2 E2 G2 OUT OUT sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* own n-wells of MPC1 and MPC2 (2.3 x 6.7 um, 1 um beyond each device) to the substrate. The kit
* has no plain n-well diode model: an isolbox with its p-well on the well itself leaves only its
* nBuLay-to-substrate diode (ddnwpsub), the nearest model
XDWC1 OUTB OUTB VSS isolbox w=2.3u l=6.7u
XDWC2 OUT OUT VSS isolbox w=2.3u l=6.7u

* H LATCH
* PMOS stronger than the off side's stacked PMOS (holds VPP against its static current),
* weaker than the on side's early in the ramp; isolated NMOS to VMID
XMP3 OUT OUTB VPP VPP sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP4 OUTB OUT VPP VPP sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN3 OUT OUTB VMID VMID sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN4 OUTB OUT VMID VMID sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends af_vppshift
