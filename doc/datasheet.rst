.. ============================================================================
.. datasheet.rst   MASH 2-0 audio modulator datasheet
.. ============================================================================

====================================
MASH 2-0 Audio Modulator: Datasheet
====================================

1. Description
==============

The IP converts the microphone signal of a hearing aid. It is a switched-capacitor
MASH 2-0 delta-sigma modulator in SKY130, clocked at 512 kHz with an oversampling ratio
of 32 over an 8 kHz band, with a full scale of 1.2 V peak differential. It runs from
1.71 to 1.89 V between -20 and 85 C.

Stage 1 is the low-distortion second-order feedforward loop with unity signal transfer.
A passive capacitive sum (fsum) adds the input, x1 and x2 ahead of a 2-bit quantizer of
three StrongARM comparators (quant2). Its three 333 fF units per side both sample the
input and form the thermometer DAC, so one capacitor set sets the kT/C noise and the DAC
gain. The second integrator's output x2, a scaled copy of the stage-1 quantization error
delayed by two cycles, is converted by a 3-bit flash of seven comparators (flash3). The
logic (``rtl/mash_dsp.sv``) cancels the stage-1 error and leaves the flash error shaped
by (1 - z^-1)^2, with three trims for the analog NTF and two for the DAC levels.

::

   inp/inn -+-----------------------------------------------> fsum --> quant2 --v1[2:0]--+--> mash_dsp --> dout
            |                                                ^  ^                        |        ^
            +--> integ1 --x1--+--> integ2 --x2--+------------+  |                        |        |
                  ^           +-----------------+---------------+                        |        |
                  | DAC: the three sampling units  +--> flash3 --v2[6:0]-----------------+--------+
                  +--------------------------------------------------------------------+
   vrefp, vrefn --> ladder --taps--> quant2, flash3     clk --> clkgen     ibias --> bias

Each analog block is one SPICE subcircuit of kit devices in ``cells/``. integ1, the
first integrator with its OTA, switches and common-centroid capacitor array, is drawn
(``layout/integ1.py``) and simulated as extracted.

2. Pins
=======

The analog top level (``cells/mash.spice``) has the pins below.

.. list-table:: Pins of the modulator
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - inp, inn
     - input
     - Differential input, common mode 0.9 V, 1.2 V peak differential full scale
   * - vrefp, vrefn
     - input
     - References, 1.65 V and 0.15 V
   * - vcm, vcmi
     - input
     - Output common mode 0.90 V, OTA input common mode 0.60 V
   * - ibias
     - input
     - 5 uA sunk by the bench
   * - clk
     - input
     - 512 kHz clock, high for ph1
   * - rst
     - input
     - High shorts Ci1 and Ci2 and clears every comparator latch
   * - v1_0 to v1_2
     - output
     - Stage-1 thermometer code, v1_0 the lowest threshold
   * - v2_0 to v2_6
     - output
     - Stage-2 thermometer code, v2_0 the lowest threshold

The logic ``mash_dsp`` has the ports below.

.. list-table:: Ports of mash_dsp
   :header-rows: 1

   * - Port
     - Width
     - Description
   * - clk, rst_n
     - 1
     - 512 kHz; asynchronous active-low reset
   * - v1_t, v2_t
     - 3, 7
     - Thermometer codes from the modulator
   * - trim_n0, trim_n1, trim_n2
     - 10
     - Two's complement, LSB 2^-12
   * - trim_lo, trim_hi
     - 8
     - Two's complement, LSB 2^-14 of the DAC full scale
   * - test_mode
     - 1
     - 1 streams the raw codes {v1_t, v2_t} on dout[9:0]
   * - dout
     - 22
     - Two's complement, dout = 48 * 2^12 * Y

3. Operating conditions
=======================

The specification is held at the three corners below. Slow is taken at the cold end for
headroom and fast at the hot end. The OTA rows also run at the other temperature of
each corner.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.71 V
     - -20 C
     - high
   * - ff
     - fast
     - 1.89 V
     - 85 C
     - low

The bench supplies each reference and common mode through 20 ohm to 100 nF, drives the
clock through 200 ohm with 2 ns edges and each input through 500 ohm, and holds ``rst``
high for the first 8 cycles after the supply is up.

4. Specification
================

The table below gives every row of the specification and of the project, with the
source of each figure. It is written by ``scripts/readme_results.py`` from the same CI
run as the README's table.

.. results: written by scripts/readme_results.py

