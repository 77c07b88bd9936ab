.. ============================================================================
.. design_review.rst   Findings of the plan review and their coverage
.. ============================================================================

==========================
MASH 2-0 Modulator: Review
==========================

1. Findings
===========

The plan was reviewed before any block was designed, and a second reading added
cases C1 to C3. The first landing of the circuit was reviewed in turn (R15 to R21), and
a second reader corrected that plan (F1 to F5). The model, the agreement and the cost of
sign-off were reviewed after the third landing (R22 and R25 to R27, R26 and R29 for the
budget). Each finding that held is listed in the
table below with the test or run that covers it. The status column gives what the last
run of that test or bench showed: the unit tests, and the CI run of ``.ci/run`` on
2026-12-21 at commit cb01ab3, in which every bench that holds integ1 simulates its
extracted layout.
A miss stays listed as a miss.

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
     - Test passes. ``mod``: 1.08% at tt, 0.82% at ss, 0.35% at ff, met
   * - R2
     - The CMFB control node and the OTA inputs have no DC path, so .op parks them
       and .ac reads a saturated amplifier.
     - serious
     - ``ota`` brings out ``cmfb``. The OTA and noise benches settle the CMFB in a
       clocked transient and hold the floating nodes through 1 Gohm at the settled
       voltages.
     - ``ota1`` and ``ota2`` print ``cm_hold_error_mv`` at every corner and
       temperature (limit 10 mV, project row).
     - ``cm_hold_error_mv`` 0.40 to 6.98 mV over both OTAs, corners and temperatures, met. The bench copy without the hold and the common-mode step were not run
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
     - ``conv`` 71.1 minutes of wall time (62.5 CPU-minutes) against 115 allowed, every other run 29.8 minutes or less, CI wall time 95.3 minutes on a shared machine
   * - R5
     - The sum node attenuates the signal about 8 times but not a comparator's
       offset, so a 10 mV comparator moves the stage-1 thresholds by 9%.
     - serious
     - Comparator offset of 3 mV or less (one sigma), drawn by the model from the
       comparator's mismatch run.
     - ``comp`` at tt with 8 mismatch samples, ``comp_offset`` row (sigma).
     - 2.16 mV sigma over 8 samples at tt, met
   * - R6
     - The noise estimate was low, and adding 4kT/C to a .noise of the ph2 network
       counts the switches twice.
     - moderate
     - ph1 kT/C from the simulated Cs1, ph2 switches and OTA from one .noise, flicker
       from 20 Hz to 8 kHz, stage-2 terms shaped, each printed.
     - ``noise`` at 85 C prints each term and the hand kT/C value beside the
       simulated one.
     - Each term printed at 85 C. kT/C term 17.59 uV at tt for 0.998 pF, hand value 17.58 uV for 1 pF. Total 32.8 to 37.3 uV, met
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
     - 112.8 uW at tt, met
   * - R9
     - ``pfet_01v8`` 40/2 um needs 1.17 V of gate-source voltage at ss and -20 C, so
       the input pair cannot bias at VCMI = 0.6 V from 1.71 V.
     - serious
     - Input pair ``pfet_01v8_lvt``.
     - ``ota1`` and ``ota2`` at ss print ``tail_vds_v``.
     - ``tail_vds_v`` 0.405 V (OTA 1) and 0.403 V (OTA 2) at ss and -20 C, met
   * - R10
     - With ideal integrators as the reference, 60 dB of OTA gain alone reads 2.7 to
       4.1% of an LSB on the residue row.
     - serious
     - Each OTA designed for 66 dB or more of loaded gain.
     - ``residue`` at tt, ss and ff beside ``ota1.gain_db`` and ``ota2.gain_db``.
     - ``ota1.gain_db`` and ``ota2.gain_db`` 68.1 to 71.1 dB. Residue 1.08% at tt, 0.82% at ss, 0.35% at ff, met
   * - R11
     - The agreement row with the model's noise on misses 5% in 41% of seeds.
     - serious
     - The agreement bench runs the model's integrators with noise off on the
       circuit's held samples, references and codes, from the circuit's states at the
       first scored cycle.
     - ``tests/test_agree.py``: the model against itself with Ci2 moved by 2% reads
       1.96% at three noise seeds of the input. Then ``mod`` at tt, ss and ff.
     - Tests pass. ``mod``: 0.13% at tt, 0.56% at ss, 0.04% at ff (limit 5%), met
   * - R12
     - 32 discarded cycles are shorter than a 200 us start-up.
     - moderate
     - 128 cycles discarded in a 1152-cycle record.
     - ``conv`` at tt.
     - ``conv``: 83.5 dB at tt, met
   * - R13
     - A standard 1/2 um input gate has 166 kohm at ss and -20 C, and its tracking
       held the samples to 80 dB SNDR.
     - serious
     - LVT input gates sized for 95 dB of held-sample SNDR at ss and -20 C, and a
       project row at every corner.
     - ``sampling`` at tt, ss and ff (``sampling`` row, 95 dB).
     - ``sampling``: 102.9 dB at tt, 96.9 dB at ss, 105.1 dB at ff, met
   * - R14
     - A supply ramp under references that are already up forward-biases the PMOS
       switches' wells.
     - minor
     - Every source ramps with the supply, and the clock starts after the ramp.
     - ``startup`` at tt, ss and ff.
     - ``startup``: 19.9 us at tt, 27.7 us at ss, 20.3 us at ff, met
   * - C1
     - Each OTA's loop is faster in ph1, where Cs1 is off its input, so a margin of
       56 degrees in ph2 can be 45 degrees in ph1.
     - serious
     - The OTA benches also measure both margins with the ph1 connections.
     - ``ota1`` and ``ota2`` print ``pm_dm_ph1_deg`` and ``pm_cm_ph1_deg`` under
       project rows of 55 degrees.
     - 78.5 to 106.5 degrees, met
   * - C2
     - An ideal-NTF reference run without the level trims hides 3.7 dB of leakage
       behind the trim gap row.
     - serious
     - The reference run uses the same sample, seed, offsets and DAC errors with
       ideal integrators, and its own fitted level trims.
     - ``tests/test_model_procedure.py``: the reference records use the run's seed,
       ideal integrators, zero NTF trims and level trims fitted on their own capture.
       Then ``model`` at tt, ss and ff over 8 mismatch samples.
     - Tests pass. ``model``: trim gap -0.67 to 0.72 dB over the 24 samples
       (limit 3 dB), trimmed SNDR 80.1 dB at worst (ff, sample 6), met
   * - C3
     - The residue error can be divided by 1.0 V or by 375 mV, a factor of 2.7.
     - serious
     - The x2 error is divided by c1*c2 times the stage-1 LSB, 375 mV differential.
     - ``tests/test_residue.py``: 3.75 mV rms at x2 reads 1.0%.
     - Test passes
   * - R15
     - ``sampling`` read the held sample 2.5 ns after the ph1 fall, after the bottom
       plates had opened, and read 65.6 dB at tt where the charge that ph2 moves gives
       115 dB.
     - serious
     - The held input is read at each ph1e fall, and a read after the next ph1 fall
       fails.
     - ``tests/test_read_instants.py`` (a planted step after the ph1 fall is not read,
       a late read fails), then ``sampling`` at tt, ss and ff.
     - Tests pass. ``sampling``: 102.9 dB at tt, 96.9 dB at ss, 105.1 dB at ff, met
   * - R16
     - The residue at tt was a slow drift of x2, and at ff integ1 moved 1.0% less
       charge per volt than c1 = 1/2.
     - serious
     - Held input across the units at the ph1e fall. Ci1 built of six sampling units,
       because the MIM perimeter term moved a single 2 pF Ci1 against the 333 fF units
       by 1.42% between tt and ff. ``mod`` prints the one-step fit.
     - ``tests/test_read_instants.py`` (0.5 ns of read skew moves the figure, planted
       gain errors of either sign are found), ``mod`` at tt, ss and ff.
     - Tests pass. Fitted held-input gain error -0.026% at tt, -0.029% at ss, -0.028% at
       ff. Residue 1.08%, 0.82% and 0.35%, met
   * - R17
     - The noise estimate referred OTA 1's noise through a gain of about 3.3.
     - serious
     - One ``.noise`` of integ1's own ph2 network, its output the voltage across the
       units plus Cpt/Cs1 of the top plate, integrated whole and divided by the OSR.
     - ``noise`` at tt, ss and ff at 85 C, ``make noise-check`` (seeded transient),
       ``tests/test_noise.py``.
     - Tests pass. ``noise``: 35.0 uV at tt, 32.8 uV at ss, 37.3 uV at ff, met. The
       seeded transient at tt read 145.8 uV against 142.1 uV predicted (0.22 dB)
   * - R18
     - x2's common mode jumped with ``lat`` (the flash inputs), x1's dipped at each
       ph2 start, and the start-up row read inside switching edges.
     - serious
     - Preamplified comparators, matched reference switches, start-up read 10 ns
       before each ph1e and ph2e fall.
     - ``startup`` at tt, ss and ff, an integ2 deck with and without flash3, ``swing``.
     - ``startup`` 19.9 to 27.7 us, met. x2 stays within 0.73 to 1.06 V at -1 dBFS
       over tt, ss and ff. x1 is covered by F5
   * - R19
     - The OTA and noise benches loaded the OTAs with stale copies of the network.
     - moderate
     - ``benches/next_stage.inc`` loads each OTA with its real next-stage cells, and
       ``benches/hold.inc`` holds the hold procedure for every deck.
     - ``ota1``, ``ota2`` and ``noise`` at tt, ss and ff.
     - Every OTA and noise row met at tt, ss and ff
   * - R20
     - The review table carried R10's status in the rows R10, R12, R13 and R14.
     - moderate
     - Each status is what the last run showed.
     - Reading this table against the runs named in the introduction.
     - Every status cell rewritten from those runs
   * - R21
     - ``mod`` took 2 to 3 times the recorded CPU time, and ``make check`` stopped at
       the missing pytest on a fresh machine.
     - serious
     - Rate measured on this machine with its processor recorded, ``minutes`` set from
       it, and ``make test`` installs ``requirements.txt``.
     - The CI run's bench times in ``doc/performance.rst``, ``.ci/run`` on a fresh
       clone with an empty HOME.
     - Rate and times recorded in ``doc/performance.rst`` for an Intel Xeon at 2.00 GHz. ``.ci/run`` passed on a fresh clone with an empty HOME, installing ``requirements.txt``
   * - F1
     - Reading the change of x1 per cycle counts the OTA's instantaneous noise twice.
     - serious
     - The check reads the charge kept on the summing node, differenced per cycle and
       divided by Cs1.
     - ``make noise-check`` at tt and 85 C.
     - 145.8 uV read against 142.1 uV predicted, 0.22 dB
   * - F2
     - Switch noise was not referred through the summing node, and stopping the sweep
       at ten times the loop bandwidth dropped aliased switch noise.
     - serious
     - The sweep runs until the density is 40 dB below its plateau, and the estimate
       fails when it does not.
     - ``noise`` at tt, ss and ff at 85 C, ``tests/test_noise.py``.
     - Tests pass. The density ends 53.4 to 58.1 dB below its plateau, met
   * - F3
     - A hold on an unlabelled inner net of the extracted integ1 makes a dangling node.
     - moderate
     - ``sump``, ``sumn``, ``cmfb`` and the plates are labelled on metal in the top cell,
       and the ``integ1`` bench fails when the held common mode is over 10 mV from the
       clocked one.
     - ``integ1`` bench at tt, ss and ff, the planted layout fault
       ``tests/faults/unit_wires_shorted.patch`` (caught by LVS).
     - ``integ1_gain`` 67.2 to 71.2 dB on the extracted integ1 at tt, ss and ff, every hold within 0.94 mV, met. The planted fault: ``tests/faults/unit_wires_shorted.patch`` was caught by LVS in the CI run
   * - F4
     - At the measured rate ``conv`` could pass CI's 120-minute stop.
     - moderate
     - No bench's ``minutes`` reaches 120. The mismatch residue and the crossed corners
       are make targets recorded in ``doc/corners.rst``.
     - The CI run's bench times in ``doc/performance.rst``.
     - ``conv`` took 71.1 minutes of its 115, every other run 29.8 minutes or less, and the CI run 95.3 minutes on a shared machine
   * - F5
     - The DAC step at each ph2 start takes x1 outside VCM +- 0.4 V at -1 dBFS.
     - moderate
     - Project row ``swing``, every OTA output within VCM +- 0.4 V after reset.
     - ``swing`` at tt, ss and ff.
     - ``swing``: 0.62 V at tt, 0.66 V at ss, 0.67 V at ff, a miss listed in ``signoff/pending``. Three attempts are recorded in ``doc/design_notes.rst``, section 4.6
   * - R22
     - The agreement row follows c1 c2 and little else. OTA gain halved in the model
       moves it 0.14% and vsat halved 0.009%, so no check ties the model's OTA terms to
       the transistors.
     - serious
     - ``mod`` prints, for the circuit and for the model on the same held samples, the
       one-step fit of each integrator (gain on its input, gain on the DAC term, leak)
       and the residue against the same ideal rebuild. Project row ``model_steps``
       bounds the difference of the two leaks at 60% of the circuit's, and project row
       ``model_transfer`` bounds the error of the model's OTA gain with each output
       0.4 V from its common mode, against the held transfer of the same corner, at
       40%.
     - ``tests/test_agree.py``: gain1 or gain2 halved reads about 100% on
       ``model_steps``, and gain halved (50%) or vsat halved (100%) fails
       ``model_transfer``. Then ``mod`` at tt, ss and ff.
     - Tests pass. ``mod``: leaks (model against circuit) 119.6 against 97.3 ppm and 177.6
       against 184.8 ppm at tt, 129.3 against 91.0 and 194.9 against 159.6 at ss, 113.6
       against 97.5 and 168.9 against 186.7 at ff, so ``model_steps`` reads 22.9%, 42.1%
       and 16.5% (limit 60%). ``model_transfer`` reads 24.2%, 25.9% and 19.9% (limit 40%),
       the model's tanh giving less gain at 0.4 V than the transistors. Met
   * - R25
     - The residue grows about as the square of the scored length while the one-step
       error of x2 stays flat, and the model's integrators read far less.
     - moderate
     - The source was found in the records (design notes, section 4.8). Most of the
       one-offset figure is a constant charge lost by the solver each cycle, acting as
       an offset at integrator 2's input, and with a second fitted offset the rest
       equals the model's own residue on the same samples, so no term was added to the
       model. ``mod`` prints the residue over the first 48 cycles and with two offsets.
     - ``mod`` at tt over 48 and 144 cycles at ``reltol`` = 3e-4 and 1e-4, and the
       model's residue on the same held samples.
     - 0.108% and 1.254% at 3e-4, 0.045% and 0.746% at 1e-4 (copies of the deck). With two
       offsets 0.333% and 0.208%, the model 0.208%. The CI run's ``mod`` at tt read
       0.043% and 1.078%, with two offsets 0.355%
   * - R26
     - CI cost about 550 CPU-minutes and 81 to 86 minutes of wall time, and ``agree``
       ran the ``mod`` deck again at every corner.
     - serious
     - ``mod`` is one command bench a corner that prints the residue, the power and the
       agreement. Settings are chosen per bench by the quarter-margin rule and recorded
       in ``doc/performance.rst``, the model's records run in Verilator, ``sampling``
       runs with KLU and bypass, ``startup`` with bypass and a looser ``reltol``, and
       the drawn block's configuration runs beside the modulator's.
     - A whole CI run on eight cores with each bench's CPU time recorded
       (``doc/performance.rst``, section 5).
     - Not met. About 375 CPU-minutes at uncontended rates against 516 before, but the CI
       run of cb01ab3 took 95.3 minutes on a machine shared with other runs, and the
       CI run of d73f76a, alone on the machine, 74.0 minutes against the goal of 45:
       ``conv`` took 57.7 minutes from minute 8.8 and the planted faults 6.5 after it
   * - R27
     - The residue misses over mismatch come from OTA 2's offset, which the loop
       absorbs and a rebuild with one fitted offset cannot.
     - minor
     - The locked row keeps its one fitted offset. ``mod`` also prints the figure with
       a second offset at integrator 2's input, so ``make mismatch`` prints both, and
       the pending line gives the analysis.
     - ``make mismatch``, recorded in ``doc/corners.rst``;
       ``tests/test_residue.py`` (a planted offset at integrator 2 of either sign is
       found, and none where none is planted).
     - Tests pass. ``make mismatch`` was not rerun with the new figure; the two-offset
       refit of its records of 2f3b180 read 0.42 to 1.69% (design notes, section 4.7),
       and the one-offset row stays listed
   * - R29
     - The first CPU budget assumed speed-ups that nothing had measured, and ``conv``
       started late.
     - serious
     - Each lever is measured on its own record and recorded with its profile before
       and after. ``conv`` is listed first among the benches.
     - A whole CI run with each bench's CPU time logged against the architecture's
       section 6.
     - Levers and profiles recorded in ``doc/performance.rst``. Listing ``conv`` first
       did not move its start, because ``signoff run`` starts runs in the order of the
       locked rows
