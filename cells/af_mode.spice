.subckt af_mode PGM_M PP_M RE_M PLV VDD PGS PGW PPW LEN REW VMID VSS

* VDD-GOOD DETECTOR
* trips at 0.79 to 0.97 V of VDD rising and 0.53 to 0.84 V falling over the corners (1 and 2 us ramps); the pull-up is gated by VDD so it weakens as VDD comes up, 0.35 uA at 3.6 V and 125 C once VDD is good
* MDN: long, sets the trip against the pull-up
XMDN BAD0 VDD VSS VSS sg13_hv_nmos w=0.3u l=1.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MDP: long and narrow: the detector's only static current
XMDP BAD0 VDD VMID VMID sg13_hv_pmos w=0.3u l=30u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* couple BAD0 to VMID: while VMID comes up with VDD absent, the pull-up's own channel charge would drag BAD0 low
XCDU VMID BAD0 cap_cmim w=3u l=3u
* MO1P: minimum, light load on BAD0
XMO1P OK1 BAD0 VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MO1N: wide, so the stage trips low and BAD0 only has to rise 0.6 V at power-down
XMO1N OK1 BAD0 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MO2P: minimum inverter, 2:1
XMO2P BAD2 OK1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO2N: same inverter
XMO2N BAD2 OK1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MO3P: drives seven gates
XMO3P VDDOK BAD2 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MO3N: same inverter
XMO3N VDDOK BAD2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO4P: minimum inverter
XMO4P VDDBAD VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO4N: same inverter
XMO4N VDDBAD VDDOK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* late copy for the read enable: six stages behind VDDOK, so the read enable cannot open before PGS has risen when VDD comes up with PGM_M and RE_M both high
* MO5P: minimum inverter, delay only
XMO5P OK5 VDDBAD VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO5N: same inverter
XMO5N OK5 VDDBAD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MO6P: minimum inverter, delay only
XMO6P BAD6 OK5 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO6N: same inverter
XMO6N BAD6 OK5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MO7P: minimum inverter, delay only
XMO7P OK7 BAD6 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO7N: same inverter
XMO7N OK7 BAD6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MO8P: minimum inverter, also a stack tie
XMO8P LATEBAD OK7 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO8N: same inverter
XMO8N LATEBAD OK7 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MO9P: minimum inverter, one gate
XMO9P LATEOK LATEBAD VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MO9N: same inverter
XMO9N LATEOK LATEBAD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT COMPLEMENTS
* MIPP: minimum inverter, ties only
XMIPP PGMB PGM_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MIPN: same inverter
XMIPN PGMB PGM_M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MILP: minimum inverter, ties only
XMILP PLVB PLV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MILN: same inverter
XMILN PLVB PLV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MIRP: minimum inverter, tie only
XMIRP REB RE_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MIRN: same inverter
XMIRN REB RE_M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MIQP: minimum inverter, tie only
XMIQP PPB PP_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MIQN: same inverter
XMIQN PPB PP_M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PROGRAM-LEVEL LATCH
* Q = PGM_M VDDOK (PLV + Q): set by PLV, cleared by PGM_M low or VDD bad
* MQN1: three-stack, 1u; the latch is not in a timing path
XMQN1 QB PGM_M QN1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MQN2: second of the stack
XMQN2 QN1 VDDOK QN2 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MQN3: set by PLV
XMQN3 QN2 PLV VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MQN4: holds Q
XMQN4 QN2 Q VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MQP1: minimum
XMQP1 QB PGM_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MQP2: minimum
XMQP2 QB VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MQP3: two-stack, 2u
XMQP3 QP1 Q VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MQP4: second of the stack
XMQP4 QB PLV QP1 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stack ties: each node held at its rail while the device above it is off
* MQT1: tie, minimum
XMQT1 QN1 PGMB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MQT2: tie, minimum
XMQT2 QN2 VDDBAD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MQT3: tie, minimum
XMQT3 QP1 PLVB VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MQIP: minimum inverter
XMQIP Q QB VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MQIN: same inverter
XMQIN Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ARRAY IN PROGRAM
* PGMA = VDDOK (PGM_M QB + PLV)
* MAN1: two-stack, 2u: drives the delay and both output gates
XMAN1 PGMAB VDDOK AN1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAN2: PLV branch
XMAN2 AN1 PLV VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAN3: three-stack branch, 2u
XMAN3 AN1 PGM_M AN2 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAN4: third of the stack
XMAN4 AN2 QB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAP1: single device, 1u
XMAP1 PGMAB VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MAP2: two-stack, 2u
XMAP2 AP1 PGM_M VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAP3: parallel to XMAP2
XMAP3 AP1 QB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAP4: second of the stack
XMAP4 PGMAB PLV AP1 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAT1: tie, minimum
XMAT1 AN1 VDDBAD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MAT2: tie, minimum
XMAT2 AN2 PGMB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MAT3: tie, minimum
XMAT3 AP1 PLVB VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MAIP: 2:1, fans out to three gates
XMAIP PGMA PGMAB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MAIN: same inverter
XMAIN PGMA PGMAB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DELAY
* D = PGMA delayed by tau, 14 to 42 ns over the corners, at least four well fall times; rhigh falls about 40% from 27 to 125 C, so its hot value sets the size
* MDRP: drives the RC, far below the resistor
XMDRP DRB PGMA VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MDRN: same inverter
XMDRN DRB PGMA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRD DRB RC VSS rhigh w=0.5u l=45u
* capacitor to VMID, not ground: RC then follows VMID at power-up and D starts low
XCD VMID RC cap_cmim w=12u l=12u
* plain inverter on the slow RC node, no feedback: the Schmitt trigger's regenerative snap
* had stopped the mode bench at sf_cold
* MSN1: long, so the crowbar current of the 20 ns ramp stays small
XMSN1 SO RC VSS VSS sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MSP1: long, 2:1 to the NMOS
XMSP1 SO RC VMID VMID sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MDIP: minimum inverter
XMDIP DN SO VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MDIN: same inverter
XMDIN DN SO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MDBP: 4u/2u, stiff: the falling PGSB kicked D 0.2 V below ground through the NOR's gate-drain capacitance
XMDBP D DN VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MDBN: same inverter
XMDBN D DN VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SOURCE LINES IN PROGRAM
* PGS = PGMA + D, rises first and falls last
* MGSN1: NOR pull-down, 1u
XMGSN1 PGSB PGMA VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MGSN2: parallel
XMGSN2 PGSB D VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MGSP1: NOR two-stack, 2u
XMGSP1 GS1 PGMA VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MGSP2: second of the stack
XMGSP2 PGSB D GS1 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MGST: tie, minimum
XMGST GS1 DN VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MGSIP: 4u/2u for 40 fF of source-line driver gates
XMGSIP PGS PGSB VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MGSIN: same inverter
XMGSIN PGS PGSB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WELLS, SELECTS AND COLUMN DECODE IN PROGRAM
* PGW = PGMA D, rises last and falls first
* MGWN1: NAND two-stack, 2u
XMGWN1 PGWB D GW1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MGWN2: second of the stack
XMGWN2 GW1 PGMA VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MGWP1: NAND pull-up, 2u
XMGWP1 PGWB D VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MGWP2: parallel
XMGWP2 PGWB PGMA VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MGWT: tie, minimum
XMGWT GW1 DN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MGWIP: 12u/6u for 300 fF (row drivers, program selects, column decode) in about 1 ns
XMGWIP PGW PGWB VMID VMID sg13_hv_pmos w=12u l=0.4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
* MGWIN: same inverter
XMGWIN PGW PGWB VSS VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* LIMITER ENABLE
* LEN = PGW PLV
* MLN1: NAND two-stack, 1u
XMLN1 LENB PLV LN1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MLN2: second of the stack
XMLN2 LN1 PGW VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MLP1: NAND pull-up, minimum
XMLP1 LENB PLV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MLP2: parallel
XMLP2 LENB PGW VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MLT: tie, minimum
XMLT LN1 PLVB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MLIP: 2u/1u for 20 fF
XMLIP LEN LENB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MLIN: same inverter
XMLIN LEN LENB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PROGRAM PULSE
* PPW = PP_M LEN VDDOK, where LEN = PGW PLV
* MPN1: NAND three-stack, 1.5u
XMPN1 PPWB PP_M PN1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MPN2: second of the stack
XMPN2 PN1 LEN PN2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MPN3: third of the stack
XMPN3 PN2 VDDOK VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MPP1: NAND pull-up, minimum
XMPP1 PPWB PP_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPP2: parallel
XMPP2 PPWB LEN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPP3: parallel
XMPP3 PPWB VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPT1: tie, minimum
XMPT1 PN1 PPB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MPT2: tie, minimum
XMPT2 PN2 LENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MPIP: 4u/2u for 40 fF
XMPIP PPW PPWB VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MPIN: same inverter
XMPIN PPW PPWB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* READ ENABLE
* REW = RE_M LATEOK not PGS
* LATEOK at the foot: it falls while both upper devices are off, and in the middle it kicked both stack nodes 0.3 V below ground
* MRN1: NAND three-stack, 1.5u
XMRN1 REWB RE_M RN1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MRN2: second of the stack
XMRN2 RN1 PGSB RN2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MRN3: third of the stack
XMRN3 RN2 LATEOK VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* MRP1: NAND pull-up, minimum
XMRP1 REWB RE_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MRP2: parallel
XMRP2 REWB LATEOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MRP3: parallel
XMRP3 REWB PGSB VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MRT1: tie, minimum
XMRT1 RN1 REB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MRT2: tie, minimum
XMRT2 RN2 PGS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MRIP: 2u/1u for 20 fF
XMRIP REW REWB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MRIN: same inverter
XMRIN REW REWB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_mode
