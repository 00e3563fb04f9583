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

Every block exists as transistors (schematic netlists with estimated wire loads),
the whole macro runs in ngspice with the program-and-verify sequencer in d_cosim, and
every row of the specification has its bench. Nothing is drawn yet. What is not met
or not built is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 1.2 V pins                          VMID domain (L)                      H domain (VMID..VPP)
 A[3:0] --af_inshift--> af_alatch --> af_rowdec --R[15:0]--+--> af_row x16 --------------+
 C[2:0] --af_inshift--> af_alatch --> af_coldec --K[7:0]--+|    af_rowdrv: GISO, PWISO  |
 PGM, PE, PP --af_inshift--> af_mode: HOLD, PGS, PGW, PPW --++    af_pgsel -> af_vppshift |
 VPP, VMID --> af_vppdet: PLV (pulse), RL (read, mode hold) -+    -> af_wldrv: WL, SELH --+
 RE -----af_inshift--> af_rdctl (window SEN, latch LAT)      8 x [af_bit + af_filament   |
                                                                  + af_sense]             |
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
- Program: the pins order every mode change, each a counted number of clock cycles
  after the last (rtl/af_seq.sv), and the macro adds only gates. PGM rises at the read
  level with A and C already set: a few gates later the address latches close and every
  source line rises to V_SLC, VMID - 0.3 V, so that programmed bits never forward-bias
  the selected row's isolated well. PE rises a counted time later: the addressed row's
  well, GISO and sense hold go to VMID, and the H domain takes its state while VPP =
  VMID. Then the program supply ramps VPP to 6.6 V and VMID to 3.3 V. In read
  af_vppdet's RL holds both latch nodes of every VPP shifter at VMID; it lets go once VPP
  - VMID passes about 1 V, so the latch keeps the state it took, and a shifter whose
  input is low holds its deselected side at any VPP. The selected word line carries
  VGL, the gate voltage of the limiter's mirror, so MP1a limits the fuse current to 1 mA
  inside the bit. PP turns on the selected column's source-line foot and the limiter's
  reference together (with PGM, PE and af_vppdet's PLV): only then does the oxide see
  VPP and break.
- Exit: PP falls, then VPP_REQ; PE falls once VPP is back at the read level, and the
  well, GISO and S return to read; a chain of four gates then returns every source line
  to 0 (the exit delay below), still inside PGM; PGM falls a counted time later, and
  only then may RE rise. Until VDD is good every mode line is held low, and PE, PP or
  the program supply without PGM move nothing. Once at program level, a VDD dip stops
  the pulse and leaves the mode as it is.

| pin | meaning |
|---|---|
| A[3:0], C[2:0] | row, and column to program; latched as PGM rises, so set one cycle before it and held while it is high |
| RE | read: DO valid within the read access time of its rise, then held |
| PGM | program mode: latches A and C, takes every source line to V_SLC |
| PE | program enable of the addressed row, inside PGM |
| PP | program pulse, inside PE at program level |

The program protocol, as af_seq keeps it with a 100 ns clock (rtl/af_seq.sv, its
parameters in cycles):

| step | what sets the time | af_seq |
|---|---|---|
| A and C set, then PGM rises | address latches close 0.6 to 1.2 ns after PGM (mode bench); 5 ns taken in the modepath bench | T_ADDR = 1 cycle |
| PGM high to PE high | every source line at V_SLC at ss_cold | T_SETUP = 3 |
| PE high to VPP_REQ high | the row's well, GISO and S at VMID | T_PE = 1 |
| VPP_REQ high to PP high | VPP and VMID at program level | T_VPP_UP = 15 |
| PP width | first pulse, doubled on each retry | P = 25 |
| VPP_REQ low to PE low | VPP - VMID under 0.1 V at every corner | T_VPP_DOWN = 15 |
| PE low to PGM low | the exit chain (8.7 to 16.3 ns) has returned every SL to 0 | T_PE_OFF = 1 |
| PGM low to RE high | read rows start counting with SL at 0 | T_REC = 2 |

A and C hold while PGM is high (the latches ignore them); PE, PP and VPP_REQ
without PGM move nothing. PE or PGM must not fall while VPP is above the read level:
the macro does not protect against it (modebreak bench), and a reset of af_seq in a
pulse drops PP and VPP_REQ and holds PE, PGM, A and C until VPP is back. A VDD dip in a
pulse stops the pulse and holds the mode while VPP is at program level, provided the
host keeps PGM and PE through it; a dip that outlasts the supply's fall is listed with
PGM dropped at full VPP.

Where this design departs from the plan (architecture, sections 4 and 6), and why:

- The pulse acts on the source line, not on the word line: the selected word line sits
  at VGL for all of program mode, so the H domain never changes state at full VPP
  (a level shifter that switched at 6.6 V would put up to 6.6 V on its L-side devices).
- The sense current is mirrored from IREF (af_limiter), not set by a PMOS gated from
  VRB: its spread over corners is then the mirror's only.
- In program the selected row's sense nodes are held at VMID by a PMOS a bit (af_sense
  MPG), so that the isolation device clamps the fuse node when it collapses at
  breakdown (Design failures, "Isolated p-well forward-biased at breakdown").
