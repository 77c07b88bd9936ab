.. ============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ============================================================================

=================================
MASH 2-0 Modulator: Design Notes
=================================

Each failure below was met in simulation of the schematic netlists while the blocks
were designed, and every figure in this note comes from the schematic. The OTA figures
come from the ``ota1`` and ``ota2`` benches and from ``.noise`` decks of the OTA alone,
the comparator figures from ``comp``, ``thresholds`` and the whole-circuit ``mod`` bench,
and the sum and clock figures from ``fsum`` and ``clkgen``, each run with ``signoff
sim`` at the corner named. The cause and the fix are given for each failure.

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
ordered codes and 3.7% at tt, at the cost of 5.2 mV of offset sigma, so the offset row
stays open until the comparators get an isolated input stage.

2.4 Offset from the latch load
------------------------------

In the first SR latch the two StrongARM outputs saw loads that depended on the state
the latch held, which gave 5 mV of systematic offset in the ``comp`` bench. Each output
now drives one identical buffer gate whatever the latch holds.

2.5 Output common modes away from VCM in the whole circuit
----------------------------------------------------------

In the OTA benches the output common modes settle within 1 mV of 0.9 V, but in the
whole circuit x1 sits 60 to 120 mV and x2 150 to 270 mV above it, and both move at
each comparator decision. The startup row reads the full record length for this
reason. The cause has not been isolated yet. The comparators' channel charge on x2
and the sum node, and the switched load of ``fsum`` and ``integ2``, are the
candidates.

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
