Design failures
===============

Each entry gives what failed, its cause and the fix. Runs are scratch decks of single
blocks at the corner named, unless a bench is named. Entries 1 to 20 are from the first
whole circuit; later ones from the mends of the program path.

1. **Filament model: overflow** (first program run, tt). ``pow(10, x)`` of the damage
   rate overflowed on Newton steps far outside the range and stopped the run. Cause:
   unbounded exponent. Fix: the exponent is bounded (oxide voltage clamped to 0..12 V,
   exponent to 40) in ``models/af_filament.spice``.

2. **Filament model: intact fuse came up broken** (single-bit read, tt). The damage node
   of an intact fuse sat at 1e13 at the operating point. Cause: the regenerative term
   (lat * 1e10/s) made the latched state a second DC solution, and the operating point
   found it. Fix: the term acts only while the oxide holds more than 2 V.

3. **Filament model: time step too small at breakdown** (program, tt). Cause: a state-
   controlled conductance in series with the knee diode left a floating node while
   intact. Fix: the diode and Rfil are always connected, and a series source of 30 V (1 -
   lat) holds the diode reverse-biased while intact.

4. **Filament model: time step too small at breakdown, again** (single bit and one row,
   tt, from a 0 V start). It failed or passed with the maximum time step (5 ns and 20 ns
   failed, 1 ns and 10 ns passed). Cause: the regenerative damage term made dmg an ODE
   that blows up in finite time, so an implicit step across it had no solution, and the
   filament then switched in picoseconds. Fix: dmg integrates only 1/tBD; lat is a latch
   node relaxing in 50 ps towards 1 once dmg has reached 1 or lat itself is past 0.5; the
   blocking source follows lat through a 0.1 ns filter; every behavioural element is a
   current source. The single-bit and one-row runs then pass at every maximum step tried
   (none, 1, 5, 10, 20 ns).

5. **Whole-array runs far too slow** (16 rows, tt): 190 s for 0.6 us. Cause: the
   filament's voltage-source elements (extra branch rows with zero diagonal) tripled the
   factor time, and the operating point took 2,500 iterations (gmin stepping through the
   latches). Fix: current-source elements only (above), and every macro-level bench
   starts from 0 V with its supplies ramping over 50 ns (uic): 57 s for the same run.

6. **Source-line clamp too weak** (program, tt): SL rose to 3.34 V at 0.7 mA, above VMID.
   Cause: 20 um clamp PMOS with 1.5 V of Vsg at that current. Fix: 60 um.

7. **Sense too slow** (single-bit read, all corners): the intact bit's sense output fell
   10 to 11 ns after enable. Cause: 5 uA charging the fuse node (16 fF, mostly MP1b's
   drain) to the clamp, then S to a 1.6 V trip. Fix: sense current 7 uA (the top of the
   plan's window) and the inverter's trip lowered to about 1.2 V (NMOS 4x the PMOS); 7 to
   9 ns after enable.

8. **Level shifter, off side's inner node at 6.35 V** (shifter with H drivers, tt).
   Cause: the stacked PMOS with its gate on VMID is on whenever its source is at VPP; the
   NMOS keeper (0.3/4 um) could not hold the inner node, so the L-domain NMOS saw 6.35 V.
   Fix: keepers are PMOS from the inner node to VMID gated by the input, strong beside a
   long, narrow stacked PMOS; about 5 uA flows from VPP into VMID per shifter while VPP >
   VMID.

9. **Level shifter took the wrong state** (same run, after fix 6): the selected row's WL
   stayed at VPP. Cause: the weak stacked PMOS (needed for fix 6) lost to the latch PMOS
   as VPP ramped. Fix: the on side's stacked PMOS gets its gate at VRB (an inverter
   between the VMID and VRB rails), the off side's at VMID; correct at all five corners.

