.. ============================================================================
.. performance.rst   Simulation cost of the benches
.. ============================================================================

=========================================
MASH 2-0 Modulator: Simulation Cost
=========================================

1. Whole-circuit rate
=====================

The whole circuit holds 546 MOSFETs, 290 of them in the ten comparators, and device
evaluation takes about 80% of the CPU time. Its rate was
measured with ``signoff sim signoff/mash.toml mod --corner tt`` (160 cycles) on one
thread, while other simulations ran on the same machine.

.. list-table:: Solver settings against the rate (12 cycles, schematic, tt)
   :header-rows: 1

   * - Settings
     - Iterations a cycle
     - Cycles per CPU-minute
   * - gear, 20 ns step cap
     - 1980
     - 14
   * - trapezoidal, 20 ns step cap
     - 1190
     - 24
   * - trapezoidal, 100 ns step cap, KLU
     - 1030
     - 45 to 60

The whole-circuit decks use the last row. The ``mod`` run of 160 cycles took
2.7 CPU-minutes at tt (about 60 cycles a minute), so ``conv`` at 1160 cycles needs
about 23 CPU-minutes alone, and took 19.3 to 28 in the CI runs. Each whole-circuit bench has ``minutes`` of about twice
its measured time with margin for a loaded machine: 12 for ``mod`` and ``startup``
and 70 for ``conv``.

2. Bench times
==============

The times below are CPU times of single ``signoff sim`` runs at tt, including about
2 s of model loading.

.. list-table:: CPU time per run
   :header-rows: 1

   * - Bench
     - CPU time
   * - ota1, ota2 (two temperatures)
     - 54 to 72 s
   * - noise
     - 17 s
   * - sampling (266 cycles, reltol 1e-4)
     - 6.4 min
   * - comp (one mismatch sample)
     - 5 s
   * - thresholds
     - 79 to 87 s
   * - clkgen, bias, fsum
     - 3 to 10 s
   * - mod, startup (160 cycles)
     - 2.7 min
   * - conv (1160 cycles)
     - 19.3 to 28 min

3. Sign-off run
===============

Two CI runs of ``make check`` on 2026-12-19, of the same circuits, took 1214 s and
1767 s of wall time on eight cores, with ``conv`` as the long pole (19.3 and about 28
CPU-minutes, with the same result). The planted OTA fault took 52 and 61 s.
