.. ============================================================================
.. performance.rst   Simulation cost of the benches
.. ============================================================================

=========================================
MASH 2-0 Modulator: Simulation Cost
=========================================

1. Machine
==========

Every time below was measured on one machine, an Intel Xeon Processor at 2.00 GHz
(as ``/proc/cpuinfo`` names it) with 8 virtual cores, one thread a core, and 23 GiB of
memory, under KVM. Each ngspice run uses one thread. CPU times are the user time of
the run. Runs that shared the machine with other runs are marked as loaded, because a
loaded machine stretched the CPU time of the same work by up to 1.7 times, so a lever
is judged on its iteration and time-point counts and on runs made side by side.

2. Whole-circuit rate
=====================

The whole circuit holds about 590 MOSFETs, 330 of them in the ten comparators with
their preamplifiers, and every bench that holds integ1 simulates its netlist extracted
from the layout. A cycle of the modulator has about 110 accepted time points at the
default ``reltol``, 85 of them within 35 ns of the two clock edges, where the phases,
the switches and the comparators change one after another. The rest of the cycle is
the settling of the OTAs. Device load takes 70 to 80% of the time of every
whole-circuit run, and no setting moved the number of Newton iterations a time point
much below five.

3. Profiles before and after
============================

The table below gives each bench's profile at tt from ``rusage all`` in a copy of its
deck, with the record named. Before is the tree of commit 5cc7b53 and after is commit
cb01ab3. Figures marked loaded shared the machine with four to eight other runs.

.. list-table:: Profiles at tt (iterations and time points a cycle)
   :header-rows: 1

   * - Bench, record
     - Setting
     - Iterations
     - Time points
     - Rejected
     - Load share
     - CPU
   * - ``conv``, 40 cycles
     - trap, KLU, ``bypass`` = 1 (before and after)
     - 808
     - 150
     - 24%
     - 73%
     - 117 s (2.9 s a cycle)
   * - ``conv``, 40 cycles
     - the same with ``reltol`` = 2e-3 (not used)
     - 589
     - 95
     - 14%
     - 75%
     - 172 s against 200 s, loaded side by side
   * - ``mod``, 160 cycles
     - trap, KLU, ``reltol`` = 3e-4 (before and after)
     - 1836
     - 395
     - 29%
     - 78%
     - 1354 s, loaded
   * - ``mod``, 160 cycles
     - the same with ``bypass`` = 1 (not used)
     - 1832
     - 396
     - 29%
     - 74%
     - 1283 s, loaded
   * - ``mod``, 160 cycles
     - ``reltol`` = 1e-4 (reference)
     - 2578
     - 642
     - 29%
     - 76%
     - 1892 s, loaded
   * - ``startup``, 40 cycles
     - trap, KLU (before)
     - 740
     - 138
     - 23%
     - 79%
     - 143 s
   * - ``startup``, 160 cycles
     - ``bypass`` = 1
     - 760
     - 146
     - 24%
     - 73%
     - 441 s, loaded
   * - ``startup``, 160 cycles
     - ``bypass`` = 1, ``reltol`` = 2e-3 (after)
     - 512
     - 90
     - 13%
     - 74%
     - 311 s, loaded
   * - ``swing``, 100 cycles
     - trap, KLU (before and after)
     - 829
     - 156
     - 24%
     - 79%
     - 511 s, loaded
   * - ``swing``, 100 cycles
     - ``bypass`` = 1, ``reltol`` = 2e-3 (not used)
     - 544
     - 94
     - 14%
     - 75%
     - 268 s, loaded
   * - ``sampling``, 40 cycles
     - gear, ``reltol`` = 1e-4, ``vntol`` = 1e-7, ``abstol`` = 1e-13 (before)
     - 3184
     - 833
     - 29%
     - 68%
     - 174 s
   * - ``sampling``, 266 cycles
     - the same tolerances with trap, KLU and ``bypass`` = 1 (after)
     - see section 4
     -
     -
     -
     - 664 s against 1167 s at tt, loaded side by side

The other benches are not clocked records, and their whole runs were profiled.
``thresholds`` took 407 s at tt for 144378 iterations, 70% in load, in 40 short
transients. ``ota2`` at tt and 85 C took 222 s, 78% of it in its 40 us settling
transient (2.9 Newton iterations a time point, 3% rejected). ``noise`` at tt and 85 C
took 89 s, 80% of it in its settling transient. Their settings are unchanged.

