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