The figures below come from the CI run of `.ci/run` on 2026-12-21 at commit cb01ab3
(`signoff run signoff/mash.toml` and `signoff run signoff/integ1.toml`), with the three
rows of the routed logic from `make -j 2 bench BENCH=flow` on commit dd6d08f, because
the flow stopped in that CI run.

.. list-table:: Specification and project rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - Model: SNDR at -3 dBFS and 1 kHz after trim, worst corner and mismatch sample
     - at least 76
     - 80.148
     - dB
     - ff sample 6
     - model
     - met, integ1 extracted
   * - Model: SNDR with an ideal analog NTF less trimmed SNDR
     - at most 3
     - 0.71725
     - dB
     - ff sample 7
     - model
     - met, integ1 extracted
   * - Model: SNDR at -3 dBFS less SNDR at -1 dBFS, both after trim
     - at most 2
     - -0.43077
     - dB
     - ss sample 7
     - model
     - met, integ1 extracted
   * - Model: SNDR at -3 dBFS and 1 kHz after trim, typical, nominal capacitors
     - at least 80
     - 81.573
     - dB
     - tt
     - model
     - met, integ1 extracted (stretch)
   * - Model against transistors: rms of the second integrator's output, same samples
     - at most 5
     - 0.55968
     - %
     - ss
     - model against transistors, extracted integ1
     - met, integ1 extracted
   * - Transistors: second integrator's output against the ideal residue, rms, in stage-1 LSB
     - at most 4
     - 1.0777
     - % of LSB
     - tt
     - transistors, extracted integ1
     - met, integ1 extracted
   * - Transistors: SNDR of the combined output, 1024 coherent samples, typical
     - at least 70
     - 83.487
     - dB
     - tt
     - transistors, extracted integ1
     - met, integ1 extracted
   * - Transistors: power from supply, references and bias, ladder currents included
     - at most 160
     - 112.83
     - uW
     - tt
     - transistors, extracted integ1
     - met, integ1 extracted
   * - Transistors: both OTA output common modes within 50 mV of VCM after a supply ramp
     - at most 200
     - 27.711
     - us
     - ss
     - transistors, extracted integ1
     - met, integ1 extracted
   * - Transistors: OTA 1 loaded DC gain, each output 0.4 V from its common mode
     - at least 60
     - 68.071
     - dB
     - ss temp=85
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 1 differential-loop phase margin, integrating phase
     - at least 55
     - 80.792
     - deg
     - ff temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 1 common-mode-loop phase margin
     - at least 55
     - 95.754
     - deg
     - ss temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 2 loaded DC gain, each output 0.4 V from its common mode
     - at least 60
     - 68.105
     - dB
     - ss temp=85
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 2 differential-loop phase margin, integrating phase
     - at least 55
     - 86.358
     - deg
     - ff temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 2 common-mode-loop phase margin
     - at least 55
     - 85.326
     - deg
     - ss temp=-20
     - transistors, schematic
     - met on the schematic
   * - Estimate from the OTAs' .noise and kT/C: input-referred noise, 20 Hz to 8 kHz, 85 C
     - at most 40
     - 37.318
     - uVrms
     - ff temp=85
     - transistors, extracted integ1
     - met, integ1 extracted
   * - Logic: mismatches of the self-checking bench around the model
     - at most 0
     - 0
     -  
     - tt
     - RTL in Icarus
     - met
   * - Logic: outputs unknown after reset, Icarus
     - at most 0
     - 0
     -  
     - tt
     - RTL in Icarus
     - met
   * - Logic: worst setup slack of the routed block, slow and fast corners, 5% derate
     - at least 0
     - 776.22
     - ns
     - tt
     - routed layout, OpenROAD
     - met
   * - Logic: worst hold slack of the routed block, slow and fast corners, 5% derate
     - at least 0
     - 0.15
     - ns
     - tt
     - routed layout, OpenROAD
     - met
   * - Logic: routing, DRC and antenna violations of the routed block
     - at most 0
     - 0
     -  
     - tt
     - routed layout, OpenROAD
     - met
   * - Model: trims that the fit holds at a pin end, typical, nominal capacitors
     - at most 0
     - 0
     -  
     - tt
     - model
     - met, integ1 extracted
   * - Model against transistors: leak of each integrator's step, same held samples, largest difference
     - at most 60
     - 42.12
     - %
     - ss
     - model against transistors, extracted integ1
     - met, integ1 extracted
   * - Model against transistors: OTA gain with each output 0.4 V from its common mode, against the held transfer
     - at most 40
     - 25.855
     - %
     - ss
     - model against transistors, extracted integ1
     - met, integ1 extracted
   * - Transistors: SNDR of integ1's held input samples, -1 dBFS at 6 kHz
     - at least 95
     - 96.851
     - dB
     - ss
     - transistors, extracted integ1
     - met, integ1 extracted
   * - Transistors: largest distance of an OTA output from VCM after reset, -1 dBFS at 6 kHz
     - at most 0.4
     - 0.66778
     - V
     - ff
     - transistors, extracted integ1
     - missed, integ1 extracted
   * - Transistors: OTA 1 differential-loop phase margin, sampling phase
     - at least 55
     - 78.538
     - deg
     - ff temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 1 common-mode-loop phase margin, sampling phase
     - at least 55
     - 100.03
     - deg
     - tt temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 2 differential-loop phase margin, sampling phase
     - at least 55
     - 86.303
     - deg
     - ff temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: OTA 2 common-mode-loop phase margin, sampling phase
     - at least 55
     - 89.065
     - deg
     - ss temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: held output common mode of OTA 1 against its clocked value
     - at most 10
     - 1.5421
     - mV
     - ss temp=-20
     - transistors, schematic
     - met on the schematic
   * - Transistors: held output common mode of OTA 2 against its clocked value
     - at most 10
     - 6.9843
     - mV
     - ff temp=85
     - transistors, schematic
     - met on the schematic
   * - Transistors: comparator input-referred offset, one sigma
     - at most 3
     - 2.1583
     - mV
     - tt, sigma of 8 samples
     - transistors, schematic
     - met on the schematic
   * - Transistors: stage-1 comparator thresholds against +-2/3 of the DAC range
     - at most 10
     - 0.085417
     - %
     - ff
     - transistors, schematic
     - met on the schematic
   * - Transistors: worst stage-2 comparator threshold error, at most a quarter of LSB2
     - at most 17.6
     - 0.10529
     - mV
     - ff
     - transistors, schematic
     - met on the schematic
   * - Transistors: bias current into OTA 1
     - at least 1.9, at most 2.1
     - 2.0208
     - uA
     - ff
     - transistors, schematic
     - met on the schematic
   * - Transistors: bias current into OTA 2
     - at least 1.9, at most 2.1
     - 2.0208
     - uA
     - ff
     - transistors, schematic
     - met on the schematic
   * - Transistors: gap between ph1 and ph2
     - at least 5
     - 6.616
     - ns
     - ff
     - transistors, schematic
     - met on the schematic
   * - Transistors: fall of ph1e ahead of ph1
     - at least 3
     - 4.816
     - ns
     - ff
     - transistors, schematic
     - met on the schematic
   * - Transistors: fall of ph2e ahead of ph2
     - at least 3
     - 4.718
     - ns
     - ff
     - transistors, schematic
     - met on the schematic
   * - Transistors: weight of x1 in the feedforward sum, against the input's
     - at least 3.88, at most 4.12
     - 4.0083
     -  
     - ss
     - transistors, schematic
     - met on the schematic
   * - Transistors: weight of x2 in the feedforward sum, against the input's
     - at least 2.587, at most 2.747
     - 2.669
     -  
     - ss
     - transistors, schematic
     - met on the schematic
   * - Extracted integ1: OTA 1 loaded DC gain, each output 0.4 V from its common mode
     - at least 60
     - 67.213
     - dB
     - ss temp=85
     - transistors, extracted integ1
     - met