The model bench was profiled by its parts at tt. The parameter runs took about 2
minutes (the whole netlist held static 21 s, of which 10 s in the expansion of its
136564 lines, the two OTA transfers 4 and 5 s, the noise estimate 52 s), and the five
records of 65536 samples 59 to 82 s in Icarus. The records now run in Verilator, built
once a run in about 12 s and then 0.8 to 0.9 s a record, and the static netlist run
takes 2567 iterations instead of 3375, because it skips one operating point it did
not need. A run took 152 s instead of 208 s at tt and 124 to 137 s instead of 207 to
214 s at ff samples 2 and 6 (side by side). The parameters and all five records are
bit-identical to those of Icarus at tt, ss and ff and at ff samples 2 and 6.

4. Settings and their figures
=============================

A setting or record is accepted where the same record at the tighter setting moves the
figure by less than a quarter of its margin to the limit. The table gives both figures
of each lever that was measured.

.. list-table:: Figures at the tighter and the looser setting
   :header-rows: 1

   * - Bench, corner
     - Tighter setting, figure
     - Looser setting, figure
     - Quarter of the margin
     - Taken
   * - ``mod`` residue, tt, 144 cycles
     - ``reltol`` = 1e-4, 0.746%
     - ``reltol`` = 3e-4, 1.254%
     - 0.69%
     - yes, as before
   * - ``mod`` residue, tt, 144 cycles
     - ``reltol`` = 3e-4, 1.254%
     - with ``bypass`` = 1, 1.663%
     - 0.69%
     - no, it saved 5% of the CPU time
   * - ``startup``, tt, ss, ff
     - trap, 20.03, 27.87 and 20.3 us (CI run of 2f3b180)
     - ``bypass`` = 1, ``reltol`` = 2e-3, 19.88, 27.71 and 20.31 us (CI run of cb01ab3)
     - 43 us
     - yes
   * - ``swing``, tt
     - trap, 0.618 V
     - ``bypass`` = 1, ``reltol`` = 2e-3, 0.745 V
     - the row is not met
     - no
   * - ``sampling``, tt, ss, ff
     - gear, 102.84, 96.841 and 105.05 dB
     - trap, KLU, ``bypass`` = 1, 102.89, 96.851 and 105.14 dB
     - 0.46 dB at ss
     - yes
   * - ``conv``, tt
     - ``reltol`` = 1e-3, 79.53 dB
     - ``reltol`` = 2e-3, 73.40 dB, 3 undecided codes
     - 2.4 dB
     - no

The ``conv`` pair was run with a trial comparator whose output latch had 13 devices
instead of 16. It read 79.53 dB against 83.49 dB for the committed comparator at the
same setting (CI run of 2f3b180), and it is not part of the design. The ``startup``
setting was shown at tt before the CI run, and its figures at ss and ff come from the
CI run.

5. Bench times
==============

The times below are the wall times of each run in the CI run of ``.ci/run`` on
2026-12-21 at commit cb01ab3, read from the first and last files of each run folder.
For its first 35 minutes that run shared the machine with up to six simulations of
design work outside CI, so 14 to 16 runs took turns on the eight cores, and the times
of the runs that started then (the model, mod, startup, the OTA benches and integ1's
configuration) are up to 1.7 times their CPU time. The column before gives the CI run
of 2f3b180, in which the machine ran CI alone.

