Block notes
===========

How the blocks work, beyond the reason for each size beside its device. Junction areas of every single-finger device follow
ad = as = W*0.34u, pd = ps = 2*(W+0.34u); those of ten fingers (ng = 10) follow the kit's own formula.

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

Both mirrors are matched by finger, not by width. MNS is ten fingers each equal to MR,
and the bit's MP1a is ten fingers each equal to the diode MDIO, because the kit's devices
carry a current per micron that depends on their width. MDIO and MP1a work in triode at
program level, and the cascodes MDC and MP1b set their drain voltages alike. In the
pulse the crossing diodes MX1 and MX2 drop 2.2 to 2.6 V together, so that the cascode
MNC sees under 2.7 V, and at slow transistors and 125 C, where VGL is lowest, the
reference still carries 97 uA (scratch DC of the limiter with one bit path).

af_vppdet
~~~~~~~~~

Supply-level detector, two outputs at VMID level:

- RL is high while VPP - VMID is under about 1 V: it is the read hold of the 24 VPP
  shifters (their HOLD input).
- PLV is high once VPP - VMID passes about 2 V: a permissive for the limiter's reference
  and the pulse, never a mode.

Each output has a crossing of its own, built alike. A resistor from VPP (rhigh over the
VPP n-well) holds the crossing's top node at VPP, so in read, where VPP = VMID, no
H-domain node of the block floats. A PMOS gated by VMID, in its own n-well, conducts once
VPP - VMID passes its threshold. PLV's crossing has a PMOS diode above it, so its
threshold is two. The PMOS's drain goes into a stack of two NMOS diodes, which keeps it
0.6 V over ground with no current, so the crossing PMOS never has VMID + Vt across it. A
mirror of the lower diode pulls a comparator node down against a long PMOS load on VMID.
Skewed inverters (trip near 0.8 V) give RL and PLV. A capacitor across RL's resistor, and
one from VPP to PLV's diode node, make both crossings follow a 60 ns supply ramp in
either direction. Nothing feeds back, so both outputs follow the supply smoothly. No node
at the crossings has a gate on a ramping rail, so PLV stays low through the power-up.

Current flows only while VPP > VMID. In read the block leaks 0.45 to 2.6 nA at 125 C
and 3.6 V (scratch runs of the block alone, every process corner), against 0.25 to
0.49 nA for the detector it replaces.

af_sldrv
~~~~~~~~

Source-line driver of one column. Inputs K (column selected), PGS (source lines in
program) and PPW (program pulse), all at VMID level. PGS low: SL tied to VSS by MSW
(read). PGS high: SL held at V_SLC = VMID - 0.3 V: MHU lifts it, MCL clamps it. PGS, PPW
and K high: the foot MFT sinks up to about 0.3 mA, so SL stays near 0 V while the oxide
is intact; after breakdown the 1 mA lifts SL to the clamp.

af_vppshift
~~~~~~~~~~~

L-to-H level shifter, cross-coupled and stacked, with a read hold.

.. list-table::
   :header-rows: 1

   * - port
     - level
     - meaning
   * - IN, INB
     - VMID
     - from af_pgsel: complementary in program, both low in read
   * - OUT, OUTB
     - VMID..VPP
     - IN high gives OUT = VPP, OUTB = VMID
   * - HOLD
     - VMID
     - af_vppdet's RL: high at the read level

MN1/MN2 (L domain, bulk on substrate) pull the inner nodes E1/E2 to 0. MPC1/MPC2, stacked
PMOS in n-wells of their own on the latch nodes, pass the pull to the H latch (PMOS on
VPP, isolated NMOS on VMID, so its low level is VMID). The keepers MKP1/MKP2 hold the
inner node of the side whose input is low at VMID, so MN1/MN2 never see more than VMID.

The stacked PMOS gates are G1 = NOR(IN, HOLD) and G2 = IN (through IB), between the VMID and VRB
rails: VRB (on) or VMID (off). In read both inputs are low and HOLD is high, so both
stacked PMOS are on and hold both latch nodes at VMID through the keepers. No current
flows, since VPP = VMID. At program entry, still at the read level, the selected side's
input pulls its latch node under VMID while the other stays held at VMID, so the latch
resolves the right way as VPP ramps. Once VPP - VMID passes about 1 V, HOLD falls and G1
returns to VMID, so OUTB can rise to VPP. OUT's side stays held at VMID whenever IN is
low, at any VPP: with both sides released, the supply raised under PGM low left every row
latch in the selected state (doc/failures.rst, entry 60). In program the off side's
stacked PMOS has its gate at VMID and its source at VPP and passes about 5 uA from VPP
into VMID through the keeper; the on side's passes about 2 uA from VMID to ground. HOLD
must fall before OUTB can reach VRB + 3.63 V, at VPP near 5.4 V (README, shifter bench).

af_mode
~~~~~~~

Mode control in the VMID domain. The pins order every mode change, and af_mode only
adds gates. PGMV is the program mode as the pins and VDD-good give it:

.. list-table::
   :header-rows: 1

   * - Output
     - Logic
     - Drives
   * - PGMV (inner)
     - PGM_M (VDDOK + HV PGMV), HV = not RL
     - every output below
   * - HOLD, HOLDB
     - PGMV
     - the seven address latches (closed while high)
   * - PGW
     - PGMV PE_M
     - row drivers (well, GISO, sense hold), program selects of rows and columns, column decoder
   * - PGS
     - PGWD + PGMV (not ARM)
     - source-line drivers (hold at V_SLC)
   * - PPW, LEN
     - PP_M PLV PGW VDDOK
     - source-line feet, the limiter's 100 uA reference
   * - REW
     - RE_M LATEOK (not PGS)
     - read window

PGWD is PGW through an exit chain of four narrow gates, each loaded by a 150 fF MIM
capacitor (9 to 16 ns over the corners, mode bench), cleared by KEEP = VDDOK + HV PGMV.
ARM is set once PGWD has been high and cleared by PGM low, so PGS rises with PGM and
falls the chain's delay after PE falls, while PGM is still high; the source lines then
return to 0 after the selected row's well, GISO and sense hold. If PGM is dropped first,
PGS still falls after PGW.

Until VDD is good (VDDOK from an inverter on VMID whose NMOS is gated by VDD) every output
is low. At program level (RL low, VPP - VMID above about 1.3 V) PGMV also holds itself, so
a VDD dip in a pulse stops the pulse (PPW takes VDDOK) but leaves the wells, GISO, the
source lines and the address as they are: the H domain keeps the row and column
selected at that VPP, and a well that fell under them put 6.22 V on MI (doc/failures.rst,
entry 66). The input shifters keep PGM_M and PE_M through the dip, since their pull-downs
are off with VDD under Vtn. At the read level HV is low and PGMV = PGM_M VDDOK, so the
power-up comes up out of program whatever the input shifters hold. A dip that outlasts
the program supply's fall ends the hold as RL rises, near 0.6 V of VPP - VMID: that case
is listed with PGM dropped at full VPP (modebreak bench). PLV and RL from the detector
are permissives only: PLV gates the pulse, RL the hold, and neither sets a mode.

af_alatch
~~~~~~~~~

Address latch of one pin in the VMID domain, after its input shifter. Both polarities are
latched side by side (transmission gate, inverter, an always-on keeper inverter joined by
a second transmission gate while HOLD is high, output inverter), so Q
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