.. end of results

The model rows take their parameters from block runs of the same corner and mismatch
sample: one static run of the whole netlist gives every capacitor value, the fsum
weights at 100 kHz and each comparator's threshold (the balance of its preamplifier
plus its latch pair's threshold difference over the preamplifier's gain), one held DC
sweep of each OTA in its integrator network gives the centre gain and the clip level
of the tanh, and the noise bench's estimate sets the model's input noise. The OTA and
noise runs take the corner's devices without mismatch (design notes, section 5.2).

The residue row is read on the ``mod`` record, a -3 dBFS tone at 2.5 kHz over 160
cycles, of which the first 12 (the 8 of reset among them) are dropped and the next 144
scored: x2 at each ph1e fall is compared, as an rms over those cycles, with lossless
integrators that start from the circuit's own x1 and x2 and are fed by the voltage held
on integ1's sampling units at that fall and by each stage-1 code times vrefp - vrefn read
at the modulator's pins at the end of that cycle's ph2, with one input offset fitted by
least squares. A rebuild from the sources' nominal 1.5 V in place of the pins' reference
reads more, since the ladder's current lowers the reference across the sources' 20 ohm,
and so does a longer record, since an offset at integrator 2's input leaves a ramp in
x2 that one input offset cannot absorb: at tt the run named above read 0.043% over the
first 48 scored cycles against 1.078% over all 144 (transistors, extracted integ1).

