.subckt af_mode PGM_M PP_M RE_M PLV VDD PGS PGW PPW LEN REW VMID VSS

* VDD-GOOD DETECTOR
* trips at 0.79 to 0.97 V of VDD rising and 0.53 to 0.84 V falling over the corners (1 and 2 us ramps); the pull-up is gated by VDD so it weakens as VDD comes up, 0.35 uA at 3.6 V and 125 C once VDD is good
XMDN BAD0 VDD VSS VSS sg13_hv_nmos w=0.3u l=1.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDP BAD0 VDD VMID VMID sg13_hv_pmos w=0.3u l=30u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* couple BAD0 to VMID: while VMID comes up with VDD absent, the pull-up's own channel charge would drag BAD0 low
XCDU VMID BAD0 cap_cmim w=3u l=3u
* trips low, so BAD0 only has to rise 0.6 V at power-down; small gate, little load on BAD0
XMO1P OK1 BAD0 VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMO1N OK1 BAD0 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO2P BAD2 OK1 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO2N BAD2 OK1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMO3P VDDOK BAD2 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO3N VDDOK BAD2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO4P VDDBAD VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO4N VDDBAD VDDOK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* late copy for the read enable: four stages behind VDDOK, so the read enable cannot open before PGS has risen when VDD comes up with PGM_M and RE_M both high
XMO5P OK5 VDDBAD VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO5N OK5 VDDBAD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMO6P BAD6 OK5 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO6N BAD6 OK5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMO7P OK7 BAD6 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO7N OK7 BAD6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMO8P LATEBAD OK7 VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO8N LATEBAD OK7 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMO9P LATEOK LATEBAD VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO9N LATEOK LATEBAD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT COMPLEMENTS
XMIPP PGMB PGM_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIPN PGMB PGM_M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMILP PLVB PLV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMILN PLVB PLV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIRP REB RE_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIRN REB RE_M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIQP PPB PP_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIQN PPB PP_M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PROGRAM-LEVEL LATCH
* Q = PGM_M VDDOK (PLV + Q): set by PLV, cleared by PGM_M low or VDD bad
XMQN1 QB PGM_M QN1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQN2 QN1 VDDOK QN2 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQN3 QN2 PLV VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQN4 QN2 Q VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQP1 QB PGM_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQP2 QB VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQP3 QP1 Q VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQP4 QB PLV QP1 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stack ties: each node held at its rail while the device above it is off
XMQT1 QN1 PGMB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQT2 QN2 VDDBAD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQT3 QP1 PLVB VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQIP Q QB VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQIN Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ARRAY IN PROGRAM
* PGMA = VDDOK (PGM_M QB + PLV)
XMAN1 PGMAB VDDOK AN1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN2 AN1 PLV VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN3 AN1 PGM_M AN2 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN4 AN2 QB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP1 PGMAB VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAP2 AP1 PGM_M VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP3 AP1 QB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP4 PGMAB PLV AP1 VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAT1 AN1 VDDBAD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAT2 AN2 PGMB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAT3 AP1 PLVB VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAIP PGMA PGMAB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAIN PGMA PGMAB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DELAY
* D = PGMA delayed by tau, 14 to 42 ns over the corners, at least four well fall times; rhigh falls about 40% from 27 to 125 C, so its hot value sets the size
XMDRP DRB PGMA VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDRN DRB PGMA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRD DRB RC VSS rhigh w=0.5u l=45u
* capacitor to VMID, not ground: RC then follows VMID at power-up and D starts low
XCD VMID RC cap_cmim w=12u l=12u
* Schmitt trigger on the slow RC node; its feedback devices also keep the two stack nodes from floating
XMSN1 SO RC SN VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN2 SN RC VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN3 VMID SO SN VSS sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSP1 SO RC SP VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSP2 SP RC VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSP3 VSS SO SP VMID sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDIP DN SO VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDIN DN SO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDBP D DN VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDBN D DN VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SOURCE LINES IN PROGRAM
* PGS = PGMA + D, rises first and falls last
XMGSN1 PGSB PGMA VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMGSN2 PGSB D VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMGSP1 GS1 PGMA VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGSP2 PGSB D GS1 VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGST GS1 DN VMID VMID sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 40 fF of source-line driver gates
XMGSIP PGS PGSB VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGSIN PGS PGSB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WELLS, SELECTS AND COLUMN DECODE IN PROGRAM
* PGW = PGMA D, rises last and falls first
XMGWN1 PGWB D GW1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGWN2 GW1 PGMA VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGWP1 PGWB D VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGWP2 PGWB PGMA VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGWT GW1 DN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 300 fF of row drivers, program selects and column decode in about 1 ns
XMGWIP PGW PGWB VMID VMID sg13_hv_pmos w=12u l=0.4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMGWIN PGW PGWB VSS VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* LIMITER ENABLE
* LEN = PGW PLV
XMLN1 LENB PLV LN1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLN2 LN1 PGW VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLP1 LENB PLV VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLP2 LENB PGW VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLT LN1 PLVB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLIP LEN LENB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLIN LEN LENB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PROGRAM PULSE
* PPW = PP_M LEN VDDOK, where LEN = PGW PLV
XMPN1 PPWB PP_M PN1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPN2 PN1 LEN PN2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPN3 PN2 VDDOK VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPP1 PPWB PP_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPP2 PPWB LEN VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPP3 PPWB VDDOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPT1 PN1 PPB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT2 PN2 LENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPIP PPW PPWB VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPIN PPW PPWB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* READ ENABLE
* REW = RE_M LATEOK not PGS
XMRN1 REWB RE_M RN1 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMRN2 RN1 LATEOK RN2 VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMRN3 RN2 PGSB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMRP1 REWB RE_M VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRP2 REWB LATEOK VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRP3 REWB PGSB VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRT1 RN1 REB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRT2 RN2 LATEBAD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRIP REW REWB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMRIN REW REWB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends af_mode
