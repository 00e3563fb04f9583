.subckt af_bit F SL BL WL SELH S GISO PWISO VMID VPP VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)
* MP1a: output device of the program-current mirror (gate WL = VGL on the selected
* row in program), ten fingers each equal to the limiter's diode device MDIO. Match by
* finger, not by width: one 12 um finger carries 6 to 8% less per micron than a 1.2 um one.
* It works in triode at program level; L = 0.45u keeps Vsg at 1 mA between 1.9 and 2.8 V.
* Areas of ng = 10 from the kit's formula (outer sources, shared drains).
XMP1a X WL BL VPP sg13_hv_pmos w=12u l=0.45u ng=10 ad=2.28p as=2.64p pd=15.8u ps=18.8u
* MP1b: cascode of the mirror, gate on VMID, own n-well tied to X (its drain F falls
* far below VPP after breakdown). Twice MP1a's width: 1 mA at Vsg near 1.7 V keeps
* X - F under 3.6 V once F has collapsed. Keep it one finger: ten, like MDC, gain under
* 1% of the ratio, but a programmed bit's X - F then rose 0.12 V, to 3.94 V, as another
* row entered program (stress bench, sf_cold).
XMP1b F VMID X X sg13_hv_pmos w=24u l=0.45u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
* DW1b: MP1b's own n-well (26 x 3.2 um, 1 um beyond the device) to the substrate. The kit has no
* plain n-well diode model: an isolbox with its p-well on the well itself leaves only its
* nBuLay-to-substrate diode (ddnwpsub), the nearest model
XDW1b X X VSS isolbox w=26u l=3.2u
* MK: keeper, isolated NMOS (well at VMID): holds X at VMID while the row is not selected
* (SELH = VPP). Only leakage flows through it: minimum width, long for low leakage.
XMK X SELH VMID VMID sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MI: isolation device, isolated NMOS in the row's p-well PWISO; gate GISO = VRB in read
* clamps F at VRB - Vtn. W/L = 11 (at least 10) so that it passes the sense current
* with little drop at the slow cold corner.
XMI F GISO S PWISO sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* XAF: the antifuse, thin-oxide lv NMOS, gate F, source and drain on SL, bulk on the
* substrate. Small gate area keeps its tunnelling current at VPP in the nanoamperes.
XAF SL F SL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends af_bit