10. **Isolated p-well forward-biased at breakdown** (one row, tt, seen as a failed time
   step at the row's well diode). Cause: when the fuse breaks, F falls to SL + 0.4 V
   within picoseconds while the selected row's well PWISO sits at VMID and the source
   line has not yet risen to its clamp: the isolation device's drain junction conducts.
   Fix: in program the selected row's sense nodes S are held at VMID by a 2 um PMOS
   (af_sense MPG, gated by the row's program select), so the isolation device (gate at
   VMID) acts as a follower that holds F at about VMID - Vtn; the stress bench's
   fwd_max_v measures what is left.

11. **Read bias cut from every row in the whole macro** (access bench, tt): GISO sat at
   0.42 V on every row and the bias drew 14 nA. Cause: ngspice's parameter substitution
   turned the node VRB, named like the corner parameter vrb, into a local node ``{vrb}``
   in the instance lines of af_array and af_macro that carry parameters (seen in
   ``listing e``: ``xdut.{vrb}``). Fix: that net is called VRBIAS in the two generated
   levels (the macro's pin VRB); the row and leaf cells keep VRB.

12. **Shifters drew current in read** (leak bench, tt, 125 C, 3.6 V): 42 uA. Cause: with
   the stacked PMOS's gate at VRB on the side whose input is high, that side conducts
   from VMID to ground whenever its output is low, and in read every row shifter's
   complementary input was high. Fix: af_pgsel drives both shifter inputs low in read (ON
   = SEL & PGM, OFF = !SEL & PGM); 0.35 uA after the fix (same run).

13. **Intact bit read as 1 at sf and 125 C** (read0 bench): the sense node had reached
   only 0.94 V when the 13.6 ns window closed. Cause: the fuse node charges to the clamp
   first through the isolation device, and the inverter's trip (about 1.2 V) sat above
   the clamp. Fix: trip lowered to about 1.0 V (NMOS 4 um, PMOS 0.3/0.6 um) and the
   window lengthened by half (af_rdctl capacitors 7.6 um square).

14. **Open: runs with no convergent time step** (at the end of this step: read1 mismatch
   samples 3 and 7 at tt, read_stress at tt, stress and program at fs_hot; ngspice names
   the row's isolated-well diode, kit isolbox, or a filament's knee diode). Each fails at
   one instant and then at every smaller step down to the minimum: read1 at 218.3 ns, as
   the read-window timer's third stage switches (the last good steps were 0.8 ns long);
   read_stress at 234.5 ns with KLU and 354 ns without; stress and program at fs_hot at
   816 ns with and without KLU. Tried on these runs, one change each: rshunt 1e12 and
   1e9, gmin 1e-11, abstol 1e-11 with vntol 5e-6 (worse: 5 of 40 read1 samples failed
   against 2 of 40), itl4 100 (the same failure at the same instant), the default solver
   in place of KLU, and, in a scratch copy, the kit isolbox rebuilt without one of its
   diodes at a time. Every change but itl4 and the isolbox's breakdown moved or removed
   the failure of the one run it was tried on, so none is shown to be a cure. The earlier
   failures (read1 at 50 kOhm at sf_cold, read1 sample 5 at sf_cold) went away when the
   read decks gained the output path (entry 19). Cause not found. Listed in
   signoff/pending.

15. **Whole-macro run voided by d_cosim "time reversal" errors** (macro bench, tt, outside
   CI). Cause: ivlng moves Icarus on in units of the logic's precision (1 ps then) and
   cannot go back; when ngspice rejected a step in which the logic had run, it went back
   by up to 50 ns (the step cap then). Fix: the logic's precision is 10 ns (af_seq has no
   ``timescale of its own; benches/macro_job.sv sets 10 ns) and the deck caps the step at
   9 ns, so no retried step goes back a whole unit. Two runs of the first 1.3 to 1.8 us
   at tt printed no such error (runs M1..M6 below).

16. **Logic outputs held back half a clock** (same deck, first try of fix 13): ivlng runs
   the logic only when an input moves Icarus on by a whole unit; with the clock edge 5.1
   ns past the grid, the edge was applied but not run until the next input (the falling
   edge), whose outputs then lay 55 ns in the past and made d_cosim cut ngspice's step
   into the past ("Timestep too small" at 1.32 us). Fix: the deck toggles an extra input
   (kick) 12 ns after each clock edge, and the output delay is 25 ns, so every output
   reaches the analog side 25 to 34 ns after its clock edge (loop-back deck with the
   macro replaced by resistors: PGM at 25.35 ns, PP at 25.35 ns, RE at 27.85 ns after
   their edges). DO and the reset reach the logic through XSPICE flip-flops clocked 80 ns
   after each rising edge, so the logic's inputs change only at known moments.

17. **Macro deck's own lines** (loop-back deck): v(vdd), which the read-out uses, was not
   saved; ``let x = (a > b)`` is an output redirection in ngspice's control language.
   Fix: v(vdd) saved; the fail count uses ``gt`` and the last time point.

18. **Open: the whole macro stops at the first program pulse** (macro bench at tt, runs
   outside CI, one core each, each with one change): "Timestep too small" on the first
   step after an output edge of the logic: 0.92 us (address and PGM edges; with and
   without KLU), 1.32 us (PP rising: rshunt 1e9, rshunt 1e12, gmin 1e-11, a 25.3 ns
   output delay), and, with the guard source now in the deck (its corners shorten the
   step before the output edges), 1.82 us (PP falling, end of the first pulse). A run
   that stopped at 1.3205 us by design (steps under 0.8 ns) went through the PP edge.
   With reltol 1e-3 for this bench alone (now in the deck) the run programmed eight bits,
   one pulse each, and stopped at 14.9 us, just after the eighth pulse (15,709 time
   points in 53 minutes on one core beside CI). With trapezoidal integration at 1e-4 in
   place of that, the run stopped at the same place (14.92 us against 14.93): the eighth
   bit's program mode has just ended and its verify read is about to begin, and ngspice
   names the VRB source or row 0's isolated-well diode. Cause not found; listed in
   signoff/pending.

19. **Read benches never used the corner's 1.2 V supply** (CI: "the deck of bench read1
   never uses {vdd}", which failed read1_20k at every corner, and so the planted fault
   could not be judged). Fix: read1 and read0 now carry the read path to the pins: the
   column latches drive af_outshift on vdd, each DO loaded by one kit stdcell input, and
   the errors are counted at DO.

20. **KLU and the whole-macro read** (read_stress, tt, outside CI): with KLU the run finds
   no convergent step at 234.5 ns in every variant tried (rshunt 1e12: same instant;
   rshunt 1e9: 294.5 ns); the same deck with ngspice's default solver ran through that
   instant (300 ns in 460 s against 180 s with KLU), but a full run without KLU stopped
   at 354 ns (entry 14), so the deck keeps KLU. Not cured.
21. **Filament model leaked into intact fuse nodes at 125 C** (read0 at ff_hot). The knee
   diode, held at -30 V by its blocking source while intact, passed 170 nA from SL into
   F. Fix: the filament's series conductance follows its state (1 pS intact, 1 S
   broken); the filament bench now gives 1.5 pA at the read supply and 7 pA at the
   program level at -40, 27 and 125 C (row filament_intact).
