.subckt af_rdctl RE SEN LAT PBS VRB IREF VMID VSS

* DUMMY BIT
* an intact bit with the row's devices on F and S; its sense ends the window, so it is made slower than any real bit
* MI copy, gate VRB as GISO in read; bulk VSS as PWISO in read
XMID FD VRB SD VSS sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* MP1b copy, its drain junction and overlap are most of the fuse node's load; source and well on VMID as X in read
XMP1BD FD VMID VMID VMID sg13_hv_pmos w=24u l=0.45u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
* antifuse copy, intact; source and drain on VSS as SL in read
XAFD VSS FD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* extra leakage from F, about 0.3 uA (W/L 0.03 of the IREF diode's 1), three times a leaky bit's
XMLKD FD IREF VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* estimated wire loads of F and S, as in the row
CFD FD 0 1f
CSD SD 0 2f

* DUMMY SENSE
* enable copy
XMPED NED DENB VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pull-up 0.8 of a real sense's: L 5u against 4u, same bias PBS
XMPSD SD PBS NED VMID sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* program hold copy, off (its drain loads S)
XMPGD SD VMID VMID VMID sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* parking copy
XMNPD SD DENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* sense inverter copy
XMPID OUTD SD VMID VMID sg13_hv_pmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNID OUTD SD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* TRP = not OUTD; sized as a column multiplexer's data input, the load of a real sense output
XMPTR TRP OUTD VMID VMID sg13_hv_pmos w=4u l=0.4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNTR TRP OUTD VSS VSS sg13_hv_nmos w=1.5u l=0.45u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* DUMMY ENABLE
* three stages from SEN as in the row driver (OAI, EB, RDENB): DENB = not SEN
XMPE1 ENA1 SEN VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNE1 ENA1 SEN VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPE2 ENA2 ENA1 VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNE2 ENA2 ENA1 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* row driver's RDENB inverter
XMPE3 DENB ENA2 VMID VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMNE3 DENB ENA2 VSS VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* load of eight senses' enables and wire, about 50 fF
XCEN DENB VSS cap_cmim w=5.8u l=5.8u

* DONE LATCH
* REB for the stack tie
XMPRB REB RE VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNRB REB RE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* DONEB = not (RE (TRP + DONE)): OAI21, set by the dummy, held by DONE, cleared by RE low
XMPDa DONEB RE VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPDb DONEB_p TRP VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPDc DONEB DONE DONEB_p VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of DONEB_p to VMID while DONE is high (MPDc off), so it never floats
XMTDp DONEB_p DONEB VMID VMID sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNDa DONEB RE DONEB_n VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNDb DONEB_n TRP VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNDc DONEB_n DONE VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of DONEB_n to VSS while RE is low (MNDa off), so it never floats below 0
XMTDn DONEB_n REB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPDI DONE DONEB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNDI DONE DONEB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* DONE2B = not DONE, one stage later than DONEB: SEN outlasts LAT
XMPD2 DONE2B DONE VMID VMID sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND2 DONE2B DONE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LAT = RE and not DONE
XMPLa LATN DONEB VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPLb LATN RE VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNLa LATN_s0 RE VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNLb LATN DONEB LATN_s0 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of LATN_s0 to VSS while DONEB is low: two series devices turning off together trapped their channel charge at -0.43 V
XMTLa LATN_s0 DONE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 6u/3u for about 100 fF (8 latches and wire) in about 0.3 ns at ss_cold
XMPLO LAT LATN VMID VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMNLO LAT LATN VSS VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* SEN = RE and not DONE, two stages after LAT
XMPSa SENN DONE2B VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPSb SENN RE VMID VMID sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNSa SENN_s0 RE VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNSb SENN DONE2B SENN_s0 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tie of SENN_s0 to VSS while DONE2B is low
XMTSa SENN_s0 DONE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 6u/3u for about 100 fF (16 row drivers and wire)
XMPSO SEN SENN VMID VMID sg13_hv_pmos w=6u l=0.4u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMNSO SEN SENN VSS VSS sg13_hv_nmos w=3u l=0.45u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends af_rdctl
