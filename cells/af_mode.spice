.subckt af_mode PGM_M PE_M PP_M RE_M PLV RL VDD PGS PGW PPW LEN REW HOLD HOLDB VMID VSS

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
* MO3P: drives three gates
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
* MIEP: minimum inverter, tie only
XMIEP PEB PE_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MIEN: same inverter
XMIEN PEB PE_M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MIHP: HV = not RL, high once VPP - VMID has passed about 1.3 V
XMIHP HV RL VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIHN HV RL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PROGRAM MODE
* PGMV = PGM_M (VDDOK + HV PGMV): at program level PGMV holds itself through a VDD dip,
* since the wells must not fall under a selected H side; at the read level HV is low and
* PGMV = PGM_M VDDOK, so the power-up comes up out of program
* HN = NAND(HV, PGMV), minimum
XMHVN1 HN HV H1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHVN2 H1 PGMV VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHVP1 HN HV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHVP2 HN PGMV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stack tie while HV is low
XMHVT H1 RL VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* KEEP = NAND(VDDBAD, HN) = VDDOK + HV PGMV, minimum
XMKVN1 KEEP VDDBAD K1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKVN2 K1 HN VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKVP1 KEEP VDDBAD VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKVP2 KEEP HN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stack tie while VDD is good
XMKVT K1 VDDOK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* KEEPB: minimum inverter, the exit chain's clear
XMKIP KEEPB KEEP VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKIN KEEPB KEEP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PGMVB = NAND(PGM_M, KEEP)
XMVN1 PGMVB PGM_M MV1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMVN2 MV1 KEEP VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMVP1 PGMVB PGM_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMVP2 PGMVB KEEP VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stack tie while PGM_M is low
XMVT MV1 PGMB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MVIP: 2:1, seven gates in four blocks
XMVIP PGMV PGMVB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMVIN PGMV PGMVB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ADDRESS HOLD
* HOLD closes the seven address latches a few gates after PGM_M; 28 gates and their wire, about 60 fF
XMHBP HOLDB PGMV VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMHBN HOLDB PGMV VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHP HOLD HOLDB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMHN HOLD HOLDB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WELLS, SELECTS AND COLUMN DECODE IN PROGRAM
* PGW = PGMV PE_M
XMWN1 PGWB PE_M W1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMWN2 W1 PGMV VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMWP1 PGWB PE_M VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMWP2 PGWB PGMV VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stack tie while PE_M is low
XMWT W1 PEB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MWIP: 12u/6u for 300 fF (row drivers, program selects, column decode) in about 1 ns
XMWIP PGW PGWB VMID VMID sg13_hv_pmos w=12u l=0.4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMWIN PGW PGWB VSS VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* EXIT CHAIN
* PGWD = PGW KEEP, delayed by four narrow gates each loaded by a 150 fF MIM capacitor:
* 9 to 16 ns over the corners. The first try, 4 um channels and no capacitors, kicked
* its own nodes 0.7 V past the rails through the channel charge of the next stage.
XMC1P C1 PGW VMID VMID sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMC1N C1 PGW VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCC1 C1 VSS cap_cmim w=10u l=10u
XMC2P C2 C1 VMID VMID sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMC2N C2 C1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCC2 C2 VSS cap_cmim w=10u l=10u
XMC3P C3 C2 VMID VMID sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMC3N C3 C2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCC3 C3 VSS cap_cmim w=10u l=10u
* last stage a NOR with KEEPB: PGWD starts low at power-up, whatever the chain's state, and
* stays up through a VDD dip held at program level; not PGMVB, which would drop the source
* lines with the wells when PGM_M falls first
XMC4N1 PGWD C3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMC4N2 PGWD KEEPB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMC4P1 C4 KEEPB VMID VMID sg13_hv_pmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMC4P2 PGWD C3 C4 VMID sg13_hv_pmos w=1.2u l=0.45u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCC4 PGWD VSS cap_cmim w=10u l=10u

* PROGRAM DONE
* ARM = PGMV (PGWD + ARM): set once the wells have been up, cleared by PGM_M low
XMAN1 ARMB PGMV A1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAN2 A1 PGWD VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAN3 A1 ARM VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAP1 ARMB PGMV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAP2 A2 PGWD VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP3 ARMB ARM A2 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stack ties
XMAT1 A1 PGMVB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAT2 A2 C3 VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAIP ARM ARMB VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAIN ARM ARMB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SOURCE LINES IN PROGRAM
* PGS = PGWD + PGMV ARMB: rises with PGM_M, falls the chain's delay after PGW, and falls after PGW even when PGM_M drops first
XMSN1 PGSB PGWD VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN2 PGSB ARMB S1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN3 S1 PGMV VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSP1 S2 PGWD VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSP2 PGSB PGMV S2 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSP3 PGSB ARMB S2 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stack ties
XMST1 S1 ARM VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMST2 S2 C3 VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MSIP: 4u/2u for 40 fF of source-line driver gates
XMSIP PGS PGSB VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSIN PGS PGSB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PULSE AND LIMITER ENABLE
* LEN = PPW = PP_M PLV PGW VDDOK: the limiter's reference flows only in the pulse. Left
* running while the program supply fell, the mirror pulled VGL 0.8 V under VMID, and every
* unselected word line with it through its pass device (modepath bench, tt). VDD-good stops
* the pulse in a dip, as PP's fall would.
* MPN: four-stack, 2u so it pulls PPWB down as the three-stack of 1.5u did. VDDOK at the
* top: at the foot, its fall let PPWB pull the whole stack up, and the stack kicked the
* detector's weakly driven PLV 0.67 V over VMID (hosterror bench, tt)
XMPN4 PPWB VDDOK PN0 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPN1 PN0 PP_M PN1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPN2 PN1 PLV PN2 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPN3 PN2 PGW VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPP1 PPWB PP_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPP2 PPWB PLV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPP3 PPWB PGW VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPP4 PPWB VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stack ties
XMPT3 PN0 VDDBAD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT1 PN1 PPB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT2 PN2 PLVB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MPIP: 4u/2u for 40 fF of feet
XMPIP PPW PPWB VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPIN PPW PPWB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MLIP: 2u/1u for 20 fF
XMLIP LEN PPWB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLIN LEN PPWB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
