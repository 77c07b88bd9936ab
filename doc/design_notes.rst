.. ============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ============================================================================

=================================
MASH 2-0 Modulator: Design Notes
=================================

Each failure below was met in simulation while the blocks were designed. Sections 1
to 3 come from the schematic netlists. The OTA figures come from the ``ota1`` and
``ota2`` benches and from ``.noise`` decks of the OTA alone, the comparator figures from
``comp``, ``thresholds`` and the whole-circuit ``mod`` bench, and the sum and clock
figures from ``fsum`` and ``clkgen``, each run with ``signoff sim`` at the corner named.
Section 4 covers the whole circuit, where each figure names its run and says whether
integ1 was simulated from its schematic or from its extracted layout. The cause and the
fix are given for each failure.

1. OTA
======

1.1 Flicker over budget
-----------------------

Standard-threshold folding sinks with more transconductance than the input pair gave
18.5 uV of in-band flicker noise. LVT sinks in strong inversion at a lower gm, with LVT
top sources, brought it to 7.6 uV (``.noise`` of OTA 1 alone at tt and 27 C).

1.2 Low gain from self-biased cascodes
--------------------------------------

A self-biased cascode pushed the sinks and top sources into triode, and the loaded
gain was 55 to 60 dB. Separate long cascode-bias diodes of small W/L fixed it.

1.3 Gain of 60 dB at ss and 85 C
--------------------------------

With each output 0.4 V from its common mode, the squeezed cascode lost its output
resistance. Wider top sources and cascodes, with the cascode bias retuned, gave at
least 68.1 dB at every corner (``ota1`` and ``ota2`` benches).

1.4 Held common mode off by 640 mV, then by 25 mV
-------------------------------------------------

Junction leakage through the 1 Gohm holds moved ``cmfb`` by millivolts, and the
common-mode gain of about 9000 multiplied it. The benches now correct each hold
source in eight rounds. A remaining 25 mV came from the pull of the holds toward a
poor starting guess during ph2, so the clocked transient now starts from an operating
point solved with an ideal common-mode loop that is switched out afterwards.

1.5 Hold error of 17 to 20 mV at ff and 85 C
--------------------------------------------

The LVT PMOS CMFB switches on ``cmfb`` leaked. The CMFB was moved to the NMOS sinks
(``cmfb`` near 0.55 V), with long standard-threshold NMOS switches, and the tail got a
fixed replica bias.

1.6 Common mode drifting within ph2
-----------------------------------

The charge that the store capacitors took from the CMFB reference in each ph2 moved
``ib`` and with it the top-source bias. A CMFB reference diode of its own fixed it.

1.7 Reset switch off after power-up
-----------------------------------

An LVT NMOS reset switch cannot conduct while the outputs sit near VDD. A PMOS half
makes it a transmission gate.

1.8 Held common mode off by 11 to 32 mV at the gain points at ss
-----------------------------------------------------------------

With the flash comparators and the fsum units on x2, the ``ota2`` bench at ss held
the +-0.8 V gain points 11 mV (-20 C) and 32 mV (85 C) away from the clocked common
mode, while the holds at zero output stayed within 4 mV. The held point was the
clocked one in every other respect. The hold sources met 0.1 uV in six of their eight
rounds, each flash preamplifier was in the state it had in the clocked run, and every
OTA device stayed in saturation (the high-side PMOS cascode kept 0.16 V against a
Vdsat of 0.09 V at 85 C). The clocked run was not settled. After the disturbance that
the flash load puts on x2 at the start of ph2, ``cmfb`` was still falling by 13 uV per
200 ns when it was read, and the held common-mode gain of about 4000 from ``cmfb``
turned the remaining 8 uV into 31 mV. Without flash3 the error was 0.7 mV. In a copy
of the deck with the clocks stopped in ph2, the output common mode moved by less than
0.05 mV while ``cmfb`` settled within 1 us, and holds taken from that later instant
agreed within 0.9 mV. The gain points are now held from the end of a ph2 stretched by
one period and compared with the clocked common mode at the usual instant.