22. **VDD-good came up while VDD was absent** (af_mode, mode bench, power-up with VDD
   1 us behind VMID). The long pull-up's channel charge dragged the detector node below
   ground as VMID rose. Fix: a MIM capacitor from the detector node to VMID and a
   shorter pull-up gated by VDD.
23. **Power-down seen too late** (same bench): with 37 fF on the detector node VDD was
   seen bad only at 0.25 V. Fix: a 3 x 3 um capacitor and a low-threshold first
   inverter; VDD is now seen bad at 0.53 to 0.84 V.
24. **PGS glitched to VMID at power-up** while VMID passed 0.6 to 1 V, because the
   delayed program state started high. Fix: the delay's capacitor goes to VMID.
25. **No convergent time step at the Schmitt output of af_mode** (mode bench, sf_cold),
   at the instant it flips. Fix: weaker feedback devices (0.3/1 um). This may only have
   moved the instant; every corner completes now.
26. **Kicks below ground in af_mode**: the falling PGSB pulled the delayed signal to
   -0.2 V, and the read-enable stack nodes went to -0.32 V when VDD-good fell. Fix: a
   stiffer driver of the delayed signal and the delayed VDD-good at the foot of the
   read-enable stack; the worst device fell from 3.92 to 3.78 V (still over 3.63 V for a
   few time points at ff_hot in read, signoff/pending level-shifter-kicks).
27. **Program-level detector threshold too high** (af_vppdet alone, 2 us ramps): two
   PMOS diodes with body effect tripped at 3.4 V of VPP - VMID. Fix: one diode; PLV
   now rises at 1.5 to 2.2 V and falls at 1.2 V.
28. **4.2 V across the detector's crossing PMOS**: the L-side node stayed near 0 V while
   the H-side node rose to VMID + 0.8 V. Fix: a second stacked PMOS gated from VRB, a
   clamp on the output node and a floor device under the second stack node.
29. **No convergent step in the program bench at ff_hot, 816.8 ns** (ngspice named the
   diode of MX1's well): a step of several nanoseconds across the onset of breakdown.
   Fix: a tracking element on the selected filament's damage node, connected to
   nothing else, shortens the step there at whatever time the corner breaks the oxide.
30. **Column shifter took the wrong state during the 60 ns supply ramp** (program bench,
   ss_cold and fs_hot: the oxide never broke, BL stayed at VMID). The 40 um gate of the
   bit-line driver's PMOS coupled up with VPP faster than the stacked PMOS of the shifter
   could pull it down. Fix: a two-stage H-domain buffer inside af_bldrv.
31. **Source-line hold spread**: the hold sits 0.33 to 0.47 V under VMID and 0.7 mA lifts
   SL about 0.25 V above it (af_sldrv alone). Widening the clamp from 100 to 200 um
   narrowed this only partly. Open.
32. **Read trip sweep never finished** (read1 at sf_cold and ss_cold): a DC sweep of the
   whole deck had not finished after 4 minutes at -40 C. Fix: a spare sense inverter
   whose input is ramped inside the transient, before the read.
33. **The mended whole macro stopped at self-timed events** (macro bench, every corner,
   runs outside signoff): no convergent time step, each time naming another innocent
   element (a well diode of af_vppdet, then of af_limiter, then a filament's knee diode
   once every well diode was taken out). Cause: steps of 1.5 to 9 ns across events that
   no source marks: the end of af_mode's delay (tt, 1.248 us, 27 ns after PGM rose),
   the program-level detector's switching as VPP rises and falls (sf_cold 1.48 us,
   tt 7.51 us), and the supply ramp (sf_cold, 9 ns). The delay's Schmitt trigger became
   a plain inverter (its regenerative snap had stopped the mode bench at sf_cold
   before), but that alone left the stop at the same instant. Fix: the decks of the
   whole macro include a step guard that loads nothing and cuts the step while the
   delay node, the detector's nodes and the supply ramp pass their thresholds, with a
   breakdown guard on the 16 bits that the macro bench programs. Each corner then runs
   past its first program pulse.
34. **Open: the whole macro stopped at a pin edge after long quiet steps** (macro
   bench, same runs): at ff_hot exactly on the PGM pin's edge at 1.22 us, at sf_cold
   on the edge of PGM falling at 7.92 us, at tt at 8.12 us, after 7 to 9 ns steps with
   the circuit quiet. ngspice fails at every step size from the edge on, as when a
   diverged Newton step is retried from its own result. The project's reltol of 1e-4
   in place of the bench's 1e-3 stopped at the same instant, and 1 ns edges on the
   bench's pin drivers only moved the stop (ff_hot 8.42 us). Fix: a 2 ns step cap in
   place of 9 ns; ff_hot and sf_cold then ran through the first program (8.6 us), and
   tt to 31.9 us. The later stops of these runs were breakdowns (entry 39): tt at
   31.92 us, as the slow bit broke in its second pulse; ff_hot at 8.68 us, 57 ns after
   PP rose for the second bit, not in a verify read as first read. The 2 ns cap made
   the job slow; entry 40 replaces it.
35. **The stress bench printed no dt_bd_ps**: its `max` of one vector met a
   two-argument function of that name. Fix: `vecmax`.