5. Timing
=========

ph1 follows CLK high and samples the input; ph2 follows CLK low and integrates. ph1e
falls at least 3 ns before ph1, and ph2e at least 3 ns before ph2, so that the top
plates open first in both phases. The comparators decide at the rise of ``lat``, which
follows the fall of ph1e, and their SR latches hold the codes until the next decision.
The logic samples v1 and v2 on the rising edge of CLK.

.. list-table:: Timing
   :header-rows: 1

   * - Quantity
     - Value
   * - Clock period
     - 1953.125 ns
   * - ph1 to ph2 gap
     - 5 ns or more (transistor row)
   * - ph1e and ph2e lead
     - 3 ns or more (transistor rows)
   * - Code to dout latency of mash_dsp
     - One cycle: a code sampled at one rising edge of CLK reaches dout at the next

6. Trim procedure
=================

Each die is trimmed once. A -3 dBFS tone at 1 kHz is applied with ``test_mode`` high
and at least 4096 words of dout are captured, one signed decimal word a line. The
command below fits the five trims by least squares, so that the in-band power of the
output other than the tone is least, and prints the codes for the trim pins.

::

   python3 -m mash.trim CAPTURE

The fit works on windowed spectra from 20 Hz to 8 kHz, carries a prior of 64 codes
rms on each trim, because the NTF gain (n0, n1 and n2 moved as 1:2:1) is only weakly
seen in band, and keeps every code within its pin. A capture that is short, garbled,
in normal mode or not made of thermometer codes is refused.

7. Test mode
============

With ``test_mode`` high, dout[9:0] carries {v1_t, v2_t} of one sampled cycle with the
same latency as the normal output, and dout[21:10] is 0. The trims do not act in test
mode.

8. Layout of integ1
===================

integ1 is drawn by ``layout/integ1.py`` with ``klayout.db``. OTA 1 sits in the centre
with its input pair interdigitated. On each side a five-by-five array holds the three
sampling units in its middle column and the six units of Ci1 in the columns beside it,
inside a ring of dummies, and the n half mirrors the p half about the centre line. Its DRC (KLayout and Magic) and LVS are clean in
``signoff/integ1.toml``, and every bench that holds integ1 simulates the extracted
netlist (capacitance only). The picture is made by ``make plots``.

.. image:: integ1_layout.png
   :width: 600

9. Plots
========

The plots below were made by ``scripts/datasheet_plots.py`` from the run folders of the
CI run named in section 4 (``make plots`` runs it on the last local sign-off run). The
first is the trimmed -3 dBFS record of the model run with the lowest SNDR, the second
reruns the model on the typical run's parameters and trims at each input level, and the
third is the combined output of ``conv`` on transistors.

.. image:: model_spectrum.png
   :width: 600

.. image:: model_sndr_level.png
   :width: 600

.. image:: conv_spectrum.png
   :width: 600

10. Open items
==============

Every row that is not met is listed in ``signoff/pending`` with its best figure and
reason, and CI prints that list. The open items at the run of section 4 are given below.

.. list-table:: Open items
   :header-rows: 1

   * - Item
     - Figure
     - State
   * - OTA output excursion after reset at -1 dBFS (project row, 0.4 V)
     - 0.62 to 0.67 V, extracted integ1
     - The DAC step kicks x1 at each ph2 start. A fix meets the row on the
       schematic and is not drawn yet
   * - The same row at the eight crossed corners
     - 0.55 to 0.73 V
     - As above
   * - Residue over four mismatch samples (``make mismatch``)
     - 1.54 to 10.22% of an LSB (4% allowed)
     - OTA 2's input offset, which a rebuild with one fitted offset cannot follow
   * - Each NTF trim within one code of the planted answer (trim test)
     - 31 to 125 codes off
     - The NTF gain is hardly seen in band; the fitted codes lose at most 0.1 dB

The flow's violation count holds the router's DRC count, antenna violations and
unrouted nets. The routed GDS of the logic was not run through the kit's own DRC deck or
through LVS.
