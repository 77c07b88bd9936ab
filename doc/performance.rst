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

@TIMES@

4. Sign-off run
===============

@CI@