36. **Open: intact oxide over its read limit in the power-up** (read_stress, tt and
   ff_hot): 3.18 and 3.55 V across an intact antifuse of row 15, drain to gate, 55 to
   60 ns into the bench's power-up, where every supply ramps from 0 V in 50 ns. From the
   program exit on, through the reads, the oxide stays at 1.07 and 1.22 V. Cause not
   yet traced; listed in signoff/pending.
37. **No convergent step at the onset of breakdown** (CI run): the program bench's
   300 ohm run at tt stopped at 1.003 us, and the stress bench at fs_hot at 0.817 us,
   each as its selected oxide broke, in spite of the breakdown guard on the damage
   node. Cause and fix in entry 39.
38. **Open: no breakdown at ss_cold** (program and stress benches, CI run): the oxide
   of the selected bit never breaks, so the program figures there have no value; at
   fs_hot the buffered bit-line driver cured the same failure. Cause (program bench at
   ss_cold, scratch): the selected column's af_vppshift latches the wrong way. In read
   its latch has no headroom (VPP = VMID = 2.7 V); the stacked PMOS, its gate on VRB,
   pulls OUTB only to 2.29 V, while OUT floats lower, at 2.07 V, so as VPP ramps the
   PMOS on OUT's side turns on first and OUTB rises to VPP. BL stays at VMID.
   Attempt 1: the inverters that drive the stacked PMOS' gates on VSS, not VRB. The
   pulled node then lay a threshold under VMID and every corner broke the oxide (CI
   run of that commit: program current 0.850 to 0.967 mA, neighbour margin 0.117 to
   0.301 V, ss_cold breaking at 2.52 us), but the pulled node forward-biased the drain
   of the latch's isolated NMOS, whose p-well sits on VMID: stress fwd_max_v rose to
   0.99 to 1.10 V (MN4 of the selected row's shifter, bulk to drain, in the program
   entry), from 0.79 to 0.88 V. Undone. The latch needs the unpulled side held at
   VMID in read, while the pulled side stays within a junction's reach of VMID.
39. **Breakdown stopped the runs wherever the step was long as the filament formed**
   (program 300 ohm at tt, stress at fs_hot, macro at tt and ff_hot): the filament's
   state snaps regeneratively in about 150 ps once lat passes about 0.41, and a step
   that ran into the snap found no convergent point. The damage guard of the program
   and macro decks shortened the step only where damage was fast (200 ns); for the
   slow bit (7 us) the step into the snap was 2 ns, and the stress deck had no guard
   (50 ns cap, damage in 16 ns at fs_hot). Fix: the filament model carries its own
   guard, a term on damage near 1 and a cascade of exponentials on lat near 0.5, each
   at a finer scale, on nodes that load nothing. The decks' own damage guards went.
   Scratch runs: program at tt breaks at both filaments (0.920 and 0.907 mA); stress
   at fs_hot runs through its breakdown at 0.816 us; the macro at tt through the slow
   bit's second pulse; stress at tt, ff_hot, sf_cold and fs_hot through theirs (CI run). A
   first version summed the damage term and the cascade on one
   node: the damage term's volts set the truncation tolerance there and hid the
   cascade, and the macro stopped at breakdowns again (tt at 2.05 us in a scratch run,
   9.24 us under ``make main``). Each now has its own node.
40. **The whole job needed about three hours at tt**: the 2 ns step cap held through
   every 5.5 us pulse, 2.5 minutes of each program's 7. Fix: the macro deck delays
   every pin 20 ns behind the logic and cuts the step from 20 ns before each pin edge
   to 40 ns after it (a 25 MHz sine on a node that loads nothing, gated by a change of
   any pin: nine in ten steps there under 1.3 ns, the longest 3.6 ns), so the cap is
   9 ns elsewhere: a pulse now takes 33 seconds. Two other tries failed first: a
   15 MHz sine outside a fixed window of the first pulse stopped at the PGM edge
   (1.22 us), and trapezoidal integration (2 ns cap) at the end of af_mode's delay
   (1.25 us).
   Scratch runs at tt: 15.3 us of the job in 13.7 minutes, against 9.5 us in 11.6
   minutes before. Each program still costs about 5 minutes (its entry about 2, its
   exit and verify read about 2.5), so the job needs about two hours.
