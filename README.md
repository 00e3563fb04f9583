# adafuse

adafuse is a 128-bit gate-oxide antifuse one-time-programmable memory macro for
IHP SG13G2, for trim and ID storage in automotive sensor-interface chips: 16 rows
of 8 bits, read from 1.2 V logic pins on a 2.7 to 3.6 V read supply from -40 to
125 C, programmed at 6.6 V through 3.3 V (hv) devices. Each bit is a
three-transistor antifuse cell with its own inverter sense (after "Design of Novel
OTP Unit Bit and ROM Using Standard CMOS Gate Oxide Antifuse", Shin and Kwon, 2009,
sections II.2 and II.3), rebuilt so that no hv device sees more than 3.63 V: every
switch of the program path is a stacked pair with its middle gate on a mid rail
VMID = VPP/2 and a keeper on the inner node.

This is the first step of the design: every block exists as first-cut
transistors (schematic netlists with estimated wire loads), the whole macro runs
in ngspice with the program-and-verify sequencer in d_cosim, and every row of the
specification has its bench. Nothing is drawn yet. What is not met or not built is
listed in `signoff/pending`, which CI prints.

## Block diagram

```
 1.2 V pins                          VMID domain (L)                      H domain (VMID..VPP)
 A[3:0] --af_inshift--> af_rowdec --R[15:0]--+--> af_row x16 ---------------------------+
 C[2:0] --af_inshift--> af_coldec --K[7:0]--+|    af_rowdrv: GISO, PWISO, RDENB, PARK   |
 PGM ----af_inshift--> PGM_M ---------------++    af_pgsel -> af_vppshift -> af_wldrv --+-- WL (VGL/VPP), SELH
 PP -----af_inshift--> PP_M ----------------+     8 x [af_bit + af_filament + af_sense] |
 RE -----af_inshift--> af_rdctl (window SEN, latch LAT)                                 |
                                              columns x8: af_pgsel -> af_vppshift ->    |
                                              af_bldrv (BL), af_sldrv (SL)              |
 IREF --> af_limiter: VGL (program mirror, 1 mA in the bit), PBS (sense bias, 7 uA) ----+
 DO[7:0] <--af_outshift <-- af_colmux x8 (16:1 and latch) <-- sense outputs D[r][c]
```

One bit (`cells/af_bit.spice`): MP1a (program-current mirror output, gate WL),
MP1b (its cascode, gate VMID, own n-well), MK (keeper of the inner node X, isolated
NMOS, gate SELH), MI (isolation device, isolated NMOS in the row's p-well PWISO,
gate GISO) and the antifuse, an sg13_lv_nmos whose gate is the fuse node F and whose
source and drain are the column's source line SL. `models/af_filament.spice` is the
bench model of oxide breakdown placed beside each bit.

How the macro works, by mode:

- Read (VPP = VMID = read supply): RE opens a sense window on the addressed row; each
  sense pulls its node S up with 7 uA (mirrored from IREF) through the isolation
  device, whose gate at VRB clamps the fuse node; a broken fuse holds S low (reads 1),
  an intact one lets S rise (reads 0). af_rdctl closes the window when its replica, an
  intact dummy bit with the row's fuse-node and sense-node devices and its own sense,
  has tripped; the dummy is made slower than any real bit (0.8 of the pull-up, about
  0.3 uA drawn from its fuse node), so the window is 16 to 20 ns by corner. The column
  multiplexer latches the data as LAT falls, before SEN parks S; DO holds it.
- Program: PGM high at the read level selects the row and column; the H domain takes
  its state while VPP = VMID; then the program supply ramps VPP to 6.6 V and VMID to
  3.3 V. The selected word line carries VGL, the gate voltage of the limiter's mirror,
  so MP1a limits the fuse current to 1 mA inside the bit. PP turns on the selected
  column's source-line foot: only then does the oxide see VPP and break. For the rest
  of program mode the source lines sit at V_SLC, VMID - 0.3 V, so that programmed bits
  never forward-bias the selected row's isolated well.
- Mode order (af_mode): the array enters program on PGM at the read level and leaves
  it once af_vppdet sees VPP back at the read level, even while PGM is still high. The
  source lines enter program first and leave last, a real delay of 14 to 42 ns (by
  corner) after the wells, GISO and S. The limiter's reference flows only while the
  array is in program and VPP is at program level, and the pulse acts only then.
  Until VDD is good every mode line is held low.

