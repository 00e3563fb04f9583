.subckt af_bit F SL BL WL SELH S GISO PWISO VMID VPP VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)
* MP1a: output device of the program-current mirror (gate WL = VGL on the selected
* row in program). W = 10 x the limiter's diode device: 1 mA at Vsg near 2 V;
* L = 0.6u, longer than minimum, for matching with the diode device and output resistance.
XMP1a X WL BL VPP sg13_hv_pmos w=12u l=0.6u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* MP1b: cascode of the mirror, gate on VMID, own n-well tied to X (its drain F falls
* far below VPP after breakdown). Twice MP1a's width: 1 mA at Vsg near 1.7 V leaves
* MP1a saturated and keeps X - F under 3.6 V once F has collapsed.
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