41. **Open: the macro at ff_hot stopped at 16.24 us** (scratch run with the pin guard,
   before the model's guard): no convergent step, ngspice naming the step guard's
   node, 0.4 us into the third bit's pulse, after its breakdown. Not traced yet.
42. **Open: the whole macro's runs are fragile to their step sequence** (scratch runs at
   tt): ``make main`` on the final decks stopped at 7.56 us, as VPP fell after the
   first pulse (traced to af_mode's exit in entry 44); a run of the decks with the
   shifter of attempt 1 (entry 38) stopped at 64.95 us, 200 ns into the pulse of
   bit (8, 0), the first bit programmed into a column that already holds a broken
   one, as it broke; the step had come down to 3 ps before the failed solve, and eight
   breakdowns had passed before it. A run of an earlier version of the guards
   stopped at 48.86 us, 20 ns into the VPP ramp of the sixth program, as
   the program-level detector switched, after five programs had passed the same
   moment; finer guard terms on the detector's nodes moved the stop to 1.27 us, the
   mode entry of the first program, where every other run passes. The steps there were
   already under 1 ns. Cause, as far as traced: when a Newton solve fails, ngspice
   retries the smaller step from the failed iterate, and the kit's compiled PSP models
   start from that vector (OSDI reads the previous solve and takes no predictor), so
   one diverged solve ends the run whatever the step. Open.
43. **The stress runs ran out of memory** (CI run, eight runs at once on 23 GB): once
   the stress bench at fs_hot ran past breakdown, its ngspice held 6.4 GB and the kernel
   killed it; the other stress and read_stress runs held 6.4 to 6.7 GB each, near
   ngspice's own 6.6 GB data limit. Nine in ten of their 33 576 vectors were the kit
   models' internal nodes. Fix: ``save nointernals`` in both decks; the stress script
   needs only device terminals and gave the same figures on a program run with and
   without them (scratch).
44. **The job stopped at 7.56 us, where af_mode's delay ends in the exit** (``make main``
   and the CI run at tt, entry 42): with every node saved, SO (the inverter on the delay
   node) was falling at 0.75 V/ns through mid-swing and DN had begun to rise when a
   0.37 ns step found no convergent point. The step guard followed SO only near its
   rails and nothing behind it (DN, D, then PGS with every source-line driver). A larger
   iteration limit (itl4 = 25) stopped at the same instant. Fix: guard terms on SO at
   mid-swing and on DN, D, PGS and PGW. ``make main`` then ran to 78.57 us (70.7
   minutes, ten pulses: bits 0 to 8 and the slow bit's retry) and stopped at the same
   event in the entry for bit (9, 1), D rising 30 ns after PGM, which ten mode entries
   had passed. ngspice names the detector's well diode at node P, as it did at 7.56 us.
   Open (entry 42).
45. **A breakdown step guard in the stress bench stopped at breakdown** (scratch runs at
   tt, for the 10 ps asked within 1 ns of breakdown, against 33 ps now): a 15 GHz sine
   on a node that loads nothing, gated by the time left to breakdown at the present
   damage rate and then by a timer started by the snap, held the steps to 3.4 ps, and
   the run stopped at the snap (1.0038 us) with no convergent step. A first version
   left the gate 5e-5 open and held 65 ps steps from the start. Undone, so the largest
   step near breakdown stays 33 ps at tt.
46. **Open: the array enters program for 15 ns in the power-up** (read_stress, CI run:
   intact oxide 3.18 V at tt, 55 to 67 ns into the bench). Cause, traced in a scratch
   tree at tt: the detector's node Q rides up with VRB to 1.7 V during the 50 ns ramp,
   since the 40 um channel of its hold-down MQD (gate VRB) draws its inversion charge
   from Q, and MQD takes until 62 ns to bring it down. PLV is then high when VDD becomes
   good at 48 ns, af_mode takes it as program level, PGS rises and every source line goes
   to V_SLC under fuse nodes at 0 V. Fix tried in that tree, not yet in the circuit: MQD
   10 um long, a 5.5 um square MIM capacitor from Q to VSS (without it Q fell fast, PLV
   fell at 1.3 to 1.6 V and a reset left 4.66 V across MI) and MPS 4 um long. Scratch
   runs at tt: read_stress 1.07 V, 0.71 V in the power-up window, no read errors;
   program, access, read1, read0 and mode as before. The stress bench at tt then stopped
   at the selected bit's breakdown (1.0038 us, no convergent step) and ran through only
   with a 10 ns step cap, so the fix waits for that stop to be understood.
47. **Open: hv junctions forward-biased in the power-up** (stress, CI run: 0.81 V at tt on
   MK of bit (15, 2), bulk to drain, 25.7 ns). Cause, traced in a scratch tree at tt with
   the read_stress deck cut to 250 ns: while VPP = VMID the H domain has no voltage
   across it, so its nodes follow VMID only through devices near threshold and lag it by
   0.6 to 0.8 V during the ramp (X of every bit, the shifters' latch nodes, WL, BL and the
   limiter's wells). After the ramp they recover by subthreshold current only: 0.46 to
   0.71 V at 60 ns and 0.44 to 0.63 V at 200 ns. The address edges at 150 ns add 0.38 V
   on af_sense's MPI. No single device cures it: every H-domain node needs a defined
   level in read.
48. **Open: X - F of the selected bit near 4 V as the program supply falls** (stress, CI
   run: 3.95 V at tt, bit (5, 5) at 6.13 us). Cause, traced in a scratch tree at tt with
   the stress deck cut at 6.6 us: the array leaves program as soon as PLV falls, with VPP
   still 0.85 V over VMID. The selected column's driver holds BL at VPP and WL sits at
   VGL, so MP1a is on and X is about 4.0 V, while S is parked, GISO goes to VRB and MI
   pulls F to 0.06 V within nanoseconds. Fix tried in that tree, not yet in the circuit:
   af_mode holds the array in program 97 ns after PLV falls (an RC on PLV's fall, 55 to
   152 ns over the corners in the mode bench, gated by the program latch so that PLV's
   power-up glitch starts no hold). Scratch runs at tt: the cut deck peaks at 3.32 V, the
   whole stress bench at 3.63 V (hv 3.91 V, fwd 0.81 V), program, access, read1 and mode
   as before. The 3.63 V comes from the second program: at its entry GISO of every
   unselected row falls in about 1 ns and MI's channel charge leaves their fuse nodes at
   -0.31 V while the keeper holds X at VMID. A slower fall of GISO (MNG2 0.3/10 um) kept
   those nodes within 0.08 V of 0, but that stress run stopped at the first breakdown.
   At a 3.6 V read supply X rests near VMID in read while F of a broken bit is at 0 V,
   so X - F settles at 3.58 V (ff_hot) and 3.59 V (sf_cold), over 3.5 V, in cut decks.
49. **Read hold of the VPP shifters: the latch takes its state at ss_cold** (mends entry
   38). af_vppshift now drives each stacked PMOS gate from NOR(input, HOLD) between VMID
   and VRB, HOLD being af_vppdet's new output RL, high at the read level. In read both
   stacked PMOS are on and hold both latch nodes at VMID through the keepers. Shifter
   bench, every corner and ss at 125 C, ff at -40 C: latch nodes within 3.6 mV of VMID in
   read, selected BL at VPP and unselected at VMID at program level; the old cell in the
   same bench left the latch nodes 0.25 to 0.62 V off VMID and at ss_cold its selected BL
   stayed at VMID. Program bench in a scratch tree with af_row's RL port added, ss_cold:
   the oxide breaks 2.52 us after PP rises, 0.869 / 0.850 mA (300 ohm / 1 kOhm).
50. **The detector's RL fell late in the 60 ns supply ramp** (af_vppdet alone, every
   corner): a PMOS gated by VMID, 10 um long, as the sensor, with the old two-cascode
   crossing, switched at 0.8 to 1.2 V of VPP - VMID in DC but at 2.2 to 2.9 V in the ramp,
   past the 2.0 V (ff_hot) where a held latch node reaches VRB + 3.63 V. Cause: at the
   threshold the sensor carries 50 to 100 nA, and the crossing's inner nodes had to swing
   1.2 to 1.4 V first: the top node sat a threshold under VMID (a diode keeper), the second
   cascode's node at VRB - Vtn; each carries an n-well of about 16 fF. Fix: a resistor from
   VPP holds the top node at VPP in read; the crossing PMOS drains into two NMOS diodes,
   which keep it 0.6 V over ground, so no second cascode is needed; a capacitor across the
   resistor. RL now falls at 1.25 to 1.50 V in the ramp (shifter bench).
51. **RL low and PLV at 1.3 to 1.5 V early in the power-up** (af_vppdet alone, every
   corner). Cause: the comparator nodes lag VMID while it ramps: their long PMOS loads are
   weak under 1.5 V and draw their channel charge from them. Fix: 14 fF from each
   comparator node to VMID and first inverters that trip near 0.8 V. Shifter bench: PLV
   at most 0.39 V in the power-up, RL at most 0.28 V under VMID once VMID is over 1 V.
   The old detector's fault of entry 46 (node Q riding up with VRB through MQD's 40 um
   channel) has no counterpart: no crossing node has a gate on a ramping rail.
