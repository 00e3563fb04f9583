.subckt af_sense S OUT RDENB PARK PGB PBS VMID VSS
* junction areas ad = as = W*0.34u, pd = ps = 2*(W+0.34u)
* MPE: enable switch, minimum length (its drop is small beside MPS's)
XMPE NE RDENB VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPS: current-limited pull-up, same W/L as the bias replica in af_limiter; L = 4 um
* for output resistance and matching (mismatch sets the read window's spread)
XMPS S PBS NE VMID sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MPG: program hold of S at VMID; 2 um so that MI, as a follower, can take the first
* milliampere of a breakdown from VMID while the source line rises to its clamp
XMPG S PGB VMID VMID sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MNP: parking device, holds S at 0 outside the sense window
XMNP S PARK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MPI, MNI: sense inverter on VMID, NMOS strong (W/L 9:1 against the PMOS's 0.3/0.6) so
* the trip sits near 1.0 to 1.1 V: about at the clamped fuse node, so S trips as soon as
* F reaches the clamp (at 125 C with a 1.6 V trip an intact bit had not tripped when the
* window closed), and above a programmed bit's S (under 0.7 V at 20 kOhm, cold) with margin
XMPI OUT S VMID VMID sg13_hv_pmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNI OUT S VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends af_sense
