Block notes
===========

How the blocks work, beyond the reason for each size beside its device. Junction areas of every device follow ad = as = W*0.34u,
pd = ps = 2*(W+0.34u).

af_bit
~~~~~~

One antifuse bit. Nodes: F fuse node (antifuse gate), SL column source line (antifuse
source/drain), X inner node of the program stack, S sense node. The filament model
(models/af_filament.spice) sits beside the bit at the level above, so the bit itself
holds only real devices.

af_sense
~~~~~~~~

Per-bit sense. When RDENB is low, MPE and the long-channel MPS pull S up with a current
set by the bias PBS (af_limiter mirrors it from IREF: about 7 uA, the top of the 2.5 to
7 uA window, for speed). Through the isolation device MI, a programmed bit holds S near
0.4 V + I*Rfil (reads 1: OUT high); an intact bit lets S rise to VMID (reads 0: OUT
low). PARK high holds S at 0. OUT is at VMID level; a parked sense outputs 1 (VMID). PGB
low (selected row in program) holds S at VMID through MPG, so that the isolation device
MI (gate at VMID) clamps the fuse node at VMID; Vtn when it collapses at breakdown,
before the source line has risen: F never falls far under the row's isolated p-well (at
VMID), and that well is not forward-biased by more than about Vtn.

af_limiter
~~~~~~~~~~

Program-current limiter and read-current bias. IREF (10 uA from the bench) is mirrored
x10 to 100 uA for the program mirror while LEN is high, and x0.7 to 7 uA for the sense
bias always. VGL, the gate voltage of the mirror's diode, is carried by the selected
word line to MP1a: 1 mA in the bit (ratio 10).

af_vppdet
~~~~~~~~~

Program-level detector. PLV (0 or VMID) is high while VPP - VMID is above about 2 V; at
the read level (VPP = VMID) it is low and the block draws leakage only, since its
H-domain part then has no voltage across it.

af_sldrv
~~~~~~~~

Source-line driver of one column. Inputs K (column selected), PGS (source lines in
program) and PPW (program pulse), all at VMID level. PGS low: SL tied to VSS by MSW
(read). PGS high: SL held at V_SLC = VMID - 0.3 V: MHU lifts it, MCL clamps it. PGS, PPW
and K high: the foot MFT sinks up to about 0.3 mA, so SL stays near 0 V while the oxide
is intact; after breakdown the 1 mA lifts SL to the clamp.

af_vppshift
~~~~~~~~~~~

L-to-H level shifter, cross-coupled and stacked. IN, INB: VMID-level inputs,
complementary in program and both low in read (af_pgsel), so that in read no stack
conducts. OUT, OUTB: H-domain outputs, VMID..VPP; IN high gives OUT = VPP, OUTB = VMID.
It takes its state while VPP = VMID (the program path takes its state before VPP ramps,
and the pulse itself acts on the source line), and holds it as VPP ramps. Every device
sees at most about VPP - VMID (3.4 V at the high corners), bulk included: MN1/MN2 (L
domain, bulk on substrate) pull the inner nodes E1/E2 to 0; MPC1/MPC2, stacked PMOS
with own n-wells at their sources, pass the pull down to the H latch. Their gates G1/G2
are at VRB on the side whose input is high (a strong pull from the first millivolts of
the ramp, so the latch takes the input's state) and at VMID on the other side; G1/G2
come from inverters on the VMID and VRB rails; MKP1/MKP2, keepers: PMOS from the inner
node to VMID, gated by the input, hold the off side's inner node at VMID (never higher),
so MN1/MN2 never see more than VMID. The off side's MPC stays on (gate VMID, source
VPP): a static current of about 5 uA from VPP into VMID while VPP > VMID, set by MPC's
long channel; the on side's stays on too (gate VRB, source at VMID): about 2 uA from
VMID to ground while in program. In read both inputs are low: both gates at VMID, no
current; H latch: PMOS on VPP and isolated NMOS on VMID, so its low level is VMID.

af_mode
~~~~~~~

Mode control in the VMID domain. The pins order every mode change, and af_mode only
adds gates:

.. list-table::
   :header-rows: 1

   * - Output
     - Logic
     - Drives
   * - HOLD, HOLDB
     - PGM_M VDDOK
     - the seven address latches (closed while high)
   * - PGW
     - PGM_M PE_M VDDOK
     - row drivers (well, GISO, sense hold), program selects of rows and columns, column decoder
   * - PGS
     - PGWD + PGM_M VDDOK (not ARM)
     - source-line drivers (hold at V_SLC)
   * - LEN
     - PGW PLV
     - limiter's 100 uA reference
   * - PPW
     - PP_M LEN VDDOK
     - source-line feet
   * - REW
     - RE_M LATEOK (not PGS)
     - read window

PGWD is PGW through an exit chain of four gates with 4 um channels (10 to 23 ns over the
corners, mode bench) and is held low while VDD is bad. ARM is set once PGWD has been high
and cleared by PGM low, so PGS rises with PGM and falls the chain's delay after PE falls,
while PGM is still high; the source lines then return to 0 after the selected row's well,
GISO and sense hold. If PGM is dropped first, PGS still falls after PGW. PLV from the
detector is a permissive only: it gates the limiter's reference and the pulse, and no
program state depends on it. Until VDD is good (VDDOK from an inverter on VMID whose
NMOS is gated by VDD) every output is low.

af_alatch
~~~~~~~~~

Address latch of one pin in the VMID domain, after its input shifter. Both polarities are
latched side by side (transmission gate, inverter, clocked keeper, output inverter), so Q
and QB leave at the same depth. Open while HOLD is low (read); closed a few gates after
PGM (0.6 to 1.2 ns, mode bench), so the address must be set before PGM and held while
PGM is high.

af_rowdrv
~~~~~~~~~

The row's L-domain driver. Inputs (VMID level): SEL (decoded row), PGM (program mode),
SEN (read window). Outputs: GISO (gate of the row's 8 isolation devices, about 100 fF),
PWISO (the row's isolated p-well, about 2 pF), RDENB (sense pull-up enable, low =
enabled), PARK (high = S held at 0). In read (PGM low) GISO = VRB, PWISO = 0 and
RDENB = PARK = not (SEL SEN); in program with SEL high GISO = PWISO = VMID and
RDENB = PARK = 0; in program with SEL low GISO = PWISO = 0 and RDENB = PARK = 1.
E = not (SEL (SEN + PGM)) (OAI21) gives RDENB and PARK through two equal inverter pairs. GISO has three drivers: a transmission
gate from VRB (on while PGM is low; PMOS n-well on VMID, since GISO rises to VMID in
program), a PMOS from VMID (on for PGM SEL) and an NMOS to VSS (on for PGM and not SEL).
Every node lies in 0..VMID (VRB <= VMID), so no device sees more than VMID. Every
series-stack node has a tie to its rail while the device between it and the output is
off. Static CMOS: no static current.
