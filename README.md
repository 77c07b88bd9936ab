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
The table below is copied from `spec/table.md` of the CI run of `signoff run
signoff/mash.toml` on 2026-12-19. Every figure comes from the schematic netlists (no
block is drawn yet), and a row's Where column names the corner and conditions of its
worst value. Rows that are not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model: SNDR at -3 dBFS and 1 kHz after trim, worst corner and mismatch sample | at least 76 |  | dB |  |  |  | not measured |
| Model: SNDR with an ideal analog NTF less trimmed SNDR | at most 3 |  | dB |  |  |  | not measured |
| Model: SNDR at -3 dBFS less SNDR at -1 dBFS, both after trim | at most 2 |  | dB |  |  |  | not measured |
| Model: SNDR at -3 dBFS and 1 kHz after trim, typical, nominal capacitors | at least 80 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors: rms of the second integrator's output, same samples | at most 5 |  | % |  |  |  | not measured |
| Transistors: second integrator's output against the ideal residue, rms, in stage-1 LSB | at most 4 | 5.8976 | % of LSB | ff | 3.6946 | 5.8976 | missed on the schematic |
| Transistors: SNDR of the combined output, 1024 coherent samples, typical | at least 70 | 73.918 | dB | tt | 73.918 | 73.918 | met on the schematic |
| Transistors: power from supply, references and bias, ladder currents included | at most 160 | 89.815 | uW | tt | 89.815 | 89.815 | met on the schematic |
| Transistors: both OTA output common modes within 50 mV of VCM after a supply ramp | at most 200 | 312.5 | us | tt | 311.87 | 312.5 | missed on the schematic |
| Transistors: OTA 1 loaded DC gain, each output 0.4 V from its common mode | at least 60 | 68.128 | dB | ss temp=85 | 68.128 | 71.047 | met on the schematic |
| Transistors: OTA 1 differential-loop phase margin, integrating phase | at least 55 | 82.853 | deg | ff temp=-20 | 82.853 | 84.811 | met on the schematic |
| Transistors: OTA 1 common-mode-loop phase margin | at least 55 | 95.957 | deg | ss temp=-20 | 95.957 | 99.444 | met on the schematic |
| Transistors: OTA 2 loaded DC gain, each output 0.4 V from its common mode | at least 60 | 68.129 | dB | ss temp=85 | 68.129 | 71.052 | met on the schematic |
| Transistors: OTA 2 differential-loop phase margin, integrating phase | at least 55 | 85.002 | deg | ff temp=-20 | 85.002 | 86.368 | met on the schematic |
| Transistors: OTA 2 common-mode-loop phase margin | at least 55 | 85.791 | deg | ss temp=-20 | 85.791 | 88.358 | met on the schematic |
| Estimate from the OTAs' .noise and kT/C: input-referred noise, 20 Hz to 8 kHz, 85 C | at most 40 | 87.934 | uVrms | ff temp=85 | 75.441 | 87.934 | missed on the schematic |
| Logic: mismatches of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Logic: outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Logic: worst setup slack of the routed block, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic: worst hold slack of the routed block, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic: routing, DRC and antenna violations of the routed block | at most 0 |  |  |  |  |  | not measured |
| Transistors: SNDR of integ1's held input samples, -1 dBFS at 6 kHz | at least 95 | 57.154 | dB | ff | 57.154 | 66.888 | missed on the schematic |
| Transistors: OTA 1 differential-loop phase margin, sampling phase | at least 55 | 74.447 | deg | ss temp=-20 | 74.447 | 78.456 | met on the schematic |
| Transistors: OTA 1 common-mode-loop phase margin, sampling phase | at least 55 | 96.607 | deg | ss temp=-20 | 96.607 | 104.68 | met on the schematic |
| Transistors: OTA 2 differential-loop phase margin, sampling phase | at least 55 | 82.478 | deg | ff temp=-20 | 82.478 | 88.218 | met on the schematic |
| Transistors: OTA 2 common-mode-loop phase margin, sampling phase | at least 55 | 83.594 | deg | ss temp=-20 | 83.594 | 89.097 | met on the schematic |
| Transistors: held output common mode of OTA 1 against its clocked value | at most 10 | 2.2602 | mV | ff temp=85 | 0.42721 | 2.2602 | met on the schematic |
| Transistors: held output common mode of OTA 2 against its clocked value | at most 10 | 3.5689 | mV | ff temp=85 | 0.70732 | 3.5689 | met on the schematic |
| Transistors: comparator input-referred offset, one sigma | at most 3 | 5.1975 | mV | tt, sigma of 8 samples | 5.1975 | 5.1975 | missed on the schematic |
| Transistors: stage-1 comparator thresholds against +-2/3 of the DAC range | at most 10 | 1.6646 | % | ff | 1.0354 | 1.6646 | met on the schematic |
| Transistors: worst stage-2 comparator threshold error, at most a quarter of LSB2 | at most 17.6 | 13.554 | mV | ss | 10.689 | 13.554 | met on the schematic |
| Transistors: bias current into OTA 1 | at least 1.9, at most 2.1 | 2.0208 | uA | ff | 2.0049 | 2.0208 | met on the schematic |
| Transistors: bias current into OTA 2 | at least 1.9, at most 2.1 | 2.0208 | uA | ff | 2.0049 | 2.0208 | met on the schematic |
| Transistors: gap between ph1 and ph2 | at least 5 | 5.01 | ns | ff | 5.01 | 8.692 | met on the schematic |
| Transistors: fall of ph1e ahead of ph1 | at least 3 | 4.731 | ns | ff | 4.731 | 12.446 | met on the schematic |
| Transistors: fall of ph2e ahead of ph2 | at least 3 | 4.637 | ns | ff | 4.637 | 12.274 | met on the schematic |
| Transistors: weight of x1 in the feedforward sum, against the input's | at least 3.88, at most 4.12 | 4.0676 |  | ff | 3.9479 | 4.0676 | met on the schematic |
| Transistors: weight of x2 in the feedforward sum, against the input's | at least 2.587, at most 2.747 | 2.7004 |  | ff | 2.6385 | 2.7004 | met on the schematic |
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

## 3. Tools

The project needs `signoff`, the sign-off command of this machine, together with
ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 PDK
under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. The last line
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
| `mash/` | Measurement code (SNDR, MASH combination, residue rebuild, power, noise) |
| `tests/` | Unit tests of the measurement code, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `sweeps/` | Configurations of the crossed-corner and mismatch sweeps |
| `doc/` | Design review, design notes, corner records, performance records and the layout plot |
