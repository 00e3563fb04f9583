.subckt af_rowdrv SEL PGM SEN GISO PWISO RDENB PARK VMID VRB VSS
* PGMB = not PGM: TG NMOS gate, GN gate and ties
XMPPB PGMB PGM VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNPB: pull-down of the same inverter
XMNPB PGMB PGM VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SELB = not SEL: ties only
XMPSB SELB SEL VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNSB: pull-down of the same inverter
XMNSB SELB SEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SENB = not SEN: tie of the OAI PMOS stack
XMPNB SENB SEN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNNB: pull-down of the same inverter
XMNNB SENB SEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- E = not (SEL (SEN + PGM)): OAI21
* OAI pull-up on SEL, 1u
XMPE1 E SEL VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* OAI pull-up stack PGM then SEN, 2u each (2-stack)
XMPE2 E_p PGM VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* second device of the stack
XMPE3 E SEN E_p VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of E_p to VMID while SEN is high (MPE3 off), so E_p never floats above VMID
XMTE1 E_p SENB VMID VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* OAI pull-down, SEL on top, 2u (2-stack)
XMNE1 E SEL E_n VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* OAI pull-down, SEN
XMNE2 E_n SEN VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* OAI pull-down, PGM
XMNE3 E_n PGM VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of E_n to VSS while SEL is low (MNE1 off), so E_n never floats below 0
XMTE2 E_n SELB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* EB = not E, 2u/1u drives the two output inverters
XMPEI EB E VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNEI: pull-down of the same inverter
XMNEI EB E VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* RDENB driver: 6u/3u for about 60 fF (8 sense enables plus wire) in about 0.2 ns
XMPRD RDENB EB VMID VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MNRD: pull-down of the same inverter
XMNRD RDENB EB VSS VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* PARK driver: same inverter as RDENB from the same node, so the two switch together
XMPPK PARK EB VMID VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MNPK: pull-down of the same inverter
XMNPK PARK EB VSS VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* --- GSP = not (PGM SEL): gate of the GISO PMOS from VMID and start of the PWISO chain
* NAND2 2u/2u
XMPGa GSP PGM VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* parallel pull-up 1
XMPGb GSP SEL VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series pull-down 0
XMNGa GSP_s0 SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* series pull-down 1
XMNGb GSP PGM GSP_s0 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of stack node GSP_s0 to VSS while PGM is low (gate = its complement): without it two series devices turning off together trapped their channel charge and left the node at -0.43 V (VMID + 0.43 across the top device)
XMTGa GSP_s0 PGMB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* --- GN = PGM and not SEL = not (PGMB + SEL): NOR2
* NOR2 pull-up stack, 2u each
XMPN1 GN_p PGMB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* second device of the stack
XMPN2 GN SEL GN_p VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of GN_p to VMID while SEL is high (MPN2 off)
XMTN1 GN_p SELB VMID VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NOR2 pull-down, 1u
XMNN1 GN PGMB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* NOR2 pull-down, 1u
XMNN2 GN SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* --- GISO drivers
* TG PMOS from VRB, on in read (gate PGM = 0): n-well on VMID so that GISO = VMID in program does not forward-bias it; body effect (Vsb = VMID - VRB) and Vsg = VRB only make it weak, hence 6u (GISO settles well within the mode-entry time)
XMPG1 GISO PGM VRB VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* TG NMOS from VRB, gate PGMB = VMID in read: pulls GISO most of the way to VRB fast; off in program
XMNG1 GISO PGMB VRB VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* GISO to VMID for the selected row in program, 4u for 100 fF in under 1 ns
XMPG2 GISO GSP VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* GISO to 0 for the other rows in program, 2u
XMNG2 GISO GN VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- PWISO = PGM SEL, three inverters from GSP, tapered for 2 pF
* PWISO chain stage 1, 1u/0.5u
XMPW1 PWA GSP VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNW1: pull-down of the same inverter
XMNW1 PWA GSP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PWISO chain stage 2, 4u/2u (taper about 4)
XMPW2 PWB PWA VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MNW2: pull-down of the same inverter
XMNW2 PWB PWA VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* PWISO driver: 16u/8u, 2 pF from 0 to VMID in about 5 ns at ss_cold (mode change, not in the access path); NMOS bulk on the substrate, PWISO <= VMID <= 3.53 V in program
XMPW3 PWISO PWB VMID VMID sg13_hv_pmos w=16u l=0.4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* MNW3: pull-down of the same inverter
XMNW3 PWISO PWB VSS VSS sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends af_rowdrv