1.9 Held common mode off by 10.2 mV in the integ1 bench at ff
-------------------------------------------------------------

The ``integ1`` bench on the extracted integ1 at ff and 85 C held its zero-output point
10.2 mV from the clocked common mode, and printed no gain. Late in ph2 the trapezoidal
solution alternated between two states from one 10 ns step to the next (sump 600244 and
600264 uV, ``cmfb`` 543925.4 and 543927.5 uV), and the read fell on one of them. The
alternation vanished with gear integration and after each source breakpoint, and the
hold rounds met 0.1 uV, so the holds reproduced a state that was not at rest. The bench
now stretches ph2 of its read cycles by one period, as in section 1.8, and every hold
then agrees within 0.94 mV at tt, ss and ff.

2. Comparator and sum node
==========================

2.1 Decisions taken on a sum node already reset
-----------------------------------------------

The first comparator carried a copy of each input device with drain and source on the
clock, to cancel its channel charge. The copies loaded ``lat`` with about 0.4 pF per
comparator, so ``lat`` rose over 15 ns. By then ph2 had reset the sum node, and the
stage-1 codes stuck at one value in the whole-circuit run. The copies were removed,
which leaves about 10 fF of clock load per comparator.

2.2 Sum node attenuation off by a factor of 1.8
-----------------------------------------------

A comparator input presents 111 fF with the copies and 16 to 21 fF without them, in
the reset phase, against the 15 fF assumed for the sum node. With 45 fF for C0 the
attenuation became 15 instead of 8.5, which would move the +-2/3 thresholds by 78%.
The sum capacitors were scaled up until the attenuation with three comparator inputs
again matches the +-5-segment taps.

2.3 Codes out of order with large input devices
-----------------------------------------------

With 12 um2 input devices (2.4 mV offset sigma) and a strong tail, the channel charge
that each comparator draws when ``lat`` rises moved the floating sum node while the
other two comparators were still deciding. The ``mod`` run at tt gave stage-1 codes
such as 101 and a residue error of 62%. Input devices of 2 um2 with a slower tail gave
ordered codes and 3.7% at tt, at the cost of 5.2 mV of offset sigma. The preamplifier
of section 2.6 removed the conflict.

2.4 Offset from the latch load
------------------------------

In the first SR latch the two StrongARM outputs saw loads that depended on the state
the latch held, which gave 5 mV of systematic offset in the ``comp`` bench. Each output
now drives one identical buffer gate whatever the latch holds.

2.5 Output common modes away from VCM in the whole circuit
----------------------------------------------------------

In the OTA benches the output common modes settle within 1 mV of 0.9 V, but in the
whole circuit x2's common mode jumped by +230 mV when ``lat`` fell and by -130 mV when
it rose, and x1's dipped by 250 mV at each ph2 start. An integ2 deck with and without
flash3 on x2 (tt, schematic) placed the x2 jumps on the flash comparators. With flash3
the extremes of x2's common mode were 0.78 and 1.20 V, without it 0.84 and 0.94 V. The
StrongARM input devices sat directly on x2 and on the floating sum node, and their
channel charge came and went with ``lat``. The preamplifier of section 2.6 keeps the
devices on x2 conducting at all times, so their channel charge no longer follows ``lat``. At -1 dBFS x2 now stays between 0.76 and
1.03 V (``swing`` at tt, extracted integ1). The x1 dip is covered in section 4.3.

2.6 Offset and kickback with a preamplifier
-------------------------------------------

Each comparator now has a continuously biased preamplifier of two crossed NMOS pairs,
one pair taking the input and the other the reference taps, with 0.5 uA tails from the
new ``vbn`` output of ``bias`` and 1 Mohm poly loads (gain about 5). The devices on the
signal are 12 um2 again, which gives 2.16 mV of offset sigma over 8 samples at tt
(``comp`` bench, schematic), and their channel charge no longer changes with ``lat``.
The threshold errors fell to 0.04 to 0.09% on stage 1 and 0.05 to 0.11 mV on the flash
at tt, ss and ff (``thresholds``), because each pair now balances signal against tap
at equal common mode. With a StrongARM pair of W/L = 2 behind the preamplifier, the held
state of a flash comparator flipped in whole-circuit runs while x2 swung across its
threshold during ph2, so the StrongARM pair is W/L = 1/8. The twenty tails add 10 uA.

