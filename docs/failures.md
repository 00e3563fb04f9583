# Design failures met, their causes and fixes

Each line: what failed, why, what was changed. Runs are scratch decks of single
blocks at the corner named, unless a bench is named.

1. **Filament model: overflow** (first program run, tt). `pow(10, x)` of the damage
   rate overflowed on Newton steps far outside the range and stopped the run.
   Cause: unbounded exponent. Fix: the exponent is bounded (oxide voltage clamped to
   0..12 V, exponent to 40) in `models/af_filament.spice`.
2. **Filament model: intact fuse came up broken** (single-bit read, tt). The damage
   node of an intact fuse sat at 1e13 at the operating point. Cause: the regenerative
   term (lat * 1e10/s) made the latched state a second DC solution, and the operating
   point found it. Fix: the term acts only while the oxide holds more than 2 V.
3. **Filament model: time step too small at breakdown** (program, tt). Cause: a
   state-controlled conductance in series with the knee diode left a floating node
   while intact. Fix: the diode and Rfil are always connected, and a series source
   of 30 V (1 - lat) holds the diode reverse-biased while intact.
3a. **Filament model: time step too small at breakdown, again** (single bit and one
   row, tt, from a 0 V start). It failed or passed with the maximum time step (5 ns and
   20 ns failed, 1 ns and 10 ns passed). Cause: the regenerative damage term made dmg
   an ODE that blows up in finite time, so an implicit step across it had no solution,
   and the filament then switched in picoseconds. Fix: dmg integrates only 1/tBD; lat
   is a latch node relaxing in 50 ps towards 1 once dmg has reached 1 or lat itself is
   past 0.5; the blocking source follows lat through a 0.1 ns filter; every behavioural
   element is a current source. The single-bit and one-row runs then pass at every
   maximum step tried (none, 1, 5, 10, 20 ns).
3b. **Whole-array runs far too slow** (16 rows, tt): 190 s for 0.6 us. Cause: the
   filament's voltage-source elements (extra branch rows with zero diagonal) tripled
   the factor time, and the operating point took 2,500 iterations (gmin stepping
   through the latches). Fix: current-source elements only (above), and every
   macro-level bench starts from 0 V with its supplies ramping over 50 ns (uic): 57 s
   for the same run.
4. **Source-line clamp too weak** (program, tt): SL rose to 3.34 V at 0.7 mA, above
   VMID. Cause: 20 um clamp PMOS with 1.5 V of Vsg at that current. Fix: 60 um.
5. **Sense too slow** (single-bit read, all corners): the intact bit's sense output
   fell 10 to 11 ns after enable. Cause: 5 uA charging the fuse node (16 fF, mostly
   MP1b's drain) to the clamp, then S to a 1.6 V trip. Fix: sense current 7 uA (the
   top of the plan's window) and the inverter's trip lowered to about 1.2 V (NMOS
   4x the PMOS); 7 to 9 ns after enable.
6. **Level shifter, off side's inner node at 6.35 V** (shifter with H drivers, tt).
   Cause: the stacked PMOS with its gate on VMID is on whenever its source is at VPP;
   the NMOS keeper (0.3/4 um) could not hold the inner node, so the L-domain NMOS saw
   6.35 V. Fix: keepers are PMOS from the inner node to VMID gated by the input, strong
   beside a long, narrow stacked PMOS; about 5 uA flows from VPP into VMID per shifter
   while VPP > VMID.
7. **Level shifter took the wrong state** (same run, after fix 6): the selected row's
   WL stayed at VPP. Cause: the weak stacked PMOS (needed for fix 6) lost to the latch
   PMOS as VPP ramped. Fix: the on side's stacked PMOS gets its gate at VRB (an
   inverter between the VMID and VRB rails), the off side's at VMID; correct at all
   five corners.
