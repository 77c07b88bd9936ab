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
<!-- end of results -->

## 2. Use

Two commands serve day to day. The first runs the whole circuit on transistors at the
typical corner on its default stimulus (a -3 dBFS tone at 1.5 kHz) and prints its SNDR.
The second runs the unit tests of the measurement code and then `signoff run`, whole,
on every configuration in `signoff/`.

```
make sim
make check
```

`make bench BENCH=ota1 CORNER=ss` runs one bench at one corner.

## 3. Tools

The project needs `signoff`, the sign-off command of this machine, together with
ngspice and the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, each row with its reason and best figure.

## 4. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, kit devices only |
| `benches/` | ngspice testbenches, one for each row of the specification |
| `mash/` | Measurement code (SNDR, MASH combination, residue rebuild, power, noise) |
| `tests/` | Unit tests of the measurement code, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and performance records |