Where this design departs from the plan (architecture, sections 4 and 6), and why:

- The pulse acts on the source line, not on the word line: the selected word line sits
  at VGL for all of program mode, so the H domain never changes state at full VPP
  (a level shifter that switched at 6.6 V would put up to 6.6 V on its L-side devices).
- The sense current is mirrored from IREF (af_limiter), not set by a PMOS gated from
  VRB: its spread over corners is then the mirror's only.
- In program the selected row's sense nodes are held at VMID by a PMOS a bit (af_sense
  MPG), so that the isolation device clamps the fuse node when it collapses at
  breakdown (doc/failures.rst, entry 10).
- Power-down means RE, PGM and PP low and the reference IREF off.

## Set-up and the two commands

The project needs, on the machine: ngspice 45 (with OSDI and XSPICE d_cosim),
Icarus Verilog 13, Python 3 with numpy and pytest, GNU make, the IHP SG13G2 kit
under `$PDK_ROOT` (`/opt/pdk`), and **signoff**, the project's sign-off tool
(`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; this
step ends `SIGNOFF OPEN` (everything that fails is on the pending list).

    make main     # the main job: the whole macro at typical programs 16 bits (row r, column r mod 8)
                  # through the sequencer and reads all 128 back, printing the bit map and bit_errors
                  # (not yet seen to finish on the present cells: signoff/pending)
    make test     # installs pytest and numpy, then runs the stress script's tests (pytest)
                  # and the sequencer's self-checking Icarus bench

Also: `make sim BENCH=read1 CORNER=ss_cold` (one bench at one corner),
`make signoff` (the whole check, as CI runs it), `make levels` (regenerates
`cells/af_array.spice` and `cells/af_macro.spice` from `scripts/gen_levels.py`).
CI (`.ci/run`) installs pytest and numpy, prints `signoff/pending`, runs `make test`,
builds the logic and runs `signoff run` on each configuration in `signoff/`.

## Results

The mends of the program path (af_mode, af_vppdet, the gated limiter, the source-line
hold at VMID - 0.3 V, the replica read window, the buffered bit-line driver, the
mended filament model) came after the CI run of the table below. On the present cells
we have these bench runs (`signoff sim`, schematic): access at tt 9.84 ns; read0 at
ff_hot and fs_hot 0 wrong bits with 0.48 and 0.50 V of margin over the sense
inverter's trip, and 0 wrong bits in 20 mismatch samples at fs_hot (margin 0.45 to
0.52 V); read1 at sf_cold and ss_cold 0 wrong bits (margin 0.21 and 0.15 V); access
at ss_cold 10.6 ns and fs_hot 12.7 ns; the mode bench met at all five corners; the
filament bench 7 pA at most. The program bench (two rows, scratch runs of its deck)
gave 0.92 / 0.91 mA at tt and 0.97 / 0.96 mA at ff_hot (300 ohm / 1 kOhm); at ss_cold
the oxide did not break. Everything else on the new cells waits for the CI run and
stands in `signoff/pending`.

Every figure below is from schematic netlists (estimated wire loads; nothing is drawn
yet) and names its run: "CI run" is a full `.ci/run` of this step's decks on a clean
clone with an empty HOME (it ended `SIGNOFF OPEN`; 69 minutes on 8 cores with two
single-core macro runs beside it; a second on the final decks, alone on the machine,
ended `SIGNOFF OPEN` in 68 minutes with the same figures); "bench run" is `signoff sim signoff/adafuse.toml BENCH
--corner C` on the same cells and decks. A row marked pending is in `signoff/pending`
with its reason.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | run | state |
|---|---|---|---|---|---|---|---|---|
| read_access, RE to DO into one stdcell input | <= 20 ns | 9.46 | 10.44 | 9.39 | 9.05 | 12.19 | access, CI run | met |
| read_access_10ns (stretch) | <= 10 ns | 9.46 | 10.44 | 9.39 | 9.05 | 12.19 | access, CI run | missed at ss_cold, fs_hot |
| powerdown_leakage at 125 C, 3.6 V | <= 2 uA | 0.352 | 0.250 | 0.671 | 0.353 | 0.360 | leak, CI run | met |
| read1_20k, wrong bits at the DO pins | 0 | 0 | 0 | 0 | 0 | 0 | read1, CI run | met |
| read1_20k_mismatch, 20 samples | 0 | 0 in 18, 2 no value | | | 0 in 20 | | read1 with samples, CI run | pending: two samples at tt find no convergent time step |
| read1_50k (stretch), wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | read1, CI run | met |
| read0_leak at 125 C, wrong bits at the DO pins | 0 | 0 (lowest S 2.32 V) | 0 (2.62 V) | 0 (1.06 V) | 0 (2.22 V) | 0 (2.29 V) | read0, CI run (lowest S: bench run) | met; at ff_hot the lowest sense node is only about 0.06 V above the inverter's trip |
| read0_leak_mismatch at 125 C, 20 samples | 0 | 0 (lowest S 2.15 V) | | | 0 (lowest S 2.02 V) | 0 (lowest S 2.22 V) | read0, bench run with samples | met |
| program_current | 0.8..1.2 mA | 0.93 / 0.92 (300 / 1 kOhm) | - | - | - | - | one-row scratch deck outside signoff; program, CI run | pending: no value (no convergent step at ff_hot and fs_hot, over 25 minutes at the others) |
| macro_function_tt, macro_function | 0 wrong bits | - | - | - | - | - | macro | pending: the run stops before the job ends (at tt, eight of 16 programs) |
| program_hv_stress | <= 3.63 V | 4.10 | 3.39 | 4.30 | - | - | stress, CI run | pending: missed at tt and ff_hot (MI of an unselected row as VPP comes up); no value at sf_cold, fs_hot |
| program_unselected_oxide | <= 4.8 V | 4.10 | 2.85 | 5.13 | - | - | stress, CI run | pending: missed at ff_hot; no value at sf_cold, fs_hot |
| read_intact_oxide | <= 1.5 V | - | - | - | - | - | read_stress, CI run | pending: no value (no convergent step); a partial run outside CI saw 1.75 V during the power-up ramp |
| read_supply_current (tt, 3.3 V, row of 1 kOhm bits read back to back) | <= 200 uA | 113.5 | | | | | iread, CI run | met |
| model_agreement, sequencer rows | | - | | | | | | pending: not built |

Other figures met on the way (scratch decks of one block or one row at tt, outside
signoff): the fuse broke 200 ns after the pulse began with VPP at 6.6 V and 0.93 mA
flowed at a 300 ohm filament (one row, 16-row array likewise); the level shifters and
H drivers took the right state at all five corners (one row's and one column's
shifters with the word-line, SELH and bit-line drivers); the powered-down macro drew
42 uA before the shifters' inputs were gated in read (doc/failures.rst, entry 12).

Time per run, one core (R8): the whole macro (2,800 devices) costs 0.2 to 0.4 s a time
point with KLU. Macro bench at tt, run outside CI on one core beside other runs: at the
project's reltol 1e-4, 1.82 us of the job in 9 minutes (2,814 points, 0.19 s each; the
power-up alone took 1,157 points, then about 40 points a clock cycle while the pins are
still and 150 to 450 at each edge of the pins); at reltol 1e-3 (the deck as committed),
eight programs of 1.8 us each, one pulse a bit, in 53 minutes (15,709 points, 14.9 us),
where it stopped (signoff/pending). The whole job at tt (16 programs and 16 reads, about
34 us) would take about two hours on one core; no corner has completed, so no
per-corner time can be given yet. A row-level read bench takes about 30 s.

## Files

- `cells/`: one block a file, hand-written SPICE with the reason for each size beside
  the device; `af_array.spice` and `af_macro.spice` are generated by
  `scripts/gen_levels.py` and say so.
- `models/af_filament.spice`: the oxide-breakdown bench model.
- `rtl/af_seq.sv`: the program-and-verify sequencer; `benches/macro_job.sv`: the bench
  logic of the whole-macro run (16 programs, 16 reads) around it.
- `benches/`: plain ngspice decks, one a bench; `scripts/stress.py`: the stress
  figures (product code, tests in `tests/test_stress.py`).
- `signoff/adafuse.toml` (includes the locked `signoff/adafuse.limits.toml`),
  `signoff/pending`.
- `doc/design_review.rst`: the review table (failing case, severity, fix, test or run);
  `doc/failures.rst`: each design failure met, its cause and fix.
