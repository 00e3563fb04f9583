# Review table: findings of the plan's design review and of the second review

Each finding, with the bench or run that shows it handled in the design as it
stands, or why not yet. A run named here is a bench of `signoff/adafuse.toml`
at the corner given (netlist: schematic with estimated wire loads); figures are
in the README's table.

## Design review of the plan (R1 to R10)

| finding | how the design handles it | test or run | state |
|---|---|---|---|
| R1 keeper gated with the wrong polarity | MK's gate is the row's SELH (VPP on unselected rows, VMID on the selected row), from af_wldrv | program bench prints x_sel_v (selected X) and x_unsel_v (X of bit (3, 5), same column, unselected row); one-row scratch run at tt: X of the selected bit 4.99 V during the current, X of an unselected bit 3.30 to 3.35 V | handled in the design; the program bench has no value yet (signoff/pending) |
| R2 shared isolation well forward-biases programmed bits | one isolated p-well (PWISO) and one GISO line a row, at VMID only on the selected row (af_rowdrv); source lines of unselected columns held at V_SLC by af_sldrv | program and stress benches start with (5, 2), (13, 5) and 14 more bits programmed; program prints f_nb_margin_v; stress prints fwd_max_v | not yet shown: stress bench (CI run) at tt, ss_cold and ff_hot gives fwd_max_v 1.27 to 1.41 V, the selected row's MI bulk to drain as program mode ends, so the selected row's well does conduct into a fuse node then (signoff/pending, isolated-well-forward-at-exit); no value at sf_cold and fs_hot; program bench has no value |
| R3 pulses sized from VPP, not the oxide | SL held near 0 V by the foot while the oxide is intact (nanoamperes flow); the sequencer doubles P on each retry, P = 500 ns | program bench prints vox_pre_v and tbd_ns at every corner; stress bench at tt (CI run): breakdown 1.003 us, 0.2 us after the pulse began | partly shown (tt) |
| R4 MP1b overstress at breakdown | current limit inside the bit (MP1a is the mirror's output, WL = VGL); the bit line is a stiff VPP | stress bench prints x_minus_f_max_v, and hv_max_v names the worst device | open: stress bench (CI run) x_minus_f_max_v 3.07 V at tt, 2.18 V at ss_cold, 3.44 V at ff_hot; hv_max_v 4.10 V at tt and 4.30 V at ff_hot, worst on MI of an unselected row as VPP comes up, not at breakdown; the transient at breakdown is not cured (signoff/pending, program_hv_stress) |
| R5 no headroom for 1 mA | path is bit-line driver, MP1a, MP1b only; MP1a 12 um, MP1b 24 um; mirror replica in af_limiter | program bench, ifuse_ma at rfil 300 and 1000 ohm, every corner; one-row scratch run at tt: 0.93 and 0.92 mA | partly shown (tt, outside signoff) |
| R6 crossing PMOS with its n-well on VPP | the limiter's crossing PMOS (MX1, MX2), MP1b, MDC and the shifters' stacked PMOS sit in own n-wells at their sources | stress bench: hv_max_v counts all four terminals; tests/test_stress.py has a device overstressed only bulk to drain (passes) | script tested; bench value pending |
| R7 no window for the read clamp | sense current mirrored from IREF (7 uA), isolation device W/L 11, self-timed window (af_rdctl, about 10 to 12 ns) after which DO is latched and S parked | read1 and read0 benches at every corner, errors counted at the DO pins (bench runs: 0 wrong bits at all five corners, read1 also at 50 kOhm); read0 with 20 mismatch samples at tt, sf_cold and fs_hot: 0 wrong bits; read1 with 20 samples: 0 wrong bits in all 20 at sf_cold and in 18 at tt, two samples at tt with no convergent time step; read_stress | read0 met; read1 mismatch and read_stress pending |
| R8 whole-macro run overruns CI | 10 MHz sequencer clock, power-up transient instead of an operating point, behavioural filament written without voltage sources; step capped at 9 ns so that d_cosim never has to go back (docs/failures.md, items 13 and 14) | macro bench prints sim_us; cost per time point in the README (tt, reltol 1e-3: eight of 16 programs, 14.9 us, in 53 minutes before the run stopped) | open: the whole-macro run stops before it ends (item 16) and would take about two hours a corner (signoff/pending) |
| R9 access budget with no reserve | decode, row selection and the mux in the VMID domain; only 10 input shifters and 8 output shifters see 1.2 V | access bench prints t_in_ns, t_win_ns, t_sense_ns, t_out_ns; t_access 9.0 to 12.2 ns at the five corners (CI run) | met |
| R10 sense currents lift SL before the pulse | in program only the selected row's GISO and sense pull-up are on; the foot holds SL while the oxide is intact | program bench prints sl_pre_mv with 16 bits already programmed; one-row scratch run at tt: SL 0.06 mV before breakdown | partly shown (tt, outside signoff) |

## Second review of the plan (cases 1 to 4)

| case | how the design handles it | test or run | state |
|---|---|---|---|
| 1 foot pulls F low after a pulse | the foot (af_sldrv MFT) is on only while PGM, PP and the column are all high; for the rest of program mode SL is held at V_SLC by a weak pull-up and the clamp | stress bench prints fwd_max_v over the whole program with mode exit; program bench f_nb_margin_v | not cured: the stress bench (CI run) shows the selected row's well forward-biased by up to 1.41 V into a fuse node as program mode ends (fwd_max_v at 6.40 us, tt, ss_cold, ff_hot); listed as isolated-well-forward-at-exit in signoff/pending |
| 2 reset mid-pulse | af_seq clears PP and VPP_REQ on the next edge and holds PGM, A and C for T_VPP_DOWN cycles (tests/rtl/tb_af_seq.sv checks both a 1-cycle and a 40-cycle reset mid-pulse) | the stress bench with a reset in the pulse is not built yet | open, in signoff/pending (stress-reset-midpulse) |
| 3 SL clamp too late for MP1b at breakdown | the pulse is applied by the source line; MP1b sees X - F when F collapses | stress bench x_minus_f_max_v and hv_max_v | open, in signoff/pending (program_hv_stress) |
| 4 V_SLC too low for programmed neighbours | V_SLC = VRB + |Vtp| of a 60 um PMOS, about 2.8 to 3.0 V, so neighbours' F = V_SLC + 0.4 V sits within 0.5 V of VMID | program bench f_nb_margin_v; stress bench fwd_max_v; one-row scratch run at tt: F of the programmed neighbour 2.93 V with VMID 3.3 V (margin +0.13 V) | partly shown (tt, outside signoff); V_SLC follows VRB, not VMID; listed as neighbour-well-margin in signoff/pending |
