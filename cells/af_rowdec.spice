.subckt af_rowdec A0 A0B A1 A1B A2 A2B A3 A3B EN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 VMID VSS
* every stack node is tied to VSS while the device above it is off
* --- predecode PA0 = A0B A1B EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) roughly balance the edges into one inverter
XMPA0a PAN0 A0B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA0b PAN0 A1B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA0c PAN0 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA0a PAN0_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA0b PAN0_s1 A1B PAN0_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA0c PAN0 A0B PAN0_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN0_s1 to VSS while A0B is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA0a PAN0_s1 A0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA0b PAN0_s0 A1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives four NAND2 inputs (about 15 fF with wire)
XMPAI0 PA0 PAN0 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNAI0: pull-down of the same inverter
XMNAI0 PA0 PAN0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- predecode PA1 = A0 A1B EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) roughly balance the edges into one inverter
XMPA1a PAN1 A0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA1b PAN1 A1B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA1c PAN1 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA1a PAN1_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA1b PAN1_s1 A1B PAN1_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA1c PAN1 A0 PAN1_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN1_s1 to VSS while A0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA1a PAN1_s1 A0B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA1b PAN1_s0 A1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives four NAND2 inputs (about 15 fF with wire)
XMPAI1 PA1 PAN1 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNAI1: pull-down of the same inverter
XMNAI1 PA1 PAN1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- predecode PA2 = A0B A1 EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) roughly balance the edges into one inverter
XMPA2a PAN2 A0B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA2b PAN2 A1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA2c PAN2 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA2a PAN2_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA2b PAN2_s1 A1 PAN2_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA2c PAN2 A0B PAN2_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN2_s1 to VSS while A0B is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA2a PAN2_s1 A0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA2b PAN2_s0 A1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives four NAND2 inputs (about 15 fF with wire)
XMPAI2 PA2 PAN2 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNAI2: pull-down of the same inverter
XMNAI2 PA2 PAN2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- predecode PA3 = A0 A1 EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) roughly balance the edges into one inverter
XMPA3a PAN3 A0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA3b PAN3 A1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA3c PAN3 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA3a PAN3_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA3b PAN3_s1 A1 PAN3_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA3c PAN3 A0 PAN3_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN3_s1 to VSS while A0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA3a PAN3_s1 A0B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA3b PAN3_s0 A1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives four NAND2 inputs (about 15 fF with wire)
XMPAI3 PA3 PAN3 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNAI3: pull-down of the same inverter
XMNAI3 PA3 PAN3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- predecode PB0 = A2B A3B
* NAND2 pull-up; 1u/1u into one inverter
XMPB0a PBN0 A2B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPB0b PBN0 A3B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNB0a PBN0_s0 A3B VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNB0b PBN0 A2B PBN0_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node PBN0_s0 to VSS while A2B is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTB0a PBN0_s0 A2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PB inverter: drives four NAND2 inputs
XMPBI0 PB0 PBN0 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNBI0: pull-down of the same inverter
XMNBI0 PB0 PBN0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- predecode PB1 = A2 A3B
* NAND2 pull-up; 1u/1u into one inverter
XMPB1a PBN1 A2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPB1b PBN1 A3B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNB1a PBN1_s0 A3B VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNB1b PBN1 A2 PBN1_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node PBN1_s0 to VSS while A2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTB1a PBN1_s0 A2B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PB inverter: drives four NAND2 inputs
XMPBI1 PB1 PBN1 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNBI1: pull-down of the same inverter
XMNBI1 PB1 PBN1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- predecode PB2 = A2B A3
* NAND2 pull-up; 1u/1u into one inverter
XMPB2a PBN2 A2B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPB2b PBN2 A3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNB2a PBN2_s0 A3 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNB2b PBN2 A2B PBN2_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node PBN2_s0 to VSS while A2B is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTB2a PBN2_s0 A2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PB inverter: drives four NAND2 inputs
XMPBI2 PB2 PBN2 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNBI2: pull-down of the same inverter
XMNBI2 PB2 PBN2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- predecode PB3 = A2 A3
* NAND2 pull-up; 1u/1u into one inverter
XMPB3a PBN3 A2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPB3b PBN3 A3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNB3a PBN3_s0 A3 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNB3b PBN3 A2 PBN3_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node PBN3_s0 to VSS while A2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTB3a PBN3_s0 A2B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PB inverter: drives four NAND2 inputs
XMPBI3 PB3 PBN3 VMID VMID sg13_hv_pmos w=3u l=0.4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* MNBI3: pull-down of the same inverter
XMNBI3 PB3 PBN3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* --- output R0 = PA0 PB0
* NAND2 pull-up; 1u/1u into the output inverter
XMPR0a RN0 PA0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR0b RN0 PB0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR0a RN0_s0 PB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR0b RN0 PA0 RN0_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN0_s0 to VSS while PA0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR0a RN0_s0 PAN0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI0 R0 RN0 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI0: pull-down of the same inverter
XMNRI0 R0 RN0 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R1 = PA1 PB0
* NAND2 pull-up; 1u/1u into the output inverter
XMPR1a RN1 PA1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR1b RN1 PB0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR1a RN1_s0 PB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR1b RN1 PA1 RN1_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN1_s0 to VSS while PA1 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR1a RN1_s0 PAN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI1 R1 RN1 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI1: pull-down of the same inverter
XMNRI1 R1 RN1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R2 = PA2 PB0
* NAND2 pull-up; 1u/1u into the output inverter
XMPR2a RN2 PA2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR2b RN2 PB0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR2a RN2_s0 PB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR2b RN2 PA2 RN2_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN2_s0 to VSS while PA2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR2a RN2_s0 PAN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI2 R2 RN2 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI2: pull-down of the same inverter
XMNRI2 R2 RN2 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R3 = PA3 PB0
* NAND2 pull-up; 1u/1u into the output inverter
XMPR3a RN3 PA3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR3b RN3 PB0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR3a RN3_s0 PB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR3b RN3 PA3 RN3_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN3_s0 to VSS while PA3 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR3a RN3_s0 PAN3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI3 R3 RN3 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI3: pull-down of the same inverter
XMNRI3 R3 RN3 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R4 = PA0 PB1
* NAND2 pull-up; 1u/1u into the output inverter
XMPR4a RN4 PA0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR4b RN4 PB1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR4a RN4_s0 PB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR4b RN4 PA0 RN4_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN4_s0 to VSS while PA0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR4a RN4_s0 PAN0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI4 R4 RN4 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI4: pull-down of the same inverter
XMNRI4 R4 RN4 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R5 = PA1 PB1
* NAND2 pull-up; 1u/1u into the output inverter
XMPR5a RN5 PA1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR5b RN5 PB1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR5a RN5_s0 PB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR5b RN5 PA1 RN5_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN5_s0 to VSS while PA1 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR5a RN5_s0 PAN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI5 R5 RN5 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI5: pull-down of the same inverter
XMNRI5 R5 RN5 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R6 = PA2 PB1
* NAND2 pull-up; 1u/1u into the output inverter
XMPR6a RN6 PA2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR6b RN6 PB1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR6a RN6_s0 PB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR6b RN6 PA2 RN6_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN6_s0 to VSS while PA2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR6a RN6_s0 PAN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI6 R6 RN6 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI6: pull-down of the same inverter
XMNRI6 R6 RN6 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R7 = PA3 PB1
* NAND2 pull-up; 1u/1u into the output inverter
XMPR7a RN7 PA3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR7b RN7 PB1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR7a RN7_s0 PB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR7b RN7 PA3 RN7_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN7_s0 to VSS while PA3 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR7a RN7_s0 PAN3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI7 R7 RN7 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI7: pull-down of the same inverter
XMNRI7 R7 RN7 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R8 = PA0 PB2
* NAND2 pull-up; 1u/1u into the output inverter
XMPR8a RN8 PA0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR8b RN8 PB2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR8a RN8_s0 PB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR8b RN8 PA0 RN8_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN8_s0 to VSS while PA0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR8a RN8_s0 PAN0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI8 R8 RN8 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI8: pull-down of the same inverter
XMNRI8 R8 RN8 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R9 = PA1 PB2
* NAND2 pull-up; 1u/1u into the output inverter
XMPR9a RN9 PA1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR9b RN9 PB2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR9a RN9_s0 PB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR9b RN9 PA1 RN9_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN9_s0 to VSS while PA1 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR9a RN9_s0 PAN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI9 R9 RN9 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI9: pull-down of the same inverter
XMNRI9 R9 RN9 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R10 = PA2 PB2
* NAND2 pull-up; 1u/1u into the output inverter
XMPR10a RN10 PA2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR10b RN10 PB2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR10a RN10_s0 PB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR10b RN10 PA2 RN10_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN10_s0 to VSS while PA2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR10a RN10_s0 PAN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI10 R10 RN10 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI10: pull-down of the same inverter
XMNRI10 R10 RN10 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R11 = PA3 PB2
* NAND2 pull-up; 1u/1u into the output inverter
XMPR11a RN11 PA3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR11b RN11 PB2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR11a RN11_s0 PB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR11b RN11 PA3 RN11_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN11_s0 to VSS while PA3 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR11a RN11_s0 PAN3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI11 R11 RN11 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI11: pull-down of the same inverter
XMNRI11 R11 RN11 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R12 = PA0 PB3
* NAND2 pull-up; 1u/1u into the output inverter
XMPR12a RN12 PA0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR12b RN12 PB3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR12a RN12_s0 PB3 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR12b RN12 PA0 RN12_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN12_s0 to VSS while PA0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR12a RN12_s0 PAN0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI12 R12 RN12 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI12: pull-down of the same inverter
XMNRI12 R12 RN12 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R13 = PA1 PB3
* NAND2 pull-up; 1u/1u into the output inverter
XMPR13a RN13 PA1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR13b RN13 PB3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR13a RN13_s0 PB3 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR13b RN13 PA1 RN13_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN13_s0 to VSS while PA1 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR13a RN13_s0 PAN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI13 R13 RN13 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI13: pull-down of the same inverter
XMNRI13 R13 RN13 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R14 = PA2 PB3
* NAND2 pull-up; 1u/1u into the output inverter
XMPR14a RN14 PA2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR14b RN14 PB3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR14a RN14_s0 PB3 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR14b RN14 PA2 RN14_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN14_s0 to VSS while PA2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR14a RN14_s0 PAN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI14 R14 RN14 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI14: pull-down of the same inverter
XMNRI14 R14 RN14 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output R15 = PA3 PB3
* NAND2 pull-up; 1u/1u into the output inverter
XMPR15a RN15 PA3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPR15b RN15 PB3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNR15a RN15_s0 PB3 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNR15b RN15 PA3 RN15_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node RN15_s0 to VSS while PA3 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTR15a RN15_s0 PAN3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF (one af_rowdrv input plus wire) in about 0.2 ns at ss_cold
XMPRI15 R15 RN15 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNRI15: pull-down of the same inverter
XMNRI15 R15 RN15 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends af_rowdec