52. **PLV's threshold spread 0.9 to 3.4 V** (af_vppdet alone, DC, VMID 2.7 to 3.6 V): set
   by a current through the rhigh resistor (480 kOhm at tt, 290k at ff_hot, 700k at
   ss_cold), PLV rose at 0.9 to 3.1 V; with three PMOS thresholds in series, at 1.7 to
   3.4 V, above the 3.2 V that ss_cold reaches at program level. Fix: two thresholds (a
   PMOS diode over the crossing PMOS) and a comparator that trips at a small current:
   1.0 to 2.4 V in DC.
53. **PLV's diode node forward-biased the VPP well by 0.51 V as the supply fell**
   (shifter bench, ss_cold): the node between the diode and the crossing PMOS stayed a
   threshold over VMID while VPP fell to it. An isolated NMOS diode in place of the PMOS
   diode sat a threshold under its own p-well on VMID in read (0.85 V forward in the
   power-up). Fix: the PMOS diode, and 14 fF from VPP to that node: 0.024 V at most.
54. **The shifter's inner node kicked over VMID as PGM rose** (shifter bench, 3.6 V read
   supply): 3.73 V (ff_hot) and 3.75 V (sf_cold) on MN1, drain to source. Cause:
   af_pgsel's output rises in 0.1 ns and first kicks IN to -0.09 V; the keeper's channel
   charge and MN1's overlap push E1 up before MN1 turns on. Fix: 45 fF on each input, the
   keepers 0.6 um, the pull-downs 1 um, 18 fF on each inner node: 3.626 V at most, IN at
   -0.03 V.
55. **The shifter's gates rose 60 mV over VMID as HOLD rose** (shifter bench, ff_hot, the
   read level after VPP was raised with PGM low: 3.64 V on a hold NMOS, drain to bulk).
   Cause: HOLD's 2.5 ns edge coupled through the hold devices into G1/G2 while the 1 um
   series PMOS weakened. Fix: series PMOS 2 um, hold NMOS 1 um, RL's driver 2 um (4 ns
   edges): 3.605 V.
56. **Open: the latch's isolated NMOS forward-biased at program entry at the read level**
   (shifter bench): from PGM's rise until HOLD falls, and again from VPP's return until
   PGM falls, the selected side's latch node sits under VMID by 0.22 V (fs_hot) to 0.58 V
   (sf_cold), drain to p-well of MN3/MN4 (old cell in the same bench: 0.46 to 0.81 V).
   Cause: with VPP = VMID the latch takes its state only by pulling one node under VMID,
   and MN4, its gate at VMID, carries the stacked PMOS's current only that far under.
   MN3/MN4 four times wider gained 0.04 V (sf_cold). Open.
