# MASH 2-0 Audio Modulator

A switched-capacitor MASH 2-0 delta-sigma modulator in SKY130 for the microphone
channel of a hearing aid. It is clocked at 512 kHz with an oversampling ratio of 32 over
an 8 kHz band and runs from 1.71 to 1.89 V. The full scale is 1.2 V peak differential.

Stage 1 is a second-order feedforward loop with unity signal transfer, a 4-level
quantizer and a three-unit capacitor DAC that shares its units with the input sampling.
Its second integrator's output, a scaled copy of the stage-1 quantization error, is
converted by a 3-bit flash. The digital combination cancels the stage-1 error and
leaves the flash error shaped by (1 - z^-1)^2.

```
inp/inn ─┬──────────────────────────────────────────────► fsum ──► quant2 ──v1[2:0]──┬──► combination ──► dout
         │                                                ▲  ▲                        │          ▲
         └──► integ1 ──x1──┬──► integ2 ──x2──┬────────────┘  │                        │          │
               ▲           └─────────────────┼───────────────┘                        │          │
               │ DAC: the three sampling units└──► flash3 ──v2[6:0]────────────────────┼──────────┘
               └───────────────────────────────────────────────────────────────────────┘
vrefp, vrefn ──► ladder ──taps──► quant2, flash3      clk ──► clkgen      ibias ──► bias
```

## 1. Results

