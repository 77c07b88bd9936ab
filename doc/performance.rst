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
2026-12-20 at commit 2f3b180, read from the first and last files of each run folder.
CI started at most eight runs at once and nothing else ran on the machine, so the wall
time is within a few percent of the CPU time. Each bench that holds integ1 simulates
the extracted netlist.

.. list-table:: Time per run, CI run
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes each
     - ``minutes`` allowed
   * - ``conv`` (1160 cycles)
     - tt
     - 62.7
     - 115
   * - ``mod`` (160 cycles, ``reltol`` = 3e-4)
     - tt, ss, ff
     - 23.9 to 28.2
     - 90
   * - ``sampling`` (266 cycles, ``reltol`` = 1e-4)
     - tt, ss, ff
     - 24.9 to 27.5
     - 90
   * - ``agree`` (the ``mod`` deck, the parameter runs and the model's integrators)
     - tt, ss, ff
     - 19.7 to 23.2
     - 90
   * - ``startup`` (160 cycles)
     - tt, ss, ff
     - 11.0 to 12.4
     - 40
   * - ``swing`` (100 cycles)
     - tt, ss, ff
     - 7.9 to 9.2
     - 30
   * - ``thresholds``
     - tt, ss, ff
     - 8.8 to 9.0
     - 30 (default)
   * - ``flow`` (OpenROAD, one thread)
     - once
     - 8.7
     - 30 (default)
   * - ``ota2`` (two temperatures)
     - tt, ss, ff
     - 4.1 to 10.0
     - 30 (default)
   * - ``model`` (parameter runs, five records of 65536 samples, trim fits)
     - tt, and 8 samples at tt, ss and ff
     - 3.0 to 3.7
     - 20
   * - ``ota1`` (two temperatures)
     - tt, ss, ff
     - 1.8 to 2.2
     - 30 (default)
   * - ``noise`` (85 C)
     - tt, ss, ff
     - 1.9 to 2.0
     - 30 (default)
   * - ``comp``, ``clkgen``, ``bias``, ``fsum``, ``logic``, ``reset``
     - 8 samples, tt, ss, ff, or once
     - 0.4 or less
     - 30 (default)

The whole circuit ran at 6 to 7 cycles a CPU-minute in ``mod`` (``reltol`` = 3e-4), 11
to 13 in ``swing`` (a -1 dBFS tone), 13 to 15 in ``startup`` and 18.5 in ``conv``
(``bypass`` = 1). The ``minutes`` of each whole-circuit bench is about twice the slowest
run seen on this machine, which was 43 to 44 minutes for ``mod`` and ``sampling`` and 20
for ``startup`` while the machine was shared. Twice the 75.5 minutes that ``conv`` took
in an earlier CI run does not fit under CI's 120-minute stop, so ``conv`` has 115. A
model run spends about 2 minutes on its parameter runs (the whole netlist held static,
the two OTA transfers and the noise estimate) and about 75 s on its five Icarus records.

4. Sign-off run
===============

The CI run of ``.ci/run`` on a fresh clone with an empty HOME, on 2026-12-20 at commit
2f3b180, took 5062 s of wall time (84.4 minutes). ``signoff run signoff/integ1.toml``
took about 5 minutes of it (the ``integ1`` bench 278 s, DRC 11 s, LVS and extraction 3 s
each, the planted layout fault 4 s). In ``signoff run signoff/mash.toml`` the rows took
4366 s, with ``conv`` as the long pole from minute 15 to minute 78, and the three
planted faults 376 s (the OTA fault reruns ``ota1`` at six conditions, the Cs2 fault
one ``model`` run, the logic fault one ``logic`` run). The 4-sample residue run and the
crossed corners are make targets outside CI, and their records are in
``doc/corners.rst``.