57. **Open: the shifters' latch nodes lag VMID in the power-up** (shifter bench): 0.62 to
   0.91 V forward on MN3/MN4 and on MPC's drain, 15 to 41 ns into the 50 ns ramp (old cell:
   0.62 to 0.97 V). The hold acts only once VMID - VRB passes a threshold, late in the ramp
   at ss_cold. Entry 47's class, judged by the well's peak current (R31). Open.
58. **The exit chain kicked its own nodes past the rails** (modepath bench, tt): 4.01 V
   drain to source on the chain's first NMOS as PE rose. The first chain, four inverters
   with 4 um channels and no capacitors, took its delay from the channels' own charge, and
   as each device turned on half of that charge coupled into its drain: PGW's 1 ns edge
   lifted the first node 0.7 V over VMID, the later ones fell 0.2 to 0.3 V under ground.
   Fix: minimum-length narrow gates, each node loaded by a 150 fF MIM capacitor: kicks
   under 3 mV and 8.3 to 14.8 ns for the four stages (scratch runs of the chain alone at
   ss, ff, sf and fs), exit delay 8.7 to 10.8 ns in the mode bench.
59. **The limiter pulled every word line under VMID as the program supply fell**
   (modepath bench, tt): with LEN = PGW PLV the 100 uA ran until PLV fell; once VPP - VMID
   was under the mirror's drop, VGL fell to 2.44 V against VMID at 3.3 V, the selected
   word line with it, and the unselected row's word line through its pass device (gate at
   VMID): 2.48 V, and 0.89 V forward on the pass device's drain. Fix: LEN = PPW, so the
   reference flows only while PP is high, and VGL is left to the mirror's diode and its
   weak pull-up from the end of the pulse, before the supply falls; the stress bench
   judges that exit.
60. **Every row latch took the selected state when the supply rose under PGM low**
   (modepath bench, tt): both word lines at 5.28 V on an undriven VGL at VPP = 6.6 V. With
   both inputs low, the read hold released both sides of the latch at once, and it
   resolved as it pleased (the columns happened to resolve the other way). Fix: OUT's side
   of af_vppshift is held (G2 = IN) whenever IN is low, at any VPP; only OUTB's side is
   released above the read level. Same bench: no wrong level, the unselected word line
   0.75 V under VPP at most, in the first microseconds of the power-up (wl10_drop_v).
61. **Open: GISO overshoots VMID at program entry** (modepath bench, tt): 3.93 V drain to
   bulk on row 5's GISO transmission gate MNG1 as PE rises, GISO 0.63 V over VMID while the
   row's 2 pF well rises under the isolation devices' gates. The review's R34 had it from
   the stress bench off the corner grid. Open: a bounded slope on GISO's driver, or no
   device on the substrate at GISO's drain.
62. **HOLD followed VMID up in the power-up** (mode bench, sf_cold): 0.81 V with VDD absent,
   counted at first in the power-up figure of the mode lines. Cause: HOLD is two gates
   behind PGM_M and VDDOK, and follows VMID through their subthreshold ramp before VDDOK is
   defined. It closes only the address latches, which open again once VDDOK is low, so it
   is printed apart (hold_powerup_v) and the row keeps to the mode lines it was defined on.
63. **Open: row latches still take the selected state when the supply rises under PGM low,
   at ss_cold and fs_hot** (modepath bench, after entry 60's fix): both rows' OUT rose
   with VPP, both word lines 1.4 V under VPP at fs_hot, and MPC2 of the row shifters saw
   4.39 V (ss_cold) and 4.88 V (fs_hot) source to gate against its held gate at VRB; tt,
   ff_hot and sf_cold held. Cause: OUT's hold is the stacked PMOS (0.3/4 um) through the
   keeper, far weaker than the latch PMOS MP3 once VPP - VMID passes its threshold, so the
   latch resolves by whichever latch PMOS turns on first. Two tries so far: both sides held
   in read and released together (entry 60), and OUT's side held whenever IN is low. Open:
   a latch made to fall deselected (latch devices skewed, or a hold on OUT that outweighs
   MP3), shown at every corner in this bench.
64. **The whole-macro stress bench stopped at the tt breakdown in a scratch tree** (the new
   detector and shifters with the old af_mode and a step guard moved onto the detector's new
   nodes): no convergent step at 1.00382 us as the selected bit broke, and cut at 35
   minutes at ss_cold. With af_mode ordered by the pins and the step guard reduced to the
   power-up, the CI run of 3184d41 ran the stress bench through at every corner (largest
   step within 1 ns of breakdown 33 ps at tt, 106 ps at ss_cold).
65. **The iread bench stopped at the second read's RE edge** (CI run of 3184d41, tt: no
   convergent step at 270 ns, ngspice naming node re). The last accepted point was quiet
   but the address latches' keeper stack nodes sat 0.16 V over VMID: the clocked keeper
   inverter's two stack nodes float while HOLD is low (read), and RE's edges pumped them.
   Fix: the keeper is an inverter that is always on, joined to the latch node by a
   transmission gate while HOLD is high, so no node of af_alatch floats. The same bench
   then ran to its end at tt: 101.57 uA.
