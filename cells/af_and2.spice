* af_and2: AND of two VMID-level signals with both senses out, for a level shifter's
* differential input: Y = A & B, YB = !(A & B). VMID domain, minimum-size hv devices
* (each output drives one shifter input pair, a few femtofarads).
* Junction areas: ad = as = W*0.34u, pd = ps = 2*(W+0.34u).
.subckt af_and2 A B Y YB VMID VSS
XMP1 YB A VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 YB B VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN1 YB A N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 N1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP3 Y YB VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 Y YB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends af_and2
