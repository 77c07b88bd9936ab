.. ============================================================================
.. corners.rst   Corner, crossed-corner and mismatch records
.. ============================================================================

====================================
MASH 2-0 Modulator: Corner Records
====================================

1. Signed-off corners
=====================

The three corners of the specification are tt (1.80 V, 27 C), ss (1.71 V, -20 C, high
resistors and capacitors) and ff (1.89 V, 85 C, low resistors and capacitors). The OTA
rows run at -20 C and 85 C at each process corner. Every bench that holds integ1
(``mod``, ``sampling``, ``startup`` and ``swing``) simulates its netlist extracted from
the drawn layout, and the rest of the circuit is simulated from the schematics.

The table below gives the worst figure of each transistor row at each corner, from
the CI run of ``.ci/run`` on 2026-12-21 at commit cb01ab3. That commit changed the
solver settings of ``sampling`` and ``startup`` and ran the residue, power and
agreement in one ``mod`` run a corner. The other benches did not change, and the CI
run repeated their figures.

.. list-table:: Worst figure of each row at each corner
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - Residue, % of LSB (at most 4)
     - 1.08
     - 0.82
     - 0.35
   * - Agreement of x2's rms, model against transistors, % (at most 5)
     - 0.13
     - 0.56
     - 0.04
   * - Leak difference, model against transistors, % (at most 60)
     - 22.9
     - 42.1
     - 16.5
   * - OTA gain at 0.4 V, model against held transfer, % (at most 40)
     - 24.2
     - 25.9
     - 19.9
   * - Power, uW (at most 160, tt)
     - 112.8
     - 104.5
     - 121.9
   * - Start-up, us (at most 200)
     - 19.9
     - 27.7
     - 20.3
   * - Noise at 85 C, uVrms (at most 40)
     - 35.0
     - 32.8
     - 37.3
   * - Held-sample SNDR, dB (at least 95)
     - 102.9
     - 96.9
     - 105.1
   * - OTA output excursion, V (at most 0.4)
     - 0.62, missed
     - 0.66, missed
     - 0.67, missed
   * - OTA 1 gain, dB (at least 60)
     - 70.27
     - 68.07
     - 71.07
   * - OTA 1 margins ph2 dm / cm, deg (at least 55)
     - 82.2 / 96.3
     - 84.2 / 95.8
     - 80.8 / 97.3
   * - OTA 1 margins ph1 dm / cm, deg (at least 55)
     - 82.5 / 100.0
     - 89.6 / 100.5
     - 78.5 / 100.8
   * - OTA 1 held common mode, mV (at most 10)
     - 1.03
     - 1.54
     - 1.10
   * - OTA 2 gain, dB (at least 60)
     - 70.27
     - 68.11
     - 71.03
   * - OTA 2 margins ph2 dm / cm, deg (at least 55)
     - 86.8 / 86.3
     - 87.3 / 85.3
     - 86.4 / 87.3
   * - OTA 2 margins ph1 dm / cm, deg (at least 55)
     - 87.5 / 89.3
     - 91.1 / 89.1
     - 86.3 / 90.3
   * - OTA 2 held common mode, mV (at most 10)
     - 4.05
     - 3.79
     - 6.98
   * - Comparator offset sigma, mV (at most 3, tt)
     - 2.16
     -
     -
   * - Stage-1 threshold error, % (at most 10)
     - 0.040
     - 0.048
     - 0.085
   * - Flash threshold error, mV (at most 17.6)
     - 0.050
     - 0.069
     - 0.105
   * - Bias current into OTA 1 and 2, uA (1.9 to 2.1)
     - 2.012
     - 2.005
     - 2.021
   * - Non-overlap, ns (at least 5)
     - 8.51
     - 11.37
     - 6.62
   * - ph1e and ph2e leads, ns (at least 3)
     - 7.46 / 7.33
     - 12.56 / 12.38
     - 4.82 / 4.72
   * - Sum weights of x1 and x2 (3.88 to 4.12, 2.587 to 2.747)
     - 4.008 / 2.669
     - 4.008 / 2.669
     - 4.007 / 2.669

The OTA rows give the worse of -20 C and 85 C. Power is a row at tt only, and the ss
and ff values are printed for reference. The comparator offset is a mismatch figure
read at tt. ``conv`` runs at tt only, and ``integ1_gain`` is in section 2.

2. Schematic against extracted integ1
=====================================

The figures below compare the same benches with integ1 from its schematic (``signoff
sim ... --schematic``) and from its extracted layout, at tt.

.. list-table:: Schematic against extracted integ1, tt
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Residue, % of LSB (``mod``)
     - 0.53
     - 0.52
   * - Power, uW (``mod``)
     - 109.0
     - 112.6
   * - Held-sample SNDR, dB (``sampling``)
     - 109.3
     - 103.2
   * - OTA 1 loaded gain at -20 C and 85 C, dB (``integ1``)
     - 70.9, 70.3
     - 71.0, 69.8

