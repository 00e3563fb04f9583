* af_sense: per-bit sense (plan section 6, R7). When RDENB is low, MPE and the
* long-channel MPS pull S up with a current set by the bias PBS (af_limiter mirrors
* it from IREF: about 7 uA, the top of the 2.5 to 7 uA window, for speed). Through the isolation
* device MI, a programmed bit holds S near 0.4 V + I*Rfil (reads 1: OUT high); an
* intact bit lets S rise to VMID (reads 0: OUT low). PARK high holds S at 0.
* OUT is at VMID level; a parked sense outputs 1 (VMID).
* Junction areas: ad = as = W*0.34u, pd = ps = 2*(W+0.34u).
.subckt af_sense S OUT RDENB PARK PBS VMID VSS
* MPE: enable switch, minimum length (its drop is small beside MPS's)
XMPE NE RDENB VMID VMID sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPS: current-limited pull-up, same W/L as the bias replica in af_limiter; L = 4 um
* for output resistance and matching (mismatch sets the read window's spread)
XMPS S PBS NE VMID sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MNP: parking device, holds S at 0 outside the sense window
XMNP S PARK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MPI, MNI: sense inverter on VMID, NMOS strong (4:1 against the PMOS) so the trip sits
* near 1.2 V: just above the clamped fuse node, so S trips soon after F reaches the clamp,
* and above a programmed bit's S (under 0.7 V at 20 kOhm) with margin
XMPI OUT S VMID VMID sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNI OUT S VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends af_sense