66. **A VDD dip in a pulse took the L side out of program under the H side at full VPP**
   (hosterror bench, tt): 6.22 V drain to bulk on MI of the selected bit (5, 5), 22 ns
   after VDD reached 0.2 V. Cause: VDD-good forced PGMV low, so PGW, PWISO, GISO and S fell
   at once, while the shifters kept the row and column selected (they change state only
   at the read level) and F stayed near VPP. The input shifters hold their state through
   the dip (their pull-downs are off below Vtn), so the pins were not what was lost. Fix,
   after a fresh review (design review, host 2): at program level (RL low) PGMV holds
   itself, PGMV = PGM_M (VDDOK + HV PGMV), VDD-good stops the pulse (PPW) and the exit
   chain's clear takes KEEP in place of VDDBAD; at the read level nothing changed. Same
   bench: no wrong level through both dips. Open: a dip that outlasts the supply's fall
   ends the hold as RL rises, at 0.55 V of VPP - VMID (3.82 V on MI), and VDD's return
   then raises the wells with the source lines (1.08 V forward on MI of the programmed
   bit (5, 2), modebreak bench, tt); the review's lockout (no new entry until PGM has been
   low) is not built.
67. **VDD-good at the foot of the pulse gate kicked PLV over VMID** (hosterror bench, tt,
   second dip with PP held): 3.97 V drain to source on the detector's PLV output NMOS.
   With VDDOK at the foot of PPW's four-stack, its fall let PPWB pull the whole stack up,
   and the stack coupled into PLV, whose driver is a 0.3/2 um PMOS. Fix: VDDOK at the top
   of the stack, its inner node tied low by VDDBAD. Same bench: 3.58 V at most through
   that dip (MP1b of an unselected bit).
68. **The row latches went selected under PGM low at tt as well** (CI run of 8be8db7,
   modepath bench): 2 wrong levels at 0.65 us, 4.66 V source to gate on MPC2 of row 5's
   shifter, where the CI run of 3184d41 met at tt. The rows did not change; af_mode now
   loads RL with one inverter, and we take it that RL's fall moved enough for the latch to
   resolve the other way (not yet checked by a run). Cause as entry 63: OUT's hold is far weaker than the latch PMOS once VPP -
   VMID passes its threshold, so the state is decided at the edge. Open with entry 63.
69. **Program current 0.77 mA at slow transistors, 125 C and the lowest supplies**
   (program bench, signoff sim at ss_cold with 125 C: 0.771 mA with the 1 kOhm filament,
   0.781 mA with 300 ohm). The five corners did not show it, since their one slow corner
   is cold. Two causes. The limiter's reference leg ran out of headroom there: MDIO, deep
   in triode, needed 2.87 V under its source, the two 4 um crossing diodes took 1.45 V
   each, so W sat at 0.32 V, MNC and MNS left saturation and the reference carried 83 uA.
   And at every corner the bit carried 9.1 to 9.5 times the replica's current, not 10:
   each replica was one narrow device against one wide one, and the kit's PMOS carries 6
   to 8% less per micron at 12 um than at 1.2 um (its NMOS, MNS against MR, 2% less cold
   and 4% more hot). Scratch DC of the limiter with one bit path at seven process and
   temperature corners found both; the tries below are on it and on signoff sim runs.

   - The crossing diodes four times wider alone brought the reference back (98 uA) but
     put 3.37 V between MP1a's gate and source at that corner, against 3.05 V at most
     before. Not taken.
   - MP1a, MP1b and MNS as ten fingers each equal to their replica, MP1a and MDIO at
     0.45 um, crossing diodes 8 um: 0.935 mA at the corner, but X - F of the programmed
     bit (5, 5) rose from 3.81 V (CI run of 8be8db7) to 3.94 V at sf_cold and the
     limiter's MNC saw 3.90 V drain to bulk at fs_hot, against 3.82 V (stress bench,
     signoff sim). With the fingered MP1b, as another row entered program (7.37 us), X of
     that bit sat 0.11 V higher and its floating F 0.03 V lower; why X moved is not
     traced. With LEN low at program level, the mirror's diode and the wider crossing
     carry 12 to 38 uA into MWK, which let W rise up to 0.33 V over VMID.
   - MP1b back to one device and MWK 4 um (W within 0.06 V of VMID): the stress bench
     came back to its earlier figures (X - F 3.82 V at sf_cold, MNC 3.70 V at fs_hot,
     signoff sim), but the modepath runs at ss_cold and fs_hot stopped with no convergent
     step as PLV fell with the supply (0.86 and 0.98 us), where af_mode's PPW stack nodes
     follow PLV down (CI run of 5019b1c). The same runs with MWK 2 um or 0.5 um, or with 4 um
     crossing diodes, ran through (signoff sim). We chose 2 um by that run and did not
     mend the stop's cause (see the last bullet).
   - Fix: MP1a (ten fingers of MDIO, both 0.45 um long) and MNS (ten fingers of MR); MP1b
     stays one device, which costs under 1% of the ratio; crossing diodes 8 um; MWK 2 um,
     so W stays within 0.11 V of VMID with LEN low. The bit's Vsg at 1 mA is 1.95 to
     2.74 V over the corners, under its earlier figure at each. Scratch DC: reference 96.8
     to 99.0 uA, ratio 9.81 to 10.03, W 0.83 to 2.62 V in the pulse. CI run of 64f6fd9:
     0.926 mA at ss_cold with 125 C, 0.930 to 0.991 mA at the five corners, and the
     stress, modepath and hosterror figures within 0.03 V of the CI run of 8be8db7 (MNC at
     fs_hot 3.75 V, from 3.82 V).
   - Open: the modepath stop as PLV falls is not traced to its cause. af_mode's PPW
     stack nodes were seen following PLV down at the instant of the stop; MWK's width
     only moved the step sequence, so another change may meet the same stop.
