* INTERFACE AND MODE CONTROL
* as in af_macro; RE is held low
XIA0 a0 a0_m a0_mb vdd vmid 0 af_inshift
XIA1 a1 a1_m a1_mb vdd vmid 0 af_inshift
XIA2 a2 a2_m a2_mb vdd vmid 0 af_inshift
XIA3 a3 a3_m a3_mb vdd vmid 0 af_inshift
XIC0 c0 c0_m c0_mb vdd vmid 0 af_inshift
XIC1 c1 c1_m c1_mb vdd vmid 0 af_inshift
XIC2 c2 c2_m c2_mb vdd vmid 0 af_inshift
XIPGM pgm pgm_m pgm_mb vdd vmid 0 af_inshift
XIPE pe pe_m pe_mb vdd vmid 0 af_inshift
XIPP pp pp_m pp_mb vdd vmid 0 af_inshift
XLA0 a0_m a0_mb a0_l a0_lb hold holdb vmid 0 af_alatch
XLA1 a1_m a1_mb a1_l a1_lb hold holdb vmid 0 af_alatch
XLA2 a2_m a2_mb a2_l a2_lb hold holdb vmid 0 af_alatch
XLA3 a3_m a3_mb a3_l a3_lb hold holdb vmid 0 af_alatch
XLC0 c0_m c0_mb c0_l c0_lb hold holdb vmid 0 af_alatch
XLC1 c1_m c1_mb c1_l c1_lb hold holdb vmid 0 af_alatch
XLC2 c2_m c2_mb c2_l c2_lb hold holdb vmid 0 af_alatch
XRDEC a0_l a0_lb a1_l a1_lb a2_l a2_lb a3_l a3_lb vmid r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ vmid 0 af_rowdec
XDET plv rl vpp vmid vrbias 0 af_vppdet
XMODE pgm_m pe_m pp_m 0 plv rl vdd pgs pgw ppw len rew hold holdb vmid 0 af_mode
XCDEC c0_l c0_lb c1_l c1_lb c2_l c2_lb pgw k0 k1 k2 k3 k4 k5 k6 k7 vmid 0 af_coldec
XLIM vgl iref pbs len vpp vmid vrbias 0 af_limiter

* LOADS OF THE ROWS LEFT OUT
* each row select drives a row driver and a program select; PGW 14 more rows
Cr0 r0 0 10f
Cr1 r1 0 10f
Cr2 r2 0 10f
Cr3 r3 0 10f
Cr4 r4 0 10f
Cr6 r6 0 10f
Cr7 r7 0 10f
Cr8 r8 0 10f
Cr9 r9 0 10f
Cr11 r11 0 10f
Cr12 r12 0 10f
Cr13 r13 0 10f
Cr14 r14 0 10f
Cr15 r15 0 10f
Cpgw pgw 0 140f

* ROWS
* bit (5, 2) programmed in the selected row and (10, 5) in the selected column; every intact
* oxide breaks only after a millisecond, so no case here programs a bit
XR5 r5 pgw 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7
+ d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7 vgl pbs rl vpp vmid vrbias 0 af_row
+ prog2=1 tb0=1m tb1=1m tb3=1m tb4=1m tb5=1m tb6=1m tb7=1m
XR10 r10 pgw 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7
+ d10_0 d10_1 d10_2 d10_3 d10_4 d10_5 d10_6 d10_7 vgl pbs rl vpp vmid vrbias 0 af_row
+ prog5=1 tb0=1m tb1=1m tb2=1m tb3=1m tb4=1m tb6=1m tb7=1m

* COLUMNS
* as in af_array: BL and SL run 16 rows of 12 um of Metal2
XCA0 k0 pgw con0 coff0 conb0 vmid 0 af_pgsel
XCS0 con0 coff0 conh0 conhb0 rl vpp vmid vrbias 0 af_vppshift
XBD0 conhb0 bld0 vpp vmid 0 af_bldrv
RBL0 bld0 bl0 17
XSD0 sl0 k0 pgs ppw vmid vrbias 0 af_sldrv
CBL0 bl0 0 25f
CSL0 sl0 0 25f
XCA1 k1 pgw con1 coff1 conb1 vmid 0 af_pgsel
XCS1 con1 coff1 conh1 conhb1 rl vpp vmid vrbias 0 af_vppshift
XBD1 conhb1 bld1 vpp vmid 0 af_bldrv
RBL1 bld1 bl1 17
XSD1 sl1 k1 pgs ppw vmid vrbias 0 af_sldrv
CBL1 bl1 0 25f
CSL1 sl1 0 25f
XCA2 k2 pgw con2 coff2 conb2 vmid 0 af_pgsel
XCS2 con2 coff2 conh2 conhb2 rl vpp vmid vrbias 0 af_vppshift
XBD2 conhb2 bld2 vpp vmid 0 af_bldrv
RBL2 bld2 bl2 17
XSD2 sl2 k2 pgs ppw vmid vrbias 0 af_sldrv
CBL2 bl2 0 25f
CSL2 sl2 0 25f
XCA3 k3 pgw con3 coff3 conb3 vmid 0 af_pgsel
XCS3 con3 coff3 conh3 conhb3 rl vpp vmid vrbias 0 af_vppshift
XBD3 conhb3 bld3 vpp vmid 0 af_bldrv
RBL3 bld3 bl3 17
XSD3 sl3 k3 pgs ppw vmid vrbias 0 af_sldrv
CBL3 bl3 0 25f
CSL3 sl3 0 25f
XCA4 k4 pgw con4 coff4 conb4 vmid 0 af_pgsel
XCS4 con4 coff4 conh4 conhb4 rl vpp vmid vrbias 0 af_vppshift
XBD4 conhb4 bld4 vpp vmid 0 af_bldrv
RBL4 bld4 bl4 17
XSD4 sl4 k4 pgs ppw vmid vrbias 0 af_sldrv
CBL4 bl4 0 25f
CSL4 sl4 0 25f
XCA5 k5 pgw con5 coff5 conb5 vmid 0 af_pgsel
XCS5 con5 coff5 conh5 conhb5 rl vpp vmid vrbias 0 af_vppshift
XBD5 conhb5 bld5 vpp vmid 0 af_bldrv
RBL5 bld5 bl5 17
XSD5 sl5 k5 pgs ppw vmid vrbias 0 af_sldrv
CBL5 bl5 0 25f
CSL5 sl5 0 25f
XCA6 k6 pgw con6 coff6 conb6 vmid 0 af_pgsel
XCS6 con6 coff6 conh6 conhb6 rl vpp vmid vrbias 0 af_vppshift
XBD6 conhb6 bld6 vpp vmid 0 af_bldrv
RBL6 bld6 bl6 17
XSD6 sl6 k6 pgs ppw vmid vrbias 0 af_sldrv
CBL6 bl6 0 25f
CSL6 sl6 0 25f
XCA7 k7 pgw con7 coff7 conb7 vmid 0 af_pgsel
XCS7 con7 coff7 conh7 conhb7 rl vpp vmid vrbias 0 af_vppshift
XBD7 conhb7 bld7 vpp vmid 0 af_bldrv
RBL7 bld7 bl7 17
XSD7 sl7 k7 pgs ppw vmid vrbias 0 af_sldrv
CBL7 bl7 0 25f
CSL7 sl7 0 25f