3. Feedforward sum and clocks
=============================

3.1 Sum node not reset with standard switches
---------------------------------------------

Standard-threshold gates measure 2.8 Mohm at 0.9 V at ss and -20 C, and 5% of the
previous sample stayed on the sum node after the ph2 reset. Every switch of ``fsum`` is
an LVT transmission gate.

3.2 Short ph1e lead at ff
-------------------------

A 53 fF lead capacitor gave only 3.5 ns of ph1e lead at ff. A 76 fF capacitor gives
4.7 ns.

3.3 Sum weights moving with the capacitor corner
------------------------------------------------

C0, C1 and C2 of ``fsum`` were single capacitors of 81, 324 and 216 fF. Their
perimeter share differs with size, so the weight of x1 moved from 3.95 to 4.07 between
the capacitor corners. They are now 3, 12 and 8 units of 50 fF, and the weights read
4.007 to 4.008 and 2.669 at tt, ss and ff (``fsum``).


3.4 Short non-overlap at ff and -20 C
-------------------------------------

At the crossing ff_cold (ff, 1.89 V, -20 C) of ``make crossed`` the gap between ph1
and ph2 was 4.36 ns against the 5 ns row, and 5.01 ns at the signed-off ff corner. The
delay elements of ``clkgen`` are fastest there. The clocks still did not overlap. Each
guard delay drives a MIM capacitor through a long NMOS, and the gap follows that
capacitor by about 16 ps/fF at ff_cold. With 76 fF in place of 53 fF it read 4.73 ns,
so both guard capacitors are now 8 by 8 um (0.13 pF). The ``clkgen`` bench then reads
6.62 ns at ff, 8.51 ns at tt and 11.37 ns at ss, and 5.65 to 13.00 ns over the eight
crossings (``signoff sim`` of ``sweeps/crossed.toml``), with the ph1e and ph2e leads at
4.72 ns or more.

4. Whole circuit and first integrator
=====================================

4.1 Held input read after the bottom plates opened
--------------------------------------------------

The ``sampling`` bench read the held input 2.5 ns after the ph1 fall, when the bottom
plates had already opened. Their channel charge moves the bottom plates, and the
floating top plates follow by C/(C+Cp), so the voltage across the units changes while
the top-plate charge that ph2 moves does not. That read gave 65.6 dB at tt, with a
third harmonic that is absent between the ph1e and ph1 falls, where the same record read
115 dB (schematic). The held input is now read at each ph1e fall, and the read fails if
it would come after the next ph1 fall. ``sampling`` reads 103.2 dB at tt with the
extracted integ1.

4.2 Gain error of integ1 at ff
------------------------------

At ff the one-step fit of the ``mod`` record showed integ1 moving 1.0% less charge per
volt than c1 = 1/2, linear to 65 uV, against 0.16% at tt. The cause is the MIM model's
perimeter term. At the low capacitor corner the area term falls to 1.778 fF/um2 and the
perimeter term to 0.03 fF/um (2.00 and 0.19 at typical), so the ratio of a 333 fF
sampling unit to a single 2 pF Ci1 moved by -1.42% between tt and ff. Ci1 is now six
units equal to the sampling units. The fitted gain error of the held input fell from
-0.159% to -0.016% at tt and from -1.024% to -0.021% at ff, and the residue from 6.17
to 0.48% at ff (schematic, ``mod`` at default tolerances).

4.3 Bottom-plate common-mode dip at each ph2 start
--------------------------------------------------

x1's common mode dipped by 250 to 400 mV at each ph2 start. The bottom plates going to
``vrefn`` connect through an NMOS in about 1 ns, while those going to ``vrefp`` went
through a PMOS of W/L = 2/0.35 (4.6 kohm) in about 5 ns, so the plates' common mode
fell for a few nanoseconds and the summing nodes and x1 with it. The PMOS switches are
now W/L = 4/0.15 (about 990 ohm, against 955 ohm for the NMOS), and x1's common mode
stays between 0.77 and 1.00 V instead of 0.55 and 0.97 V (tt, schematic).

