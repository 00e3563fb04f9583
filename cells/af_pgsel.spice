* af_pgsel: program select of a row or a column, VMID domain.
*  ON  = SEL & PGM   (this row or column is selected in program)
*  OFF = !SEL & PGM  (program mode, not selected)
*  ONB = !(SEL & PGM)
* ON and OFF drive the two input pull-downs of the level shifter (af_vppshift): both
* are low in read, so neither of its stacks conducts while PGM is low (no read current,
* no standby leakage from the shifters); ONB gates the sense's program hold (af_sense).
* Minimum-size hv devices: each output drives a few femtofarads.
* Junction areas: ad = as = W*0.34u, pd = ps = 2*(W+0.34u).
.subckt af_pgsel SEL PGM ON OFF ONB VMID VSS
* ONB = NAND(SEL, PGM), ON = !ONB
XMP1 ONB SEL VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 ONB PGM VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN1 ONB SEL N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 N1 PGM VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP3 ON ONB VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 ON ONB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SELB = !SEL; OFFB = NAND(SELB, PGM); OFF = !OFFB
XMP4 SELB SEL VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN4 SELB SEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP5 OFFB SELB VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP6 OFFB PGM VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN5 OFFB SELB N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN6 N2 PGM VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP7 OFF OFFB VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN7 OFF OFFB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends af_pgsel
