Stress figures
==============

``scripts/stress.py`` reads a bench's ngspice netlist and raw file after the run and
prints the figures of the stress rows. Each figure is a maximum over every time point.

.. list-table::
   :header-rows: 1

   * - figure
     - what it takes the maximum of
   * - ``hv_max_v``
     - ``|V(a) - V(b)|`` over the hv devices and all six pairs of their four terminals
   * - ``unsel_ox_max_v``
     - the oxide voltage of every unselected antifuse
   * - ``intact_ox_max_v``
     - the oxide voltage of every antifuse whose filament state ``lat`` is under 0.5
   * - ``fwd_max_v``
     - the forward bias of every hv device's bulk junctions, ``max(Vb - Vs, Vb - Vd)`` for
       NMOS and ``max(Vs - Vb, Vd - Vb)`` for PMOS; negative when every junction stayed
       reverse biased

- The oxide voltage of an antifuse (the ``sg13_lv_nmos`` in ``af_bit``) is
  ``max(|Vg - Vd|, |Vg - Vs|, |Vg - Vb|)``.
- With ``--breakdown-settle S`` the S seconds after each filament's breakdown are left
  out of ``fwd_max_v`` and judged apart as ``fwd_bd_max_v``.
- With ``--device GLOB`` (repeatable) ``hv_max_v`` and ``fwd_max_v`` judge only the hv
  devices whose instance path matches, such as ``xsh*`` for the shifters of the shifter
  bench; the bench renames the figures it prints.
- Each figure prints a second line, ``worst: device ... terminals d-s at ... s``, with the
  higher terminal first. It holds no ``=``, so signoff reads only the figure.
- Node names follow ngspice (``x2.x1.n`` for net ``n`` in ``x1`` in ``x2``). A node
  missing from the raw file is an error, never 0 V.
- Any error (missing file, unread line, unknown subcircuit, garbled or short raw file, no
  device, empty time) prints ``stress.py: error: ...`` and exits with status 2.

Mode levels
===========

``benches/mode_levels.inc`` gives the ``errors`` figure of the modepath and hosterror
benches. At each time of ``ts`` it compares nine nodes with the deck's table, one line a
node: 1 where the node must sit near its upper rail, 0 near the lower, 2 where no level is
asked.

.. list-table::
   :header-rows: 1

   * - node
     - counted as 1 when
   * - WL of rows 5 and 10
     - above VPP - 0.3 V
   * - BL5, BL3
     - above VPP - 0.3 V with VPP more than 1 V over VMID
   * - SL5, SL3
     - above VMID - 0.6 V
   * - GISO of rows 5 and 10, PWISO of row 5
     - above VMID - 0.3 V

A missing table line leaves the figure unprinted, so its row fails; a line of the wrong
length adds 1000. Tests in ``tests/test_mode_levels.py`` run the check on set voltages in
``tests/cases/mode_levels/levels.sp``.