4.4 Residue read limited by the solver
--------------------------------------

At default tolerances the residue of a 60-cycle ``mod`` record at ss read 0.82%, and
0.11% with ``reltol`` = 3e-4 and 0.09% with 1e-4. The difference is charge lost by the
solver at each switching edge, not the circuit. ``mod`` runs at ``reltol`` = 3e-4, which
doubles its CPU time. ``bypass`` = 1 speeds ``conv`` by about 1.2 times but raised the
same ``mod`` record to 3.07%, so it is used in ``conv`` only, where the SNDR does not
resolve that error.

4.5 Noise referred through the wrong gain
-----------------------------------------

The first estimate divided the held ph2 network's output noise by Cs1/Ci1, which
referred OTA 1's noise with a gain of about (Cs1 + Ci1 + Cp)/Cs1 = 3.3 and gave 75 to
88 uV. The charge that the OTA's noise leaves in Ci1 when ph2e opens is Cs1 times the
noise at the summing node. The ``noise`` bench now runs one ``.noise`` of integ1's own
ph2 network, whose output is the voltage across the units plus Cpt/Cs1 of the top plate,
swept until the density has fallen 40 dB below its plateau, integrated whole and divided
by the OSR. The result is 32.8 to 37.3 uV at 85 C over tt, ss and ff (``noise``,
extracted integ1).

The referral was checked once with ``make noise-check`` at tt and 85 C. A seeded
``trrandom`` source, sized from the ``.noise`` density at OTA 1's input (46.6 nV/rtHz),
sits in series with that input in a 277-cycle transient of a schematic copy of integ1. The per-cycle change
of the charge kept on the summing node over Cs1 read 145.8 uV rms against 142.1 uV
predicted by the ``.noise`` of the same network, a referral error of 0.22 dB.

4.6 x1 kicked outside its range at each ph2 start
-------------------------------------------------

At -1 dBFS the ``swing`` row reads 0.73 V at tt, 0.69 V at ss and 0.61 V at ff with the
extracted integ1, against 0.4 V. x2 stays within 0.73 and 1.08 V, so x1 sets every
figure. In the worst cycle at tt (schematic, 125.9 us, input at its negative peak,
code d1 = d2 = 1) ph2e rose 2.5 ns before ph2, the 1 kohm reference switches moved the
bottom plates from 0.36 to 1.52 V within about 1 ns, and sumn fell from 0.61 to 0.03 V
and x1n from 0.69 to 0.16 V within 1.5 ns. x1n then recovered at 5.6 mV/ns, about
5 uA into 0.9 pF, and settled after about 400 ns. The kick is capacitive and arrives
before OTA 1 can answer, so a faster OTA only shortens it. Output capacitance, or a
slower plate ramp with enough OTA current to follow it, makes it smaller.

Three attempts were run on the schematic with ``swing`` at tt, and at ss and ff where
tt passed. Attempt 1 doubled OTA 1's output branches (5 uA each way) and put eight
333 fF units from each x1 to ground: 0.344 V at tt, 0.318 V at ss and 0.418 V at ff.
Attempt 2 made the reference switches long and narrow (PMOS 0.42/1.4, NMOS 0.42/7) so
the plates ramp over about 80 ns, kept the doubled branches and used five units to
ground: 0.344 V at tt, but the held common mode of the ``noise`` bench then landed
145 mV from the clocked one. Attempt 3 replaced the units to ground by three units
across x1p and x1n, which leave the common mode unloaded: 0.346 V at tt, 0.356 V at ss
and 0.296 V at ff. Its ``mod`` run at tt read 1.07% residue (0.52% before) and
117.7 uW, and its ``noise`` estimate 29.5 uV at tt and 85 C.