.. list-table:: Wall time per run, CI runs
   :header-rows: 1

   * - Bench
     - Runs
     - Before, minutes
     - After, minutes
     - ``minutes``
   * - ``conv``
     - tt
     - 62.7
     - 71.1, loaded (62.5 CPU-minutes)
     - 115
   * - ``mod`` (with the agreement)
     - tt, ss, ff
     - 23.9 to 28.2, and ``agree`` 19.7 to 23.2
     - 24.9 to 29.8, loaded
     - 60
   * - ``sampling``
     - tt, ss, ff
     - 24.9 to 27.5
     - 15.7 to 17.1
     - 40
   * - ``startup``
     - tt, ss, ff
     - 11.0 to 12.4
     - 7.2 to 7.3, loaded
     - 15
   * - ``swing``
     - tt, ss, ff
     - 7.9 to 9.2
     - 9.9 to 10.7
     - 20
   * - ``thresholds``
     - tt, ss, ff
     - 8.8 to 9.0
     - 8.0 to 9.5
     - 20
   * - ``ota2``
     - two temperatures at tt, ss, ff
     - 4.1 to 10.0
     - 4.9 to 14.4, loaded
     - 20
   * - ``model``
     - tt, and 8 samples at tt, ss and ff
     - 3.0 to 3.7
     - 3.0 to 7.6, loaded (2.1 to 2.5 CPU-minutes side by side, section 3)
     - 10
   * - ``ota1``
     - two temperatures at tt, ss, ff
     - 1.8 to 2.2
     - 2.0 to 2.7, loaded
     - 5
   * - ``noise``
     - tt, ss, ff
     - 1.9 to 2.0
     - 2.2 to 2.8
     - 5
   * - ``integ1`` (its own configuration)
     - two temperatures at tt, ss, ff
     - 3.0 to 3.3
     - 5.1 to 14.0, loaded
     - 30
   * - ``comp``, ``clkgen``, ``bias``, ``fsum``
     - 8 samples, or tt, ss, ff
     - 0.4 or less
     - 0.3 or less
     - 2

``signoff run`` starts the runs in the order of the rows of the locked limits, not in
the order of the benches in ``signoff/mash.toml``, so the model's 25 runs went first
and ``conv`` started 17.9 minutes into the run, after them and beside ``mod``.
Listing ``conv`` first among the benches did not move it. On a machine that runs CI
alone the model's runs take about 7 minutes on eight cores, so ``conv`` starts about
then.

6. Sign-off run
===============

The CI run of ``.ci/run`` on a fresh clone with an empty HOME, on 2026-12-21 at commit
cb01ab3, took 95.3 minutes of wall time, and it failed. ``signoff run
signoff/integ1.toml`` passed in 26.7 minutes beside the modulator's run.
``signoff run signoff/mash.toml`` ran every bench and the three planted faults (369 s,
all caught), and every row but the swing row (pending) and the three rows of the
routed logic was met. The flow had stopped at its floorplan, because ``make check``
then ran the unit tests and the sign-off with ``-j 2`` and the flow's own make
inherited the jobs, under which the stock flow's stages race. ``make check`` runs them
one after the other again, and ``flow/run.sh`` clears the caller's make flags. The
flow bench alone then ran under ``make -j 2`` on commit dd6d08f, as section 7 records.

The run is not a measure of the budget. It shared the machine with other simulations
for its first 35 minutes, and ``conv`` started at minute 17.9, after the model's runs.
Two CI runs of ``.ci/run`` whose benches and settings are those of cb01ab3 then ran
on fresh clones with an empty HOME, each on a machine that ran nothing else (Intel
Xeon Processor @ 2.00 GHz, 8 vCPU), and both ended green. The run of d73f76a took 74.0
minutes of wall time, above the goal of 45 minutes in the architecture's section 6:
``signoff run signoff/mash.toml`` spent 66.6 minutes on its benches and then 6.5 minutes
on the three planted faults, which start after the last bench, and ``conv`` took 57.7
minutes from minute 8.8. The wall times of all its runs add up to about 417 minutes.
The run of 66685cd took 87.3 minutes, with ``conv`` at 67.6 minutes and its runs 7 to
17% longer than in the d73f76a run, for a cause that was not found. At the uncontended
rates of section 3 the runs add up to about 375 CPU-minutes, against about 516 before:
``mod`` with the agreement about 75, ``conv`` 60, the model 58, ``sampling`` 33,
``thresholds`` 27, ``swing`` 26, ``ota2`` 21, the integ1 configuration 20, the planted
faults 16, ``startup`` 16, the flow 9 and the rest about 15.

7. Flow rerun
=============

The flow bench was run alone with ``make -j 2 bench BENCH=flow CORNER=tt`` on a fresh
clone of commit dd6d08f, so that the caller's make passed its jobs down as it had in
the failed run. The flow completed with a worst setup slack of 776.22 ns, a worst hold
slack of 0.15 ns and no violation, the figures of the CI run of 2f3b180, in about 9
minutes.
