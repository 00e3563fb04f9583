.subckt af_colmux D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 LAT Q QB VMID VSS
* GROUP 0: M0 = not (R0 D0 + ... + R3 D3)
* AOI pull-up: four parallel pairs in series; 4u each (3u gave 0.99 ns D to Q at ss_cold)
XMPR0 M0_p0 R0 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 0, D side
XMPD0 M0_p0 D0 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, R side
XMPR1 M0_p1 R1 M0_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, D side
XMPD1 M0_p1 D1 M0_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, R side
XMPR2 M0_p2 R2 M0_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, D side
XMPD2 M0_p2 D2 M0_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, R side
XMPR3 M0 R3 M0_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, D side
XMPD3 M0 D3 M0_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* AOI pull-down: D on top, R below (2-stack), 1.5u
XMND0 M0 D0 M0_n0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 0, R
XMNR0 M0_n0 R0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, D
XMND1 M0 D1 M0_n1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, R
XMNR1 M0_n1 R1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, D
XMND2 M0 D2 M0_n2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, R
XMNR2 M0_n2 R2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, D
XMND3 M0 D3 M0_n3 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, R
XMNR3 M0_n3 R3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* GROUP 1: M1 = not (R4 D4 + ... + R7 D7)
* AOI pull-up: four parallel pairs in series; 4u each (3u gave 0.99 ns D to Q at ss_cold)
XMPR4 M1_p0 R4 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 0, D side
XMPD4 M1_p0 D4 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, R side
XMPR5 M1_p1 R5 M1_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, D side
XMPD5 M1_p1 D5 M1_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, R side
XMPR6 M1_p2 R6 M1_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, D side
XMPD6 M1_p2 D6 M1_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, R side
XMPR7 M1 R7 M1_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, D side
XMPD7 M1 D7 M1_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* AOI pull-down: D on top, R below (2-stack), 1.5u
XMND4 M1 D4 M1_n0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 0, R
XMNR4 M1_n0 R4 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, D
XMND5 M1 D5 M1_n1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, R
XMNR5 M1_n1 R5 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, D
XMND6 M1 D6 M1_n2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, R
XMNR6 M1_n2 R6 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, D
XMND7 M1 D7 M1_n3 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, R
XMNR7 M1_n3 R7 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* GROUP 2: M2 = not (R8 D8 + ... + R11 D11)
* AOI pull-up: four parallel pairs in series; 4u each (3u gave 0.99 ns D to Q at ss_cold)
XMPR8 M2_p0 R8 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 0, D side
XMPD8 M2_p0 D8 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, R side
XMPR9 M2_p1 R9 M2_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, D side
XMPD9 M2_p1 D9 M2_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, R side
XMPR10 M2_p2 R10 M2_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, D side
XMPD10 M2_p2 D10 M2_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, R side
XMPR11 M2 R11 M2_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, D side
XMPD11 M2 D11 M2_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* AOI pull-down: D on top, R below (2-stack), 1.5u
XMND8 M2 D8 M2_n0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 0, R
XMNR8 M2_n0 R8 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, D
XMND9 M2 D9 M2_n1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, R
XMNR9 M2_n1 R9 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, D
XMND10 M2 D10 M2_n2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, R
XMNR10 M2_n2 R10 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, D
XMND11 M2 D11 M2_n3 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, R
XMNR11 M2_n3 R11 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* GROUP 3: M3 = not (R12 D12 + ... + R15 D15)
* AOI pull-up: four parallel pairs in series; 4u each (3u gave 0.99 ns D to Q at ss_cold)
XMPR12 M3_p0 R12 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 0, D side
XMPD12 M3_p0 D12 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, R side
XMPR13 M3_p1 R13 M3_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 1, D side
XMPD13 M3_p1 D13 M3_p0 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, R side
XMPR14 M3_p2 R14 M3_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 2, D side
XMPD14 M3_p2 D14 M3_p1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, R side
XMPR15 M3 R15 M3_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up pair 3, D side
XMPD15 M3 D15 M3_p2 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* AOI pull-down: D on top, R below (2-stack), 1.5u
XMND12 M3 D12 M3_n0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 0, R
XMNR12 M3_n0 R12 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, D
XMND13 M3 D13 M3_n1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 1, R
XMNR13 M3_n1 R13 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, D
XMND14 M3 D14 M3_n2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 2, R
XMNR14 M3_n2 R14 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, D
XMND15 M3 D15 M3_n3 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* pull-down leg 3, R
XMNR15 M3_n3 R15 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- Z = not (M0 M1 M2 M3) = D of the selected row
* NAND4: only the selected group moves; 2.5u series NMOS (4-stack), 1.5u PMOS
XMPZa Z M0 VMID VMID sg13_hv_pmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* parallel pull-up 1
XMPZb Z M1 VMID VMID sg13_hv_pmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* parallel pull-up 2
XMPZc Z M2 VMID VMID sg13_hv_pmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* parallel pull-up 3
XMPZd Z M3 VMID VMID sg13_hv_pmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 0
XMNZa Z_s0 M3 VSS VSS sg13_hv_nmos w=2.5u l=0.45u ad=0.85p as=0.85p pd=5.68u ps=5.68u
* series pull-down 1
XMNZb Z_s1 M2 Z_s0 VSS sg13_hv_nmos w=2.5u l=0.45u ad=0.85p as=0.85p pd=5.68u ps=5.68u
* series pull-down 2
XMNZc Z_s2 M1 Z_s1 VSS sg13_hv_nmos w=2.5u l=0.45u ad=0.85p as=0.85p pd=5.68u ps=5.68u
* series pull-down 3
XMNZd Z M0 Z_s2 VSS sg13_hv_nmos w=2.5u l=0.45u ad=0.85p as=0.85p pd=5.68u ps=5.68u
* local LATB for the clocked inverters; 3u/2u holds LATB against the QI edge coupled through the 3u clock PMOS (with 1u/0.5u LATB dipped to -0.3 V)
XMPLB LATB LAT VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNLB: pull-down of the same inverter
XMNLB LATB LAT VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- clocked input inverter: QI = not Z while LAT is high; clock devices on the output side,
* and their inner nodes tied to the rails while the clock is off (with the clock device at the rail
* the inner node was left at -0.43 V when LAT fell: 4.0 V across the data NMOS at vread 3.6)
* data PMOS, 3u (2-stack)
XMPI2 QI_p Z VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* clock PMOS, output side, 3u
XMPI1 QI LATB QI_p VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* tie of QI_p to VMID while LAT is low (clock PMOS off)
XMTI1 QI_p LAT VMID VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* clock NMOS, output side, 2u (beats the 1u keeper)
XMNI1 QI LAT QI_n VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* data NMOS, 2u
XMNI2 QI_n Z VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of QI_n to VSS while LAT is low (clock NMOS off)
XMTI2 QI_n LATB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- clocked keeper: QI = not Q while LAT is low; clock devices on the output side
* keeper data PMOS, 1.5u: holds QI against the clock-edge kick (0.5u let QI rise 0.3 V over VMID when LAT fell); still 2x weaker than the 3u input stage
XMPK2 QK_p Q VMID VMID sg13_hv_pmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* keeper clock PMOS
XMPK1 QI LAT QK_p VMID sg13_hv_pmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* keeper clock NMOS
XMNK1 QI LATB QK_n VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* keeper data NMOS
XMNK2 QK_n Q VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Q driver: 3u/1.5u for af_outshift (about 20 fF with wire)
XMPQ Q QI VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNQ: pull-down of the same inverter
XMNQ Q QI VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* QB = not Q, 2u/1u for about 10 fF
XMPQB QB Q VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNQB: pull-down of the same inverter
XMNQB QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_colmux