Attempt 3 is not drawn. Its longer NMOS switches do not fit the switch band of
``layout/integ1.py``, the doubled output rows break the OTA's tap and well spacing, and
the cross units need places in the array. The committed integ1 is therefore the one
before these attempts, and the row stays in ``signoff/pending`` with its figures.

At the eight crossings of ``make crossed`` the row reads 0.55 to 0.73 V, so the kick
does not depend on the corner.

4.7 Residue over mismatch samples
---------------------------------

Over four fixed-seed mismatch samples at tt (``make mismatch``, extracted integ1) the
residue read 1.54, 4.99, 2.98 and 10.22%, against 0.52% without mismatch. Section 4 of
the corner records gives each sample's fit. The DAC units' mismatch is visible in x1's
one-step fit, but it does not track the residue.

The cause was then found in the records of that run. Refitting each sample's x2 with a
second offset, one at integrator 2's input (a ramp of c2 times that offset a cycle),
beside the input offset of the residue's rebuild, by least squares in Python on the
same ``mod.dat`` files, gave the table below. The second offset is OTA 2's input
offset, which the loop absorbs in x1, while a rebuild from the input and the codes
cannot. The circuit is not at fault, and the residue row, which fits one offset, stays
missed over mismatch.

.. list-table:: Residue over the mismatch samples with one and two fitted offsets
   :header-rows: 1

   * - Sample
     - One offset
     - Two offsets
     - Input offset
     - Integrator 2 offset
   * - 1
     - 1.54%
     - 1.53%
     - 1.05 mV
     - 0.06 mV
   * - 2
     - 4.99%
     - 0.42%
     - 0.86 mV
     - -1.19 mV
   * - 3
     - 2.98%
     - 1.69%
     - 1.50 mV
     - -0.59 mV
   * - 4
     - 10.22%
     - 0.45%
     - -1.80 mV
     - 2.44 mV

Holding the one-offset figure within 4% would need OTA 2's offset below about 0.5 mV
in every sample, several times less than OTA 1's, which its third-size input pair does
not give.

One observation from the model's parameter runs points at the OTAs. In the held DC
transfer of OTA 1 in its integrator network (``benches/model_ota.inc``), the draw of
mismatch sample 5 at tt, held at the stepped point of the OTA benches (outputs 0.4 V
from VCM), left the summing nodes 48 mV apart at the end of the stretched ph2, so that
OTA's outputs had left their swing in the clocked run. That deck draws its devices in
another order than the whole circuit, so the sample is not the same die as sample 5 of
``make mismatch``.

4.8 Residue growing with the record length
------------------------------------------

