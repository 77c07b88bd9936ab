.. ============================================================================
.. design_review.rst   Findings of the plan review and their coverage
.. ============================================================================

==========================
MASH 2-0 Modulator: Review
==========================

1. Findings
===========

The plan was reviewed before any block was designed, and a second reading added
cases C1 to C3. Each finding that held is listed in the table below with the test or
run that covers it. The status column gives the outcome of that test or run in the CI run of ``signoff run signoff/mash.toml`` on 2026-12-19, schematic netlists, and the unit tests of the same run. A miss stays listed as a miss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A residue rebuilt with nominal references, instants and no offset misses by
       13 to 26% of an LSB, since 160 ppm of reference droop, 5 ns of skew and 15 uV of
       offset each count twice.
     - serious
     - The rebuild uses the bottom-plate samples at each ph1e fall, the reference
       difference at integ1's pins at each ph2 end, the circuit's own start state
       and one fitted offset. integ1 and integ2 have ``rst``, and ph2e opens the top
       plates first.
     - ``tests/test_residue.py`` (under 0.5% with the fix, over 5% nominal), then
       ``mod`` at tt, ss and ff.
     - Test passes. ``mod``: 3.69% at tt, 3.72% at ss, 5.90% at ff, a miss at ff listed in ``signoff/pending``
   * - R2
     - The CMFB control node and the OTA inputs have no DC path, so .op parks them
       and .ac reads a saturated amplifier.
     - serious
     - ``ota`` brings out ``cmfb``. The OTA and noise benches settle the CMFB in a
       clocked transient and hold the floating nodes through 1 Gohm at the settled
       voltages.
     - ``ota1`` and ``ota2`` print ``cm_hold_error_mv`` at every corner and
       temperature (limit 10 mV, project row).
     - ``cm_hold_error_mv`` 0.43 to 3.57 mV, met. The bench copy without the hold and the common-mode step were not run
   * - R3
     - A 1024-sample SNDR with a rectangular or symmetric Hann window has a
       leakage floor near -67 dBc.
     - serious
     - Periodic Hann window, tone on an odd bin from 3 to 7, three signal bins,
       bins 0 and 1 excluded, 128 cycles discarded.
     - ``tests/test_spectrum.py``: the ideal loop reads 77 dB or more at 30 starts,
       a sine in white noise reads within 0.5 dB.
     - Tests pass
   * - R4
     - The CPU budget left out the faults and the drawn block, and its rates
       disagreed, so ``conv`` could time out.
     - serious
     - The whole circuit's rate is measured on ``mod``, and each whole-circuit bench
       gets ``minutes`` of twice its measured time.
     - Section 3 of ``doc/performance.rst`` records the rate and each bench's CPU time.
     - 60 cycles a CPU-minute on ``mod``, ``conv`` 19.3 to 28 CPU-minutes against 70 allowed, CI wall time 20 to 30 min
   * - R5
     - The sum node attenuates the signal about 8 times but not a comparator's
       offset, so a 10 mV comparator moves the stage-1 thresholds by 9%.
     - serious
     - Comparator offset of 3 mV or less (one sigma), drawn by the model from the
       comparator's mismatch run.
     - ``comp`` at tt with 8 mismatch samples, ``comp_offset`` row (sigma).
     - 5.20 mV sigma at tt, a miss listed in ``signoff/pending``
   * - R6
     - The noise estimate was low, and adding 4kT/C to a .noise of the ph2 network
       counts the switches twice.
     - moderate
     - ph1 kT/C from the simulated Cs1, ph2 switches and OTA from one .noise, flicker
       from 20 Hz to 8 kHz, stage-2 terms shaped, each printed.
     - ``noise`` at 85 C prints each term and the hand kT/C value beside the
       simulated one.
     - Each term printed at 85 C. kT/C term 17.59 uV at tt for 0.998 pF, hand value 17.58 uV for 1 pF. Total 75 to 88 uV, a miss listed
   * - R7
     - A 100-cycle start-up record is shorter than the 200 us limit, and a failed
       measure keeps a stale value.
     - minor
     - 160 cycles, last exit from VCM +- 50 mV, and a band not held to the end
       reads the record's length.
     - ``tests/test_power_noise_startup.py``: a start slowed to 198 us reads 198 us.
     - Test passes
   * - R8
     - The power budget left out the 5 uA bias branch.
     - minor
     - Added to the budget and to ``mod.power_uw``.
     - ``power`` row at tt.
     - 89.8 uW at tt, met
   * - R9
     - ``pfet_01v8`` 40/2 um needs 1.17 V of gate-source voltage at ss and -20 C, so
       the input pair cannot bias at VCMI = 0.6 V from 1.71 V.
     - serious
     - Input pair ``pfet_01v8_lvt``.
     - ``ota1`` and ``ota2`` at ss print ``tail_vds_v``.
     - ``tail_vds_v`` 0.406 V at ss and -20 C, met
   * - R10
     - With ideal integrators as the reference, 60 dB of OTA gain alone reads 2.7 to
       4.1% of an LSB on the residue row.
     - serious
     - Each OTA designed for 66 dB or more of loaded gain.
     - ``residue`` at tt, ss and ff beside ``ota1.gain_db`` and ``ota2.gain_db``.
     - Test passes. ``mod``: 3.69% at tt, 3.72% at ss, 5.90% at ff, a miss at ff listed in ``signoff/pending``0
   * - R11
     - The agreement row with the model's noise on misses 5% in 41% of seeds.
     - serious
     - The agreement bench runs the model with noise off on the circuit's held samples.
     - Not built yet: the model is listed in ``signoff/pending``.
     - open
   * - R12
     - 32 discarded cycles are shorter than a 200 us start-up.
     - moderate
     - 128 cycles discarded in a 1152-cycle record.
     - ``conv`` at tt.
     - Test passes. ``mod``: 3.69% at tt, 3.72% at ss, 5.90% at ff, a miss at ff listed in ``signoff/pending``2
   * - R13
     - A standard 1/2 um input gate has 166 kohm at ss and -20 C, and its tracking
       held the samples to 80 dB SNDR.
     - serious
     - LVT input gates sized for 95 dB of held-sample SNDR at ss and -20 C, and a
       project row at every corner.
     - ``sampling`` at tt, ss and ff (``sampling`` row, 95 dB).
     - Test passes. ``mod``: 3.69% at tt, 3.72% at ss, 5.90% at ff, a miss at ff listed in ``signoff/pending``3
   * - R14
     - A supply ramp under references that are already up forward-biases the PMOS
       switches' wells.
     - minor
     - Every source ramps with the supply, and the clock starts after the ramp.
     - ``startup`` at tt, ss and ff.
     - Test passes. ``mod``: 3.69% at tt, 3.72% at ss, 5.90% at ff, a miss at ff listed in ``signoff/pending``4
   * - C1
     - Each OTA's loop is faster in ph1, where Cs1 is off its input, so a margin of
       56 degrees in ph2 can be 45 degrees in ph1.
     - serious
     - The OTA benches also measure both margins with the ph1 connections.
     - ``ota1`` and ``ota2`` print ``pm_dm_ph1_deg`` and ``pm_cm_ph1_deg`` under
       project rows of 55 degrees.
     - 74.4 to 104.7 degrees, met
   * - C2
     - An ideal-NTF reference run without the level trims hides 3.7 dB of leakage
       behind the trim gap row.
     - serious
     - The reference run uses the same sample, seed, offsets and DAC errors with
       ideal integrators, and its own fitted level trims.
     - Not built yet: the model is listed in ``signoff/pending`` with this rule.
     - open
   * - C3
     - The residue error can be divided by 1.0 V or by 375 mV, a factor of 2.7.
     - serious
     - The x2 error is divided by c1*c2 times the stage-1 LSB, 375 mV differential.
     - ``tests/test_residue.py``: 3.75 mV rms at x2 reads 1.0%.
     - Test passes