<!-- results: written by scripts/readme_results.py -->
The table below is copied from the `spec/table.md` files of the CI run of `.ci/run` on
2026-12-21 at commit cb01ab3 (`signoff run signoff/mash.toml` and `signoff run
signoff/integ1.toml`), with the three rows of the routed logic from `make -j 2 bench
BENCH=flow` on commit dd6d08f, because the flow stopped in that CI run. The benches that
hold integ1 (sampling, mod, conv, startup, swing, noise, the model's parameter runs and
the integ1 gain bench) simulate its netlist extracted from the drawn layout, with every
other block on its schematic, and the other benches simulate schematics only. A row's
Where column names the corner and conditions of its worst value, and its Status says
which block was extracted, or "on the schematic" where every block of the bench was
simulated from its schematic. Rows that are not met are listed, with their reasons, in
`signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model: SNDR at -3 dBFS and 1 kHz after trim, worst corner and mismatch sample | at least 76 | 80.148 | dB | ff sample 6 | 80.148 | 82.097 | met, integ1 extracted |
| Model: SNDR with an ideal analog NTF less trimmed SNDR | at most 3 | 0.71725 | dB | ff sample 7 | -0.6656 | 0.71725 | met, integ1 extracted |
| Model: SNDR at -3 dBFS less SNDR at -1 dBFS, both after trim | at most 2 | -0.43077 | dB | ss sample 7 | -2.0425 | -0.43077 | met, integ1 extracted |
| Model: SNDR at -3 dBFS and 1 kHz after trim, typical, nominal capacitors | at least 80 | 81.573 | dB | tt | 81.573 | 81.573 | met, integ1 extracted (stretch) |
| Model against transistors: rms of the second integrator's output, same samples | at most 5 | 0.55968 | % | ss | 0.040046 | 0.55968 | met, integ1 extracted |
| Transistors: second integrator's output against the ideal residue, rms, in stage-1 LSB | at most 4 | 1.0777 | % of LSB | tt | 0.35302 | 1.0777 | met, integ1 extracted |
| Transistors: SNDR of the combined output, 1024 coherent samples, typical | at least 70 | 83.487 | dB | tt | 83.487 | 83.487 | met, integ1 extracted |
| Transistors: power from supply, references and bias, ladder currents included | at most 160 | 112.83 | uW | tt | 112.83 | 112.83 | met, integ1 extracted |
| Transistors: both OTA output common modes within 50 mV of VCM after a supply ramp | at most 200 | 27.711 | us | ss | 19.877 | 27.711 | met, integ1 extracted |
| Transistors: OTA 1 loaded DC gain, each output 0.4 V from its common mode | at least 60 | 68.071 | dB | ss temp=85 | 68.071 | 71.067 | met on the schematic |
| Transistors: OTA 1 differential-loop phase margin, integrating phase | at least 55 | 80.792 | deg | ff temp=-20 | 80.792 | 84.303 | met on the schematic |
| Transistors: OTA 1 common-mode-loop phase margin | at least 55 | 95.754 | deg | ss temp=-20 | 95.754 | 99.283 | met on the schematic |
| Transistors: OTA 2 loaded DC gain, each output 0.4 V from its common mode | at least 60 | 68.105 | dB | ss temp=85 | 68.105 | 71.07 | met on the schematic |
| Transistors: OTA 2 differential-loop phase margin, integrating phase | at least 55 | 86.358 | deg | ff temp=-20 | 86.358 | 87.413 | met on the schematic |
| Transistors: OTA 2 common-mode-loop phase margin | at least 55 | 85.326 | deg | ss temp=-20 | 85.326 | 88.448 | met on the schematic |
| Estimate from the OTAs' .noise and kT/C: input-referred noise, 20 Hz to 8 kHz, 85 C | at most 40 | 37.318 | uVrms | ff temp=85 | 32.847 | 37.318 | met, integ1 extracted |
| Logic: mismatches of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic: outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic: worst setup slack of the routed block, slow and fast corners, 5% derate | at least 0 | 776.22 | ns | tt | 776.22 | 776.22 | met |
| Logic: worst hold slack of the routed block, slow and fast corners, 5% derate | at least 0 | 0.15 | ns | tt | 0.15 | 0.15 | met |
| Logic: routing, DRC and antenna violations of the routed block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Model: trims that the fit holds at a pin end, typical, nominal capacitors | at most 0 | 0 |  | tt | 0 | 0 | met, integ1 extracted |
| Model against transistors: leak of each integrator's step, same held samples, largest difference | at most 60 | 42.12 | % | ss | 16.536 | 42.12 | met, integ1 extracted |
| Model against transistors: OTA gain with each output 0.4 V from its common mode, against the held transfer | at most 40 | 25.855 | % | ss | 19.949 | 25.855 | met, integ1 extracted |
| Transistors: SNDR of integ1's held input samples, -1 dBFS at 6 kHz | at least 95 | 96.851 | dB | ss | 96.851 | 105.14 | met, integ1 extracted |
| Transistors: largest distance of an OTA output from VCM after reset, -1 dBFS at 6 kHz | at most 0.4 | 0.66778 | V | ff | 0.61826 | 0.66778 | missed, integ1 extracted |
| Transistors: OTA 1 differential-loop phase margin, sampling phase | at least 55 | 78.538 | deg | ff temp=-20 | 78.538 | 91.192 | met on the schematic |
| Transistors: OTA 1 common-mode-loop phase margin, sampling phase | at least 55 | 100.03 | deg | tt temp=-20 | 100.03 | 106.51 | met on the schematic |
| Transistors: OTA 2 differential-loop phase margin, sampling phase | at least 55 | 86.303 | deg | ff temp=-20 | 86.303 | 91.18 | met on the schematic |
| Transistors: OTA 2 common-mode-loop phase margin, sampling phase | at least 55 | 89.065 | deg | ss temp=-20 | 89.065 | 93.41 | met on the schematic |
| Transistors: held output common mode of OTA 1 against its clocked value | at most 10 | 1.5421 | mV | ss temp=-20 | 0.39999 | 1.5421 | met on the schematic |
| Transistors: held output common mode of OTA 2 against its clocked value | at most 10 | 6.9843 | mV | ff temp=85 | 2.0796 | 6.9843 | met on the schematic |
| Transistors: comparator input-referred offset, one sigma | at most 3 | 2.1583 | mV | tt, sigma of 8 samples | 2.1583 | 2.1583 | met on the schematic |
| Transistors: stage-1 comparator thresholds against +-2/3 of the DAC range | at most 10 | 0.085417 | % | ff | 0.039583 | 0.085417 | met on the schematic |
| Transistors: worst stage-2 comparator threshold error, at most a quarter of LSB2 | at most 17.6 | 0.10529 | mV | ff | 0.050354 | 0.10529 | met on the schematic |
| Transistors: bias current into OTA 1 | at least 1.9, at most 2.1 | 2.0208 | uA | ff | 2.0049 | 2.0208 | met on the schematic |
| Transistors: bias current into OTA 2 | at least 1.9, at most 2.1 | 2.0208 | uA | ff | 2.0049 | 2.0208 | met on the schematic |
| Transistors: gap between ph1 and ph2 | at least 5 | 6.616 | ns | ff | 6.616 | 11.367 | met on the schematic |
| Transistors: fall of ph1e ahead of ph1 | at least 3 | 4.816 | ns | ff | 4.816 | 12.563 | met on the schematic |
| Transistors: fall of ph2e ahead of ph2 | at least 3 | 4.718 | ns | ff | 4.718 | 12.377 | met on the schematic |
| Transistors: weight of x1 in the feedforward sum, against the input's | at least 3.88, at most 4.12 | 4.0083 |  | ss | 4.0073 | 4.0083 | met on the schematic |
| Transistors: weight of x2 in the feedforward sum, against the input's | at least 2.587, at most 2.747 | 2.669 |  | ss | 2.6687 | 2.669 | met on the schematic |
| Extracted integ1: OTA 1 loaded DC gain, each output 0.4 V from its common mode | at least 60 | 67.213 | dB | ss temp=85 | 67.213 | 71.22 | met |
<!-- end of results -->

## 2. Use

Two commands serve day to day. The first draws integ1 and runs the whole circuit on
transistors at the typical corner on its default stimulus (a -3 dBFS tone at 1.5 kHz)
and prints its SNDR. The second installs the Python packages of `requirements.txt`,
draws integ1, runs the unit tests of the measurement code and then `signoff run`,
whole, on every configuration in `signoff/`.

```
make sim
make check
```

The targets below are for design work and for the records that are too long for CI.
Their results are written into `doc/`.

| Target | What it runs |
|---|---|
| `make bench BENCH=ota1 CORNER=ss` | One bench at one corner |
| `make layout` | `layout/integ1.py`, which writes `build/layout/integ1.gds` |
| `make crossed` | Each block's shortest bench at the crossed corners of `sweeps/corners.toml` |
| `make mismatch` | The residue of the whole circuit over four mismatch samples at typical |
| `make noise-check CORNER=tt` | The seeded-transient check of the noise estimate's referral, at 85 C |
| `make model-record ARGS="+dbfs=-1"` | One record of the real-number model through the logic, nominal values unless `+params=FILE` |
| `make plots` | The datasheet's plots from the last `signoff run signoff/mash.toml` |

A die is trimmed from a test-mode capture of a -3 dBFS tone with
`python3 -m mash.trim CAPTURE`, which prints the five trim codes (datasheet, section 6).

## 3. Tools

The project needs `signoff`, the sign-off command of this machine, together with
ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog,
Verilator 5 with a C++ compiler (the model's records), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (matplotlib only for
`make plots`). The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, each row with its
reason and best figure.

## 4. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, kit devices only |
| `layout/` | The drawing script of integ1 |
| `benches/` | ngspice testbenches, one for each row of the specification |
| `model/` | Real-number SystemVerilog model of the modulator and its benches |
| `rtl/` | `mash_dsp.sv`, the logic that combines the two stages' codes |
| `tb/` | Self-checking bench and reset test of the logic |
| `flow/` | The logic's OpenROAD flow script and its settings |
| `mash/` | Measurement code (SNDR, MASH combination, residue rebuild, power, noise), model parameters, agreement and trim fit |
| `scripts/` | Results table, datasheet plots and the layout picture |
| `tests/` | Unit tests of the measurement code, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `sweeps/` | Configurations of the crossed-corner and mismatch sweeps |
| `doc/` | Datasheet, design review, design notes, corner records, performance records and plots |
