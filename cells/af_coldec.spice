.subckt af_coldec C0 C0B C1 C1B C2 C2B EN K0 K1 K2 K3 K4 K5 K6 K7 VMID VSS
* every stack node is tied to VSS while the device above it is off
* --- predecode PA0 = C0B C1B EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) into one inverter
XMPA0a PAN0 C0B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA0b PAN0 C1B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA0c PAN0 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA0a PAN0_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA0b PAN0_s1 C1B PAN0_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA0c PAN0 C0B PAN0_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN0_s1 to VSS while C0B is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA0a PAN0_s1 C0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA0b PAN0_s0 C1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives two NAND2 inputs
XMPAI0 PA0 PAN0 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNAI0: pull-down of the same inverter
XMNAI0 PA0 PAN0 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- predecode PA1 = C0 C1B EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) into one inverter
XMPA1a PAN1 C0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA1b PAN1 C1B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA1c PAN1 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA1a PAN1_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA1b PAN1_s1 C1B PAN1_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA1c PAN1 C0 PAN1_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN1_s1 to VSS while C0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA1a PAN1_s1 C0B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA1b PAN1_s0 C1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives two NAND2 inputs
XMPAI1 PA1 PAN1 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNAI1: pull-down of the same inverter
XMNAI1 PA1 PAN1 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- predecode PA2 = C0B C1 EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) into one inverter
XMPA2a PAN2 C0B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA2b PAN2 C1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA2c PAN2 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA2a PAN2_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA2b PAN2_s1 C1 PAN2_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA2c PAN2 C0B PAN2_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN2_s1 to VSS while C0B is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA2a PAN2_s1 C0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA2b PAN2_s0 C1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives two NAND2 inputs
XMPAI2 PA2 PAN2 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNAI2: pull-down of the same inverter
XMNAI2 PA2 PAN2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- predecode PA3 = C0 C1 EN
* NAND3 pull-up; 1u PMOS, 1.5u series NMOS (3-stack) into one inverter
XMPA3a PAN3 C0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPA3b PAN3 C1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 2
XMPA3c PAN3 EN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNA3a PAN3_s0 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 1
XMNA3b PAN3_s1 C1 PAN3_s0 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* series pull-down 2
XMNA3c PAN3 C0 PAN3_s1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* tie of stack node PAN3_s1 to VSS while C0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTA3a PAN3_s1 C0B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* tie of the next stack node, same reason
XMTA3b PAN3_s0 C1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PA inverter: drives two NAND2 inputs
XMPAI3 PA3 PAN3 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNAI3: pull-down of the same inverter
XMNAI3 PA3 PAN3 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- output K0 = PA0 C2B
* NAND2 pull-up; 1u/1u into the output inverter
XMPK0a KN0 PA0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK0b KN0 C2B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK0a KN0_s0 C2B VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK0b KN0 PA0 KN0_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN0_s0 to VSS while PA0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK0a KN0_s0 PAN0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI0 K0 KN0 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI0: pull-down of the same inverter
XMNKI0 K0 KN0 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output K1 = PA1 C2B
* NAND2 pull-up; 1u/1u into the output inverter
XMPK1a KN1 PA1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK1b KN1 C2B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK1a KN1_s0 C2B VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK1b KN1 PA1 KN1_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN1_s0 to VSS while PA1 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK1a KN1_s0 PAN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI1 K1 KN1 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI1: pull-down of the same inverter
XMNKI1 K1 KN1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output K2 = PA2 C2B
* NAND2 pull-up; 1u/1u into the output inverter
XMPK2a KN2 PA2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK2b KN2 C2B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK2a KN2_s0 C2B VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK2b KN2 PA2 KN2_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN2_s0 to VSS while PA2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK2a KN2_s0 PAN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI2 K2 KN2 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI2: pull-down of the same inverter
XMNKI2 K2 KN2 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output K3 = PA3 C2B
* NAND2 pull-up; 1u/1u into the output inverter
XMPK3a KN3 PA3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK3b KN3 C2B VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK3a KN3_s0 C2B VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK3b KN3 PA3 KN3_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN3_s0 to VSS while PA3 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK3a KN3_s0 PAN3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI3 K3 KN3 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI3: pull-down of the same inverter
XMNKI3 K3 KN3 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output K4 = PA0 C2
* NAND2 pull-up; 1u/1u into the output inverter
XMPK4a KN4 PA0 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK4b KN4 C2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK4a KN4_s0 C2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK4b KN4 PA0 KN4_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN4_s0 to VSS while PA0 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK4a KN4_s0 PAN0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI4 K4 KN4 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI4: pull-down of the same inverter
XMNKI4 K4 KN4 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output K5 = PA1 C2
* NAND2 pull-up; 1u/1u into the output inverter
XMPK5a KN5 PA1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK5b KN5 C2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK5a KN5_s0 C2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK5b KN5 PA1 KN5_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN5_s0 to VSS while PA1 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK5a KN5_s0 PAN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI5 K5 KN5 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI5: pull-down of the same inverter
XMNKI5 K5 KN5 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output K6 = PA2 C2
* NAND2 pull-up; 1u/1u into the output inverter
XMPK6a KN6 PA2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK6b KN6 C2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK6a KN6_s0 C2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK6b KN6 PA2 KN6_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN6_s0 to VSS while PA2 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK6a KN6_s0 PAN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI6 K6 KN6 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI6: pull-down of the same inverter
XMNKI6 K6 KN6 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- output K7 = PA3 C2
* NAND2 pull-up; 1u/1u into the output inverter
XMPK7a KN7 PA3 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel pull-up 1
XMPK7b KN7 C2 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 0
XMNK7a KN7_s0 C2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pull-down 1
XMNK7b KN7 PA3 KN7_s0 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tie of stack node KN7_s0 to VSS while PA3 is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTK7a KN7_s0 PAN3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output driver: 4u/2u for about 30 fF in about 0.2 ns at ss_cold
XMPKI7 K7 KN7 VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNKI7: pull-down of the same inverter
XMNKI7 K7 KN7 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends af_coldec