The residue of the ``mod`` record grew about as the square of the scored length while
the one-step error of x2 stayed flat (0.047% of an LSB over 16 cycles, 1.254% over 144
at tt, CI run of 2f3b180). The waveforms were read at the instants where the charge is
defined (the held input across the units just after each ph1e fall, x1 and x2 there, the
reference at integ1's pins at the end of ph2). The same tt record was run at ``reltol``
= 3e-4 and 1e-4 (copies of the ``mod`` deck, extracted integ1, 160 cycles), and each
record was rebuilt with one fitted input offset and with a second offset at integrator
2's input. The table gives the figures.

.. list-table:: Residue of the tt record against the solver's tolerance
   :header-rows: 1

   * - Setting
     - 48 cycles
     - 144 cycles
     - 144 cycles, two offsets
     - Offset at integrator 2
     - One-step rms of x1, x2
   * - ``reltol`` = 3e-4
     - 0.108%
     - 1.254%
     - 0.333%
     - -289 uV
     - 16.0 uV, 6.4 uV
   * - ``reltol`` = 1e-4
     - 0.045%
     - 0.746%
     - 0.208%
     - -171 uV
     - 6.0 uV, 3.5 uV

Most of the one-offset figure is therefore a constant charge lost by the solver in
each cycle, which acts as an offset at integrator 2's input. Its ramp in x2 cannot be
absorbed by one input offset, so its share grows with the length. It falls by 41% with
a three times tighter ``reltol``. Whether the rest of it is the solver's too, or an
asymmetry of the extracted integ1, was not run (it would take a record at ``reltol`` =
3e-5). What is left with two offsets, 0.208% at ``reltol`` =
1e-4, equals the residue of the model's integrators on the same held samples, 0.208%,
which comes from the OTAs' finite gain. The model therefore lacks no circuit term that
this record resolves, and no term was added to it. ``mod`` keeps ``reltol`` = 3e-4,
whose figure lies 0.51% of an LSB from the tighter one, within a quarter of its margin
(0.69%). The same record run as the ``mod`` command bench, whose netlist lists the
blocks in another order, read 1.078% (0.043% over 48 cycles), which again shows the
solver's share. Device bypass at the same ``reltol`` read 1.663% and saved under 6% of the
CPU time on this record, so it is not used in ``mod``.

5. Model
========

5.1 Common mode of the model's integrators running away
-------------------------------------------------------

The first model runs over mismatch samples read 48 to 73 dB of trimmed SNDR at tt,
with the ideal-NTF reference also low (68 dB in sample 1), against 81.5 dB without
mismatch. Each side of the model integrates its own charge, and with unequal units on
the two sides part of that charge is common mode. The model had no CMFB, so the
common mode of x1 and x2 grew every cycle until the tanh saturation bent the
differential signal. After each ph2 the model now takes the common mode out of both
pairs, as the switched-capacitor CMFB does. Sample 1 then read 81.4 dB
(``python3 -m mash.model`` on that sample's parameters). ``tests/test_agree.py`` holds
the case of units 1% large on one side and 1% small on the other over 2000 cycles.

5.2 OTA transfer not found in mismatch samples
----------------------------------------------

Three of eight samples at tt stopped in the parameter runs with no zero crossing in
the OTA's held DC sweep. In sample 5 the hold at the stepped point left the outputs
beyond their swing (section 4.7), and when held at the unstepped point late in the
ph2 of cycle 19 the output still moved over only 0.48 to 1.47 V of differential
voltage, because the held CMFB node sets the output common mode with a gain of
thousands and a mismatched OTA needs another held value than the clocked run gives.
The OTA transfer and the noise estimate are corner figures, so their decks now run
with the corner's devices and the mismatch switched off, while the capacitors, sum
weights and thresholds keep each sample's draws. The OTA decks hold the unstepped
point.

5.3 NTF gain of the trim fit wandering to a pin end
---------------------------------------------------

The in-band power hardly depends on the NTF gain (n0, n1 and n2 moved together as
1:2:1), because its leakage is shaped like the stage-2 error. A plain least-squares fit
moved it by 100 to 300 codes, and on one planted record it took n1 to -512, which
unbalanced n0 - n1 + n2 and read 76.4 dB against 82.2 dB with the exact trims. Each
trim now carries a prior of 64 codes rms, the fit stays within the pins by trying
every set of held trims, and the codes are picked among the floors and ceilings by the
same cost (``tests/test_trim.py``).

5.4 Model's OTA terms against the transistors
---------------------------------------------

On the same held samples, references and codes, the model's one-step fit shows leaks of
119.6 and 177.6 ppm a cycle at tt, against 97.3 and 184.8 ppm in the circuit (``mod``,
CI run of cb01ab3), and 129.3 against 91.0 ppm for integrator 1 at ss. The model's leak
is Cs/(A Ci) with the gain A from the held DC transfer at the common mode, so it puts
OTA 1's gain in the loop up to 30% low. Halving a gain in the model doubles its leak,
which ``model_steps`` catches at every corner.

The OTA's saturation cannot be seen in the ``mod`` record. x1 stays within 0.22 V a
side of VCM there, and halving vsat in the model moved its held-input gain by 0.003%
and its leak by 6 ppm, less than the circuit's own step noise (11 to 27 uV rms). The
tanh with vsat taken from the clip levels is therefore checked against the held
transfer of the same corner, with each output 0.4 V from its common mode. There the
transistors give 3590 at tt and the model 2745, 24% less, because the folded cascode
keeps its gain closer to the rails than a tanh does. The model errs on the side of less
gain, so its SNDR figures are not flattered, and ``model_transfer`` fails where the gain
or vsat is halved.