8. **Isolated p-well forward-biased at breakdown** (one row, tt, seen as a failed
   time step at the row's well diode). Cause: when the fuse breaks, F falls to
   SL + 0.4 V within picoseconds while the selected row's well PWISO sits at VMID and
   the source line has not yet risen to its clamp: the isolation device's drain
   junction conducts. Fix: in program the selected row's sense nodes S are held at
   VMID by a 2 um PMOS (af_sense MPG, gated by the row's program select), so the
   isolation device (gate at VMID) acts as a follower that holds F at about
   VMID - Vtn; the stress bench's fwd_max_v measures what is left.
9. **Read bias cut from every row in the whole macro** (access bench, tt): GISO sat
   at 0.42 V on every row and the bias drew 14 nA. Cause: ngspice's parameter
   substitution turned the node VRB, named like the corner parameter vrb, into a
   local node `{vrb}` in the instance lines of af_array and af_macro that carry
   parameters (seen in `listing e`: `xdut.{vrb}`). Fix: that net is called VRBIAS in
   the two generated levels (the macro's pin VRB); the row and leaf cells keep VRB.
10. **Shifters drew current in read** (leak bench, tt, 125 C, 3.6 V): 42 uA. Cause:
   with the stacked PMOS's gate at VRB on the side whose input is high, that side
   conducts from VMID to ground whenever its output is low, and in read every row
   shifter's complementary input was high. Fix: af_pgsel drives both shifter inputs
   low in read (ON = SEL & PGM, OFF = !SEL & PGM); 0.35 uA after the fix (same run).
11. **Intact bit read as 1 at sf and 125 C** (read0 bench): the sense node had reached
   only 0.94 V when the 13.6 ns window closed. Cause: the fuse node charges to the
   clamp first through the isolation device, and the inverter's trip (about 1.2 V)
   sat above the clamp. Fix: trip lowered to about 1.0 V (NMOS 4 um, PMOS 0.3/0.6 um)
   and the window lengthened by half (af_rdctl capacitors 7.6 um square).
12. **Open: runs with no convergent time step** (at the end of this step: read1 mismatch
   samples 3 and 7 at tt, read_stress at tt, stress and program at fs_hot; ngspice
   names the row's isolated-well diode, kit isolbox, or a filament's knee diode). Each
   fails at one instant and then at every smaller step down to the minimum: read1 at
   218.3 ns, as the read-window timer's third stage switches (the last good steps were
   0.8 ns long); read_stress at 234.5 ns with KLU and 354 ns without; stress and program
   at fs_hot at 816 ns with and without KLU. Tried on these runs, one change each:
   rshunt 1e12 and 1e9, gmin 1e-11, abstol 1e-11 with vntol 5e-6 (worse: 5 of 40 read1
   samples failed against 2 of 40), itl4 100 (the same failure at the same instant), the
   default solver in place of KLU, and, in a scratch copy, the kit isolbox rebuilt
   without one of its diodes at a time. Every change but itl4 and the isolbox's
   breakdown moved or removed the failure of the one run it was tried on, so none is
   shown to be a cure. The earlier failures (read1 at 50 kOhm at sf_cold, read1 sample 5
   at sf_cold) went away when the read decks gained the output path (item 17). Cause
   not found. Listed in signoff/pending.
13. **Whole-macro run voided by d_cosim "time reversal" errors** (macro bench, tt,
   outside CI). Cause: ivlng moves Icarus on in units of the logic's precision (1 ps
   then) and cannot go back; when ngspice rejected a step in which the logic had run,
   it went back by up to 50 ns (the step cap then). Fix: the logic's precision is
   10 ns (af_seq has no `timescale of its own; benches/macro_job.sv sets 10 ns) and
   the deck caps the step at 9 ns, so no retried step goes back a whole unit. Two
   runs of the first 1.3 to 1.8 us at tt printed no such error (runs M1..M6 below).
14. **Logic outputs held back half a clock** (same deck, first try of fix 13): ivlng
   runs the logic only when an input moves Icarus on by a whole unit; with the clock
   edge 5.1 ns past the grid, the edge was applied but not run until the next input
   (the falling edge), whose outputs then lay 55 ns in the past and made d_cosim cut
   ngspice's step into the past ("Timestep too small" at 1.32 us). Fix: the deck
   toggles an extra input (kick) 12 ns after each clock edge, and the output delay is
   25 ns, so every output reaches the analog side 25 to 34 ns after its clock edge
   (loop-back deck with the macro replaced by resistors: PGM at 25.35 ns, PP at
   25.35 ns, RE at 27.85 ns after their edges). DO and the reset reach the logic
   through XSPICE flip-flops clocked 80 ns after each rising edge, so the logic's
   inputs change only at known moments.
15. **Macro deck's own lines** (loop-back deck): v(vdd), which the read-out uses, was
   not saved; `let x = (a > b)` is an output redirection in ngspice's control
   language. Fix: v(vdd) saved; the fail count uses `gt` and the last time point.
16. **Open: the whole macro stops at the first program pulse** (macro bench at tt,
   runs outside CI, one core each, each with one change): "Timestep too small" on the
   first step after an output edge of the logic: 0.92 us (address and PGM edges; with
   and without KLU), 1.32 us (PP rising: rshunt 1e9, rshunt 1e12, gmin 1e-11, a 25.3 ns
   output delay), and, with the guard source now in the deck (its corners shorten the
   step before the output edges), 1.82 us (PP falling, end of the first pulse). A run
   that stopped at 1.3205 us by design (steps under 0.8 ns) went through the PP edge.
   With reltol 1e-3 for this bench alone (now in the deck) the run programmed eight
   bits, one pulse each, and stopped at 14.9 us, just after the eighth pulse (15,709
   time points in 53 minutes on one core beside CI). With trapezoidal integration at
   1e-4 in place of that, the run stopped at the same place (14.92 us against 14.93):
   the eighth bit's program mode has just ended and its verify read is about to begin,
   and ngspice names the VRB source or row 0's isolated-well diode. Cause not found;
   listed in signoff/pending.
17. **Read benches never used the corner's 1.2 V supply** (CI: "the deck of bench read1
   never uses {vdd}", which failed read1_20k at every corner, and so the planted fault
   could not be judged). Fix: read1 and read0 now carry the read path to the pins: the
   column latches drive af_outshift on vdd, each DO loaded by one kit stdcell input,
   and the errors are counted at DO.
18. **KLU and the whole-macro read** (read_stress, tt, outside CI): with KLU the run
   finds no convergent step at 234.5 ns in every variant tried (rshunt 1e12: same
   instant; rshunt 1e9: 294.5 ns); the same deck with ngspice's default solver ran
   through that instant (300 ns in 460 s against 180 s with KLU), but a full run without
   KLU stopped at 354 ns (item 12), so the deck keeps KLU. Not cured.
