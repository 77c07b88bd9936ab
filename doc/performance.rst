.. ============================================================================
.. performance.rst   Simulation cost of the benches
.. ============================================================================

=========================================
MASH 2-0 Modulator: Simulation Cost
=========================================

1. Machine
==========

Every time below was measured on one machine, an Intel Xeon Processor at 2.00 GHz
(as ``/proc/cpuinfo`` names it) with 8 virtual cores and 23 GiB of memory, under KVM.
Each ngspice run uses one thread. Times read while other runs shared the machine are
marked as such, because a loaded machine gave 55 to 90% of a core to each run.

2. Whole-circuit rate
=====================

The whole circuit holds about 590 MOSFETs, 330 of them in the ten comparators with
their preamplifiers, and every bench that holds integ1 simulates its extracted
netlist, which costs about a fifth more than its schematic. The solver settings of the
whole-circuit decks were chosen on ``mod`` records of 12 to 60 cycles at tt.

.. list-table:: Solver settings against the rate (schematic, tt)
   :header-rows: 1

   * - Settings
     - Effect
   * - gear, 20 ns step cap
     - 1980 iterations a cycle
   * - trapezoidal, 100 ns step cap, KLU
     - about 1000 iterations a cycle, twice as fast
   * - ``bypass`` = 1
     - 1.2 times faster, residue of a 60-cycle record 3.07% instead of 0.82%
   * - ``reltol`` = 3e-4
     - twice as slow, residue 0.11% instead of 0.82%
   * - ``reltol`` = 3e-3, or ``trtol`` = 10 with ``reltol`` = 1.5e-3
     - x2 ran to the rails, not usable
   * - ``trtol``, ``abstol``, ``itl4``, ``xmu``, extra comparator capacitance
     - no real change in iterations

``mod`` runs at ``reltol`` = 3e-4 because its residue needs it, ``conv`` with
``bypass`` = 1 because its SNDR does not resolve the difference, and ``startup`` and
``swing`` at the defaults.

3. Bench times
==============

The times below are the wall times of each run in the CI run of ``.ci/run`` on
2026-12-20, read from the run folders. Every run had a core of its own, because CI
started at most eight runs at once and the other work on the machine ran at the lowest
priority, so the wall time is within a few percent of the CPU time (``conv`` used
67.4 CPU-minutes in its first 71.5 minutes). Each bench that holds integ1 simulates the
extracted netlist.

.. list-table:: Time per run, CI run
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes each
     - ``minutes`` allowed
   * - ``conv`` (1160 cycles)
     - tt
     - 75.5
     - 115
   * - ``sampling`` (266 cycles, ``reltol`` = 1e-4)
     - tt, ss, ff
     - 24.5 to 27.4
     - 90
   * - ``mod`` (160 cycles, ``reltol`` = 3e-4)
     - tt, ss, ff
     - 20.1 to 24.9
     - 90
   * - ``startup`` (160 cycles)
     - tt, ss, ff
     - 11.2 to 12.4
     - 40
   * - ``swing`` (100 cycles)
     - tt, ss, ff
     - 10.1 to 10.5
     - 30
   * - ``thresholds``
     - tt, ss, ff
     - 7.9 to 9.5
     - 30 (default)
   * - ``ota2`` (two temperatures)
     - tt, ss, ff
     - 4.1 to 9.4
     - 30 (default)
   * - ``integ1`` (extracted, two temperatures)
     - tt, ss, ff
     - 3.0 to 3.3
     - 30 (default)
   * - ``ota1`` (two temperatures)
     - tt, ss, ff
     - 1.5 to 2.3
     - 30 (default)
   * - ``noise`` (85 C)
     - tt, ss, ff
     - 1.5 to 1.7
     - 30 (default)
   * - ``comp``, ``clkgen``, ``bias``, ``fsum``
     - 8 samples, or tt, ss, ff
     - 0.1 to 0.3
     - 30 (default)

The whole circuit ran at 7 cycles a CPU-minute in ``mod`` (``reltol`` = 3e-4), 10 in
``swing`` (a -1 dBFS tone), 13 in ``startup`` and 15 in ``conv`` (``bypass`` = 1). The ``minutes`` of each whole-circuit
bench is about twice the slowest run seen on this machine, which was 43 to 44 minutes for
``mod`` and ``sampling`` and 20 for ``startup`` while the machine was shared. Twice the
75.5 minutes of ``conv`` does not fit under CI's 120-minute stop, so ``conv`` has 115.

4. Sign-off run
===============

The CI run of ``.ci/run`` on a fresh clone with an empty HOME, on 2026-12-20, took
4967 s of wall time (82.8 minutes), with ``conv`` as the long pole. ``signoff run
signoff/integ1.toml`` took about 4 minutes of it (DRC 9 s, LVS 3 s, extraction 3 s, the
``integ1`` bench 201 s, the planted layout fault 4 s), and the planted OTA fault of
``signoff/mash.toml`` 212 s. The 4-sample residue run and the crossed corners are make
targets outside CI, and their records are in ``doc/corners.rst``.
