Design review
=============

Findings of the plan's design review (R1 to R10), of its second round against the
first whole circuit (R11 to R20), of the review of that revision (R21 to R25), of the
mended program path and its check (R26 to R40), the four cases of the second reading
of the netlists, the host errors that our mode benches found (host 1 to 3), and the
program current at slow transistors and 125 C (program 1). Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it.
Runs are on schematic netlists with estimated wire loads; "CI run" means the last full
``.ci/run``, "scratch" a deck outside signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Keeper gated by WLB: on in the selected bit, off on unselected rows
     - serious
     - MK's gate is the row's SELH (af_wldrv)
     - program bench x_sel_v 4.99 V, x_unsel_v 3.31 V at tt (scratch)
   * - R2
     - One isolation well at VMID forward-biases every programmed bit
     - serious
     - one isolated well and GISO line a row; unselected source lines held under VMID
     - program bench f_nb_margin_v (row program_neighbour_margin), stress fwd_max_v (row stress_forward_bias); not yet on the mended macro
   * - R3
     - Pulses sized from VPP, not the oxide voltage
     - serious
     - saturating foot, first pulse 5.5 us (1.5 tBD at 6.22 V), doubling retries
     - program bench vox_pre_v 6.60 V at tt and 6.93 V at ff_hot (scratch); macro bench pulses
   * - R4
     - MP1b overstressed at breakdown by the bit line's charge
     - serious
     - current limited inside the bit (MP1a is the mirror's output)
     - stress bench x_minus_f_max_v (row stress_x_minus_f), dt_bd_ps; pending
   * - R5
     - No headroom for 1 mA through four PMOS
     - serious
     - path of bit-line driver, MP1a, MP1b only
     - program bench ifuse_ma (row program_current) 0.930 to 0.991 mA at the five corners, CI run of 64f6fd9
   * - R6
     - Crossing PMOS with its n-well on VPP
     - serious
     - own n-wells at the source, with their substrate diodes
     - stress script counts the bulk (tests/test_stress.py); stress bench pending
   * - R7
     - No window for the read clamp
     - serious
     - 7 uA mirrored sense current, isolation W/L 11, self-timed window
     - read1 and read0 at every corner (CI run), read0 20 samples at fs_hot with the replica window, margin 0.45 to 0.52 V
   * - R8
     - Whole-macro run overruns CI
     - serious
     - 10 MHz clock, step cap for d_cosim (2 ns since a pin edge after 9 ns steps found no convergent step), current-source filament
     - macro bench sim_us and wall time (README); pending
   * - R9
     - Access budget with no reserve
     - serious
     - decode and mux on VMID
     - access bench, 10.6 ns at ss_cold and 12.7 ns at fs_hot with the replica window
   * - R10
     - Sense currents lift SL before the pulse
     - serious
     - only the selected row senses in program; foot holds SL
     - program bench sl_pre_mv 4.5 mV at tt, 1.3 mV at ff_hot (scratch)
   * - R11, case 1
     - Selected well forward-biases its fuse nodes as SL drops at exit
     - serious
     - the pins order entry (PGM, then PE a counted time later); at exit PE falls first and a chain of four gates in af_mode returns the source lines to 0 (R30, R36)
     - mode bench tau_exit_ns (row mode_exit_delay) at five corners; stress fwd_max_v (row stress_forward_bias, pending)
   * - R12
     - VMID latches power before VDD, row 0 enters program
     - serious
     - VDD-good detector in af_mode holds every mode line low
     - mode bench powerup_glitch_v 0.04 to 0.07 V (row mode_powerup); read_stress intact oxide 3.18 V at tt and 3.55 V at ff_hot in the power-up (CI run, pending): the detector's PLV is still high as VDD becomes good (failures, entry 46)
   * - R13
     - Limiter reference at read level drags unselected word lines
     - serious
     - reference only with LEN (program and PLV from af_vppdet); VGL pulled weakly to VPP
     - VGL 1.3 to 1.7 V under VPP with LEN low at program level, far over VMID at seven corners (scratch DC of the limiter, 64f6fd9); stress pending
   * - R14, case 4
     - V_SLC follows VRB, neighbours forward-bias the well
     - serious
     - hold at VMID - 0.3 V from an rhigh divider (af_sldrv)
     - program bench f_nb_margin_v 0.25 V at tt, 0.13 V at ff_hot (scratch); hold spread open (pending)
   * - R15, case 3
     - X - F near 3.44 V at breakdown
     - serious
     - GISO and S at VMID, MI follows, well junction clamps
     - stress x_minus_f_max_v 3.95 V at tt, 4.02 V at ff_hot (CI run, missed, pending), set as the supply falls (failures, entry 48); fwd_bd_max_v 0.34 and 0.37 V (CI run)
   * - R16
     - Filament model leaks 172 nA at 125 C
     - serious
     - series conductance follows the state
     - filament bench, row filament_intact: 7 pA at most at -40, 27 and 125 C
   * - R17
     - Fixed read window closes 0.06 V above the trip at ff_hot
     - serious
     - window closed by a replica bit (af_rdctl)
     - read0 at ff_hot margin 0.48 V, fs_hot 0.50 V
   * - R18
     - Whole-macro run too long
     - serious
     - 5.5 us first pulse, 400 / 500 ns waits, one slow bit; 9 ns steps in quiet time behind a pin guard (pulse 33 s, each program about 5 minutes)
     - macro bench prints pulses and sim_us; ``make main`` runs the job without CI's time limit, and still stops, at 78.57 us after ten pulses (failures, entries 42 and 44); pending
   * - R19
     - CI budget
     - minor
     - measured cost per point
     - README gives the CI run's times
   * - R20
     - Runs stop with no convergent step
     - serious
     - trtol = 1 in every deck; a step guard in the whole-macro decks over the end of af_mode's delay and the gates behind it, the detector's switching and the supply ramp; the filament model guards its own breakdown (damage near 1, a cascade on its state near the snap); a pin guard in the macro deck; af_mode's Schmitt trigger made a plain inverter
     - program bench at tt breaks at both filaments (CI run); stress runs through breakdown at tt, ff_hot, sf_cold and fs_hot (CI run); the whole macro still stops at a breakdown or a switching event, at tt in the eleventh mode entry (failures, entries 41, 42 and 44)
   * - R21
     - Milliampere GISO bias makes MI a second program path
     - serious
     - GISO stays at VMID
     - stress bench at tt and ff_hot: unselected oxide 3.82 and 3.79 V (bench runs); worst hv device MI of the reset-cut bit (pending)
   * - R22
     - CI budget did not bound the longest run
     - serious
     - bound from measured macro runs: the job takes about two hours at tt (README), so the macro bench is cut at 20 minutes in CI; ``make main`` runs it without that limit
     - pending with macro_function_tt
   * - R23
     - Intact oxide 3.3 V after PGM falls
     - serious
     - superseded by R36: the exit is ordered by PE's fall inside PGM, no longer by PLV
     - read_stress from PGM's fall (row read_intact_oxide)
   * - R24
     - Bit-line driver drop outside the mirror
     - serious
     - one-tenth replicas of driver and column wire in the mirror's diode
     - program bench ifuse_ma (rows program_current and program_current_ss_hot), CI run of 64f6fd9
   * - R25
     - Replica window without margin
     - minor
     - dummy pull-up 0.8 of a real one, extra 0.3 uA from its F
     - read0 20 samples at fs_hot, lowest margin 0.45 V
   * - R26
     - The VPP shifter takes its state from floating latch nodes: wrong state at ss_cold, no breakdown
     - serious
     - read hold: stacked PMOS gates NOR(IN, HOLD) and IN between VMID and VRB, HOLD being af_vppdet's RL
     - shifter bench: latch nodes within 3.6 mV of VMID in read, selected BL at VPP at every corner (with G2 = NOR(INB, HOLD)); program bench at ss_cold breaks the oxide (scratch tree); program at ss_cold in CI
   * - R27
     - The array enters program without PGM (VPP raised, PP, power-up)
     - serious
     - PGW = PGMV PE, PGMV = PGM (VDDOK + HV PGMV), and PGS from PGMV; PLV only gates the pulse and the limiter's reference; OUT's side of every VPP shifter held whenever its input is low (failures, entry 60)
     - modepath bench (rows mode_path_order, mode_path_hv_stress), hosterror bench (rows host_error_order, host_error_hv_stress) and mode bench (row mode_order)
   * - R28
     - The exit follows PLV's fall while the H domain is still in program
     - serious
     - the sequencer drops PE a counted T_VPP_DOWN after VPP_REQ; af_mode has no PLV latch and no RC
     - tests/rtl/tb_af_seq.sv (protocol monitors); stress bench over a normal exit and a reset mid-pulse (rows program_hv_stress, stress_x_minus_f)
   * - R29
     - The source-line clamp's gate is bootstrapped at breakdown
     - serious
     - open: not yet mended
     - program and stress at fs_hot and ff_hot (pending)
   * - R30
     - One RC orders both entry and exit
     - serious
     - entry waits for SL by the sequencer's T_SETUP (PGM to PE); the exit chain of four gates orders only wells before source lines
     - mode bench tau_exit_ns; stress fwd_max_v over entry (pending)
   * - R31
     - H-domain nodes float in read
     - serious
     - the shifters' latches held by R26; the rest open
     - shifter bench forward bias (failures, entries 56 and 57); stress-well-current (pending)
   * - R32
     - The column decoder's stack node is kicked below ground
     - serious
     - open: address latches now feed both decoders with both polarities at one depth (af_alatch); the decoder itself is unchanged
     - stress at ff_hot and sf_cold (pending)
   * - R33
     - The address is not held in program
     - serious
     - af_alatch on A and C, closed by HOLD a few gates after PGM_M
     - modepath bench: A and C moved 10 ns after PGM and again at full VPP, no wrong level
   * - R34
     - GISO overshoots VMID at program entry
     - serious
     - open (failures, entry 61)
     - modepath bench hv_max_v 3.93 V at tt (row mode_path_hv_stress, pending)
   * - R35
     - The whole-macro run stops at unannounced fast events and costs two hours at tt
     - serious
     - af_mode has no self-timed event; the step guard into cells' nodes removed (the power-up cap kept); the filament model's precursor and a leaner periphery open
     - macro bench (rows macro_function_tt, macro_function, pending)
   * - R36
     - An exit started by PGM's fall brings back R23
     - serious
     - pin PE: its fall lowers the row's well, GISO and S; the chain then returns SL to 0 while PGM is high; PGM falls T_PE_OFF later
     - mode bench (PGS low at 4.4 us with PGM high); read_stress from PGM's fall (pending)
   * - R37
     - An entry started by PGM's rise brings back R30
     - serious
     - PE rises T_SETUP after PGM
     - stress fwd_max_v over entry (pending)
   * - R38
     - A and C race PGM into the address latch
     - serious
     - the sequencer sets A and C T_ADDR cycles before PGM; the latch closes 0.6 to 1.2 ns after PGM_M (mode bench)
     - tests/rtl/tb_af_seq.sv; modepath bench: A and C set 5 ns before PGM taken, moved 10 ns after held
   * - R39
     - The program window at a 3.6 V read supply has 30 mV for edges
     - serious
     - open: exit chain nodes loaded (failures, entry 58), shifter inputs slowed (entry 54); other blocks not yet
     - modepath and stress at ff_hot and sf_cold (pending)
   * - R40
     - R26's hold overstresses every shifter at program VPP without PGM
     - serious
     - RL returns both gates to VMID once VPP - VMID passes about 1 V; no regenerative element in the detector
     - shifter bench: RL falls with VPP at least 0.56 V under VRB + 3.63 V; shifters' largest terminal voltage with VPP raised under PGM low 3.605 V; a VDD dip in a pulse in the hosterror bench (host 2)
   * - case 2
     - Reset in the middle of a pulse
     - serious
     - af_seq drops PP and VPP_REQ, holds PGM, PE, A and C for T_VPP_DOWN, then drops PE, and PGM T_PE_OFF later
     - tests/rtl/tb_af_seq.sv; stress bench's second program: 4.02 V on MI of the cut bit at tt (program_hv_stress missed, pending)
   * - host 1
     - Power-up with every pin pulled to 0, then to VDD, through 1 MOhm (PGM, PE and PP read high at the read level)
     - serious
     - none needed: VDD-good holds the mode lines until VDD is up; program at the read level stresses nothing
     - hosterror bench (row host_error_order): no wrong level at any corner, CI run of 8be8db7
   * - host 2
     - A VDD dip in a pulse took the L side out of program at full VPP under the held H side: 6.22 V on MI at tt; with PGW low, MPC2 of the selected shifters and a re-entry at 0.95 V of VPP - VMID followed (fresh review of the fix options)
     - serious
     - at program level PGMV holds itself (RL arms the hold), VDD-good stops only the pulse, the exit chain is cleared by KEEP; reviewed before it was built, the review's lockout against a re-entry not yet built (failures, entries 66 and 67)
     - hosterror bench: a dip with PP and VPP_REQ dropped and one with both kept, no wrong level at any corner (CI run of 8be8db7); through the dips 3.69 V and 3.58 V at most at tt (signoff sim); the bench's worst, 3.39 to 4.27 V, lies at PE's rise (R34) or at the limiter (row host_error_hv_stress, pending)
   * - host 3
     - PE, then PGM, dropped at full VPP, against the protocol (6.47 V on MI at tt); a VDD dip that outlasts the supply's fall (3.82 V on MI as RL rises, then 1.08 V forward on a programmed bit's MI as VDD returns under PGM and PE)
     - serious
     - none in the macro for the first two: the datasheet forbids them and the sequencer never does them (its reset holds PE and PGM until VPP is at the read level); the long dip waits for the lockout
     - modebreak bench (row mode_break_hv_stress, stretch: printed, gates nothing): 6.16 to 6.79 V on MI of the selected bit as PE falls, CI run of 8be8db7
   * - program 1
     - ss, 125 C, lowest supplies: 0.77 mA in the bit
     - minor
     - reference leg given headroom (8 um crossing diodes, MP1a at 0.45 um); mirrors matched by finger
     - program bench, row program_current_ss_hot: 0.93 mA, CI run of 64f6fd9
