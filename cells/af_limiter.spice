.subckt af_limiter VGL IREF PBS LEN VPP VMID VRB VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)

* L DOMAIN: REFERENCE AND MIRRORS
* MR: reference diode, 10 uA at Vgs near 1 V; long (2 um) for matching and low Vt spread
XMR IREF IREF VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNS: 10 x MR (100 uA), ten fingers each equal to MR: one 20 um device ran 2% low cold
* and 4% high hot
XMNS U1 IREF VSS VSS sg13_hv_nmos w=20u l=2u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
* MSWL: the 100 uA flows only while LEN is high (program mode and VPP at program
* level); started earlier, the mirror cannot conduct and pulls VGL under VMID
XMSWL U LEN U1 VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* MNC: cascode gated from VRB: holds U at 0.6 to 0.9 V, towards MR's drain voltage,
* and takes the drop up to the crossing node W (0.8 to 2.6 V)
XMNC W VRB U VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* MWK: holds W at VMID while LEN is low, so that MNC and the crossing never see more
* than VMID while VPP ramps with the mirror off. At program level the mirror's diode and
* the crossing still carry 14 to 46 uA into it: 2 um keeps W within 0.11 V of VMID
* (0.5 um let W rise 0.33 V over VMID).
XMWK W LEN VMID VMID sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CROSSING
* MX2, MX1: diode-connected PMOS in own n-wells tied to their sources, 100 uA at 1.1 to
* 1.3 V each: W sits 2.2 to 2.6 V under VGL. Narrower (4 um, 1.45 V each at ss and 125 C)
* they left W at 0.3 V there: MNC and MNS fell out of saturation and the reference lost 18%.
XMX2 W W W1 W1 sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMX1 W1 W1 VGL VGL sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* H DOMAIN: THE MIRROR'S DIODE, ONE TENTH OF THE BIT'S PROGRAM PATH
* MDC: replica of MP1b (24u/10), gate VMID, own n-well at its source
XMDC VGL VMID Y Y sg13_hv_pmos w=2.4u l=0.45u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
* MDIO: replica of one of MP1a's ten fingers, gate and the mirror's output VGL
XMDIO Y VGL R2 VPP sg13_hv_pmos w=1.2u l=0.45u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* RBLR: replica of the column wire, drawn in Metal2 at one tenth of the bit line's
* width: the bit line runs 16 rows of 12 um (192 um, 1 um wide, 0.088 ohm/sq: 17 ohm)
RBLR R2 R1 169
* MBR: replica of the bit-line driver's pull-up (40u/10), fully on like it (gate VMID)
XMBR R1 VMID VPP VPP sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MPU: holds VGL at VPP while the mirror is off, so unselected word-line pass devices
* (gate VMID) stay off as VPP ramps; under a microampere, which the mirror's 100 uA
* hardly notices. At program level the diode and the crossing take VGL down to 1.3 to
* 1.7 V under VPP, still far over VMID.
XMPU VGL VMID VPP VPP sg13_hv_pmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* WELL JUNCTIONS
* own n-wells of MX1, MX2 (about 10.5 x 3.5 um) and MDC (about 5 x 3.5 um) to the
* substrate: an isolbox with its p-well on the well leaves only its nBuLay diode (ddnwpsub), the nearest model
XDX1 VGL VGL VSS isolbox w=10.5u l=3.5u
XDX2 W1 W1 VSS isolbox w=10.5u l=3.5u
XDDC Y Y VSS isolbox w=5u l=3.5u

* SENSE BIAS
* MNB: 0.7 x MR (7 uA) into the sense replica: the top of the read window, for speed
XMNB PBS IREF VSS VSS sg13_hv_nmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
* MPB, MPBE: replica of the sense pull-up (same W/L as af_sense MPS) and of its enable
XMPB PBS PBS NB VMID sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPBE NB VSS VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_limiter
