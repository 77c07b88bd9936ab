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
``signoff sim signoff/mash.toml BENCH --corner C`` runs of the committed circuit on
2026-12-20. The CI run's figures are in the README.

.. list-table:: Worst figure of each row at each corner
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - Residue, % of LSB (at most 4)
     - 0.52
     - 0.79
     - 1.04
   * - Power, uW (at most 160, tt)
     - 112.6
     - 104.2
     - 121.6
   * - Start-up, us (at most 200)
     - 20.5
     - 28.1
     - 21.7
   * - Noise at 85 C, uVrms (at most 40)
     - 35.0
     - 32.8
     - 37.3
   * - Held-sample SNDR, dB (at least 95)
     - 103.2
     - 96.9
     - 105.3
   * - OTA output excursion, V (at most 0.4)
     - 0.73, missed
     - 0.69, missed
     - 0.61, missed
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
     - 6.47
     - 8.69
     - 5.01
   * - ph1e and ph2e leads, ns (at least 3)
     - 7.37 / 7.22
     - 12.45 / 12.27
     - 4.73 / 4.64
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

@EXTRACTED@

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

@CROSSED@

4. Mismatch
===========

@MISMATCH@