In the netlist extracted by ``signoff run signoff/integ1.toml``, the wiring adds 44 fF to each summing node, 13 fF to each top-plate net and
75 to 77 fF to each output, and its couplings move c1 by +0.005%. The held samples lose
6 dB of SNDR with the wiring, and still hold 95 dB with a margin of 1.9 dB at ss.

3. Crossed corners
==================

Each block's shortest bench was run once at the crossings below with ``make crossed``,
outside CI. They cross process, supply and temperature beyond the three signed-off
corners, and the passives against the transistors.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_lowrc
     - ss
     - 1.71 V
     - -20 C
     - low
   * - ss_cold_hv
     - ss
     - 1.89 V
     - -20 C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_hot_lv
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_lv_highrc
     - ff
     - 1.71 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -20 C
     - low
   * - sf
     - sf
     - 1.71 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.71 V
     - 27 C
     - typical

The runs were made with the two ``signoff sim`` commands of ``make crossed`` on
2026-12-20. Six of them ran at the lowest priority while CI had the machine and stopped
at their 30-minute limit before they had a figure (``ota2`` at ss_hot and ff_hot_lv,
``integ1`` at ss_cold_lowrc). They were run again at normal priority, and the table
counts the repeated runs. The OTA and ``integ1`` rows ran at -20 C and 85 C at every
crossing, and ``noise`` at 85 C. Every bench that holds integ1 simulated its extracted
netlist.

.. list-table:: Range of each bench's figures over the eight crossings
   :header-rows: 1

   * - Bench
     - Figures
     - Outcome
   * - ``ota1``
     - gain 66.6 to 71.5 dB, margins 78.5 deg or more, held common mode 1.54 mV or less
     - met
   * - ``ota2``
     - gain 66.6 to 71.5 dB, margins 85.0 deg or more, held common mode 6.98 mV or less
     - met
   * - ``integ1`` (extracted)
     - gain 65.8 to 71.6 dB, every hold within 1.3 mV
     - met
   * - ``noise``
     - 32.9 to 37.3 uV
     - met
   * - ``comp``
     - offset without mismatch under 0.05 mV, decision 4.0 to 9.1 ns
     - no row (the offset row is a mismatch row at tt)
   * - ``thresholds``
     - 0.027 to 0.077% on stage 1, 0.050 to 0.087 mV on the flash
     - met
   * - ``bias``
     - 2.007 to 2.016 uA
     - met
   * - ``fsum``
     - weights 3.998 to 4.010 and 2.667 to 2.670
     - met
   * - ``clkgen``
     - non-overlap 4.36 ns at ff_cold, 5.99 to 9.72 ns elsewhere; ph1e and ph2e leads
       4.73 ns or more. With the 0.13 pF guard capacitors, 5.65 ns at ff_cold
     - missed at ff_cold, then met
   * - ``swing``
     - 0.55 V (ff_cold) to 0.73 V (ss_hot)
     - missed at every crossing

Two rows failed. The clock non-overlap fell to 4.36 ns at ff, 1.89 V and -20 C against
its 5 ns row, because the delay elements of ``clkgen`` are fastest there. The clocks
still did not overlap. Its guard capacitors were enlarged from 53 fF to 0.13 pF
(section 3.4 of the design notes), and ``clkgen`` alone was run again at all eight
crossings: 5.65 ns at ff_cold and 7.89 to 13.00 ns elsewhere, met. The other benches of
this table were not run again after that change. The ``swing`` row misses at every
crossing, as it does at the signed-off corners (section 4.6 of the design notes). It is
not mended yet and is listed in ``signoff/pending`` under the key ``crossed``.

4. Mismatch
===========

The residue of the whole circuit was run at tt over four fixed-seed mismatch samples
with ``make mismatch`` on 2026-12-20, outside CI, with the extracted integ1 (the run
without mismatch is printed beside them). The residue row allows 4%.

.. list-table:: Residue over mismatch samples, tt
   :header-rows: 1

   * - Sample
     - Residue, % of LSB
     - Fitted offset, uV
     - x1 one-step rms, one DAC coefficient, uV
     - x1 one-step rms, a coefficient per unit, uV
   * - none
     - 0.52
     - 3
     - 19.5
     - 18.9
   * - 1
     - 1.54
     - 1054
     - 90.3
     - 20.6
   * - 2
     - 4.99, missed
     - 816
     - 36.3
     - 19.7
   * - 3
     - 2.98
     - 1481
     - 59.1
     - 17.5
   * - 4
     - 10.22, missed
     - -1715
     - 45.0
     - 15.4

Two of the four samples miss the row. Fitting each DAC unit's own coefficient to x1's
steps brings the residual back to the level of the run without mismatch, so the units'
mismatch is what the single DAC coefficient of the printed fit cannot follow. It does not
track the residue, though, because sample 1 has the largest unit error and the smallest
residue. A second fitted offset, at integrator 2's input, brings the four samples to
0.42 to 1.69% (section 4.7 of the design notes), so the misses are OTA 2's input offset,
which a rebuild with one offset cannot follow. The case stays listed in
``signoff/pending``. The per-unit and two-offset fits were run once on the recorded
``mod.dat`` files and are not part of the project's measurement code.