- The limiter's reference flows only in the pulse (LEN = PPW), not for all of program
  mode at program level: left running as the supply fell, it pulled every word line
  under VMID (doc/failures.rst, entry 59).
- At program level the mode holds itself through a VDD dip: af_vppdet's RL, low once VPP -
  VMID passes about 1.3 V, arms a hold of PGMV, and VDD-good then stops only the pulse.
  The plan forces every mode line low while VDD is bad; in a pulse that took the wells
  down under the H domain, which keeps its state at that VPP, and put 6.22 V on MI
  (doc/failures.rst, entry 66). The change had a fresh review before it was built
  (doc/design_review.rst, host 2).
- Power-down means RE, PGM, PE and PP low, VDD on, and the reference IREF off. VDD must
  stay on while the read supply is up: with VDD off the input shifters draw current far
  above the powered-down limit.

## Set-up and the two commands

The project needs, on the machine: ngspice 45 (with OSDI and XSPICE d_cosim),
Icarus Verilog 13, Python 3 with numpy and pytest, GNU make, the IHP SG13G2 kit
under `$PDK_ROOT` (`/opt/pdk`), and **signoff**, the project's sign-off tool
(`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; the
project now ends `SIGNOFF OPEN` (everything that fails is on the pending list).

    make main     # the main job: the whole macro at typical programs 16 bits (row r, column r mod 8)
                  # through the sequencer and reads all 128 back, printing the bit map and bit_errors
                  # (bench limit raised to four hours here; not yet run to its end with the mode
                  # ordered by the pins, see Time per run)
    make test     # installs pytest and numpy, then runs the tests of the stress script and
                  # of the mode level check (pytest)
                  # and the sequencer's self-checking Icarus bench

Also: `make sim BENCH=read1 CORNER=ss_cold` (one bench at one corner),
`make signoff` (the whole check, as CI runs it), `make levels` (regenerates
`cells/af_array.spice` and `cells/af_macro.spice` from `scripts/gen_levels.py`).
CI (`.ci/run`) installs pytest and numpy, prints `signoff/pending`, runs `make test`,
builds the logic and runs `signoff run` on each configuration in `signoff/`.

## Results

Every figure is from schematic netlists (estimated wire loads; nothing is drawn yet)
and names its run. "CI run" is a full `.ci/run` of commit 64f6fd9 on a clean clone with
an empty HOME (it ended `SIGNOFF OPEN` in 93 minutes on 8 cores; the commits after it
change documents, pending reasons and one comment only); "signoff sim" is one bench at one
corner through `signoff sim`. A row marked pending is in `signoff/pending` with its
reason, worst device and instant.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | run | state |
|---|---|---|---|---|---|---|---|---|
| read_access | <= 20 ns | 9.83 | 10.85 | 9.98 | 9.36 | 13.05 | access, CI run | met |
| read_access_10ns (stretch) | <= 10 ns | 9.83 | 10.85 | 9.98 | 9.36 | 13.05 | access, CI run | missed at ss_cold, fs_hot |
| read1_20k, read1_50k (stretch), wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | read1, CI run | met |
| read1_20k_mismatch, 20 samples | 0 | 0 in every sample | | | 0 in every sample | | read1, CI run | met |
| read0_leak at 125 C, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | read0, CI run | met |
| read0_leak_mismatch, 20 samples | 0 | 0 in every sample | | | | 0 in every sample | read0, CI run | met |
| powerdown_leakage, 3.6 V, 125 C | <= 2 uA | 0.95 | 0.90 | 1.33 | 1.03 | 0.92 | leak, CI run | met |
| read_supply_current (reads 3 to 5) | <= 200 uA | 101.6 | | | | | iread, CI run | met |
| program_hv_stress | <= 3.63 V | 3.90 | 3.52 | 4.19 | 4.25 | 3.83 | stress, CI run | pending |
| program_unselected_oxide | <= 4.8 V | 3.84 | 3.34 | 3.74 | 3.90 | 3.74 | stress, CI run | met |
| read_intact_oxide, power-up included | <= 1.5 V | 1.07 | 0.91 | 1.22 | 0.93 | 1.19 | read_stress, CI run | met |
| program_current, 300 ohm / 1 kOhm | 0.8..1.2 mA | 0.974 / 0.959 | 0.957 / 0.930 | 0.991 / 0.984 | 0.963 / 0.940 | 0.980 / 0.967 | program, CI run | met |
| program_current_ss_hot (own row), ss at 125 C, 300 ohm / 1 kOhm | 0.8..1.2 mA | | 0.951 / 0.926 | | | | program, CI run | met |
| program_neighbour_margin (own row) | >= 0 V | 0.242 | 0.096 | 0.131 | 0.278 | 0.123 | program, CI run | met |
| stress_forward_bias (own row) | <= 0.3 V | 0.82 | 0.88 | 0.67 | 0.88 | 0.66 | stress, CI run | pending |
| stress_x_minus_f (own row) | <= 3.5 V | 3.53 | 3.13 | 3.63 | 3.82 | 2.80 | stress, CI run | pending |
| macro_function_tt, macro_function | 0 wrong bits | - | - | - | - | - | macro, CI run | pending |
| mode_order, wrong levels | 0 | 0 | 0 | 0 | 0 | 0 | mode, CI run | met |
| mode_exit_delay | >= 6.3 ns | 10.8 | 15.0 | 9.5 | 8.7 | 16.3 | mode, CI run | met |
| mode_powerup | <= 0.5 V | 0.042 | 0.049 | 0.038 | 0.046 | 0.037 | mode, CI run | met |
| mode_path_order (own row), wrong levels | 0 | 2 | 2 | 0 | 0 | 2 | modepath, CI run | pending |
| mode_path_hv_stress (own row) | <= 3.63 V | 4.66 | 4.39 | 4.22 | 4.27 | 4.88 | modepath, CI run | pending |
| host_error_order (own row), wrong levels | 0 | 0 | 0 | 0 | 0 | 0 | hosterror, CI run | met |
| host_error_hv_stress (own row) | <= 3.63 V | 3.93 | 3.39 | 4.22 | 4.27 | 3.76 | hosterror, CI run | pending |
| mode_break_hv_stress (own row, stretch) | <= 3.63 V | 6.48 | 6.17 | 6.78 | 6.17 | 6.80 | modebreak, CI run | listed, gates nothing |
| filament_intact | <= 1 nA | | | 0.0069 (worst) | | | filament, CI run | met |

A dash is a run with no value: the macro job was cut at 20 minutes at every corner. The
modepath misses are the row latches under PGM low (doc/failures.rst, entries 63 and 68)
and GISO's overshoot at PE's rise (entry 61), which is also the worst of the hosterror
bench at tt and ff_hot; at sf_cold its worst is MI of bit (5, 5), drain to bulk, in the
first VDD dip. Through its two VDD dips that bench's largest figure at tt is 3.69 V
(signoff sim, scratch windows of `scripts/stress.py`). The modebreak figure is MI of the
selected bit as PE falls at full VPP.

### Mode benches

Three benches share one slice of the macro (`benches/mode_slice.inc`): the input
shifters, the address latches, both decoders, af_mode, af_vppdet, the limiter, rows 5 and
10 and all eight column paths; `benches/mode_levels.inc` checks word lines, bit lines,
source lines, GISO and PWISO against a table at set times.

| bench | cases, in order | rows |
|---|---|---|
| modepath | power-up; the program supply raised with PGM low while PE and PP are high; an entry on (5, 5) with A and C moved 10 ns after PGM and again at full VPP; exit; an entry at the read level with A and C set 5 ns before PGM | mode_path_order, mode_path_hv_stress |
| hosterror | power-up with every pin pulled to 0 through 1 MOhm; power-down; power-up with every pin pulled to VDD (PGM, PE and PP read high at the read level); the host takes its pins to 0 at once; an entry with VDD dipped to 0.2 V for 200 ns in the pulse while the host drops PP and VPP_REQ; exit; a second entry with a dip through which the host keeps PP and VPP_REQ | host_error_order, host_error_hv_stress |
| modebreak | PE dropped in the pulse at full VPP; PGM dropped likewise; a VDD dip of 600 ns that outlasts the supply's fall, PGM and PE held | mode_break_hv_stress (stretch) |

### Shifter bench

`benches/shifter.sp`: one selected and one unselected column path and a selected row
path (1 pF word line, af_limiter) under af_vppdet's hold, through the power-up, program
entry at the read level, the program supply's 60 ns ramp, exit, and VPP raised to
program level with PGM low. Runs of `signoff sim ... shifter` on commit 64f6fd9, one a
corner (ss at 125 C and ff at -40 C through `--at temp`). The stress figures come from
`scripts/stress.py --device` on the run, the first of them with `--window 0 2.4e-6`.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | ss, 125 C | ff, -40 C |
|---|---|---|---|---|---|---|---|
| latch nodes off VMID in read, mV | 0.24 | 0.60 | 0.29 | 0.12 | 1.37 | 0.68 | 0.14 |
| selected BL at program level, V | 6.60 | 6.27 | 6.93 | 6.27 | 6.93 | 6.27 | 6.93 |
| unselected BL at program level, V | 3.30 | 3.07 | 3.40 | 3.20 | 3.53 | 3.07 | 3.40 |
| selected WL under VPP (VGL), V | 2.37 | 2.47 | 2.36 | 2.16 | 2.72 | 2.96 | 2.06 |
| VPP - VMID where RL falls, V | 1.38 | 1.50 | 1.24 | 1.36 | 1.35 | 1.39 | 1.33 |
| VRB + 3.63 V less VPP as RL falls, V | 0.75 | 0.97 | 0.75 | 0.56 | 1.14 | 1.09 | 0.66 |
| VPP - VMID where RL rises, V | 0.61 | 0.74 | 0.37 | 0.80 | 0.34 | 0.35 | 0.70 |
| VPP - VMID where PLV rises, V | 1.92 | 2.19 | 1.58 | 1.91 | 1.80 | 1.82 | 1.89 |
| VPP - VMID where PLV falls, V | 2.33 | 2.30 | 1.68 | 2.37 | 1.92 | 1.73 | 2.72 |
| shifters, largest voltage between terminals up to 2.4 us, V | 3.687 | 3.200 | 3.957 | 3.945 | 3.591 | 3.200 | 3.985 |
| the same, VPP raised with PGM low, V | 4.655 | 4.387 | 4.914 | 4.425 | 4.883 | 4.413 | 4.902 |
| detector, largest voltage between terminals, V | 3.308 | 3.072 | 3.600 | 3.600 | 3.534 | 3.072 | 3.600 |
| shifters, forward bias after the power-up, V | 0.464 | 0.446 | 0.396 | 0.587 | 0.390 | 0.375 | 0.492 |
| shifters, forward bias in the power-up, V | 0.849 | 0.919 | 0.629 | 1.051 | 0.624 | 0.627 | 0.920 |
| detector, forward bias, V | 0.008 | 0.008 | 0.014 | 0.024 | 0.006 | 0.007 | 0.011 |
| PLV in the power-up, V | 0.31 | 0.39 | 0.19 | 0.38 | 0.21 | 0.26 | 0.32 |
| RL under VMID, 30 to 100 ns, V | 0.07 | 0.27 | 0.07 | 0.05 | 0.17 | 0.27 | 0.05 |
| detector current at program level, uA | 10.1 | 7.8 | 14.9 | 9.6 | 11.3 | 8.2 | 13.4 |
| detector current in read, 1.5 us after a ramp, nA | 3.7 | 2.7 | 5.5 | 4.9 | 3.8 | 3.7 | 5.1 |

RL falls during the ramp later than its DC threshold (0.45 to 1.06 V over the corners and
a VMID of 2.7 to 3.6 V, scratch runs of the detector alone), and PLV falls early as VPP
falls (its diode node follows VPP through a capacitor). With VPP raised under PGM low the
row shifter's latch goes selected, and its MPC2 sees 4.39 to 4.91 V from source to gate
(doc/failures.rst, entries 63 and 68). Up to 2.4 us the largest figures over 3.63 V lie
where PGM falls at the read level (1.9 us): MG2N of the selected column's shifter, drain
to bulk, at tt, ff_hot and sf_cold and at ff with -40 C; not yet traced. The forward bias
after the power-up lies at program entry and exit at the read level (doc/failures.rst,
entry 56). The power-up's is entry 57. Each run takes 13 to 30 seconds.

## Time per run

CI run of 64f6fd9, one core a run, eight at once (minutes, from each run's files):

| bench | tt | ss_cold | ff_hot | sf_cold | fs_hot | `minutes` |
|---|---|---|---|---|---|---|
| access | 11.7 | 12.8 | 10.0 | 12.9 | 9.0 | 30 |
| stress | 24.3 | 26.0 | 21.1 | 26.0 | 20.9 | 45 |
| read_stress | 26.6 | 28.5 | 22.7 | 30.8 | 23.2 | 45 |
| program (ss_cold also at 125 C: 4.8) | 4.5 | 4.4 | 3.6 | 4.4 | 3.5 | 25 |
| leak | 3.0 | 3.1 | 2.3 | 3.0 | 2.8 | 20 |
| iread | 16.9 | | | | | 30 |
| modepath | 7.5 | 8.0 | 6.2 | 8.7 | 6.7 | 20 |
| hosterror | 10.0 | 11.8 | 9.8 | 12.8 | 9.7 | 20 |
| modebreak | 12.7 | 14.0 | 11.3 | 14.0 | 11.6 | 20 |
| macro | 20 (cut) | 20 (cut) | 20 (cut) | 20 (cut) | 20 (cut) | 20 |

read_stress and stress take 21 to 31 minutes against a budget of 45 minutes (an earlier
35 cut read_stress at sf_cold). The whole of CI took 93 minutes; CI's aim of 30 minutes
needs the cheaper periphery and pin edges that the macro job needs too.

read0 and read1 take about 1.3 minutes a run (45 runs each with the samples), mode
0.3 minutes, filament under a second.

The whole macro job needs about 130 us. With 9 ns steps in quiet time behind the
macro deck's pin guard, a 5.5 us pulse takes 33 seconds and each program about 5
minutes, so the job at tt needs about two hours on one core (scratch runs). That is
past CI's two hours together with the other benches, so the macro bench is cut at 20
minutes; `make main` lifts that limit. No run has reached the read phase yet: the runs
stop with no convergent step at a breakdown or a switching event (doc/failures.rst,
entries 41, 42 and 44), open in `signoff/pending`. The furthest, `make main` at tt with
the present decks, programmed bits 0 to 8 (ten pulses, the slow bit's retry among them)
and stopped at 78.57 us after 70.7 minutes, in the mode entry for bit (9, 1).

## Files

- `cells/`: one block a file, hand-written SPICE with the reason for each size beside
  the device; `af_array.spice` and `af_macro.spice` are generated by
  `scripts/gen_levels.py` and say so.
- `models/af_filament.spice`: the oxide-breakdown bench model.
- `rtl/af_seq.sv`: the program-and-verify sequencer; `benches/macro_job.sv`: the bench
  logic of the whole-macro run (16 programs, 16 reads) around it.
- `benches/`: plain ngspice decks, one a bench; `scripts/stress.py`: the stress
  figures (product code, tests in `tests/test_stress.py`); `benches/mode_levels.inc`:
  the level check of the mode benches (tests in `tests/test_mode_levels.py`).
- `signoff/adafuse.toml` (includes the locked `signoff/adafuse.limits.toml`),
  `signoff/pending`.
- `doc/blocks.rst`: how each block works; `doc/design_review.rst`: the review table (failing case, severity, fix, test or run);
  `doc/failures.rst`: each design failure met, its cause and fix; `doc/measurements.rst`: the
  stress figures that `scripts/stress.py` prints.
