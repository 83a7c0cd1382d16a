# duiquant

duiquant is a second-order continuous-time delta-sigma modulator for the battery
telemetry channel of a power-management chip, on SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 85 C). It converts a 4 kHz band at a 1.024 MHz clock (OSR 128) with a
full scale of ±1.2 V differential, set by a 1.2 V reference pin, and aims at
74 dB SNDR within 160 uW.

The loop is a chain of two active-RC integrators with distributed feedback
(CIFB), built from res_high_po resistors, MIM capacitors and two-stage Miller
amplifiers. A StrongARM comparator decides on the rising clock edge, and a
retiming latch clocked from an inverter delay chain takes the decision about
15 ns later. The resistor DAC therefore switches on an edge that does not depend
on how long the comparator took to regenerate.

```
 INP ─R1─┬──────────┐         ┌─R2─┬──────────┐         ┌────────────── quantizer ───────────────┐
 INN ─R1─┤ ota1 + C1├── x1 ───┤    │ ota2 + C2├── x2 ───┤ StrongARM ─► retiming latch ─► q, qb   ├──┐
         │          │         │    │          │         │ CLK ─► buffer ─► delay chain ─┘        │  │
 dp/dn ─Rd1─────────┘  dp/dn ─Rd2──┘          │         └────────────────────────────────────────┘  │
    ▲                                                                                               │
    └────────────────── dac_driver (inverters on VREF, 0 V or 1.2 V), DOUT buffer ◄─────────────────┘
```

## 1. Pins

The block has the pins listed below. Clock, reference and input come from the
system, each through its own source impedance.

| Pin  | Direction | Description                                           |
|------|-----------|-------------------------------------------------------|
| VDD  | supply    | 1.8 V (1.62 to 1.98 V)                                |
| VSS  | ground    | substrate and ground                                  |
| VREF | supply    | 1.2 V DAC reference, the DAC's only supply            |
| CLK  | input     | 1.024 MHz, 1.8 V CMOS, 50% duty                       |
| INP  | input     | positive input, common mode 0.9 V                     |
| INN  | input     | negative input, common mode 0.9 V                     |
| DOUT | output    | bitstream, 1.8 V CMOS, 1 means the DAC feeds back +FS |

## 2. Results

The figures below are those of the CI run of 2026-12-23 on commit c530990
(`bash .ci/run` on a fresh clone with an empty HOME, 25 min 29 s), from the
`spec/table.md` files that `signoff run signoff/duiquant.toml` and
`signoff run signoff/quantizer.toml` left in `build/signoff/`. Both runs ended
SIGNOFF PASS, with every planted fault caught and nothing on the pending list.
The quantizer core is drawn, and every bench that holds it simulates its
extracted netlist (capacitance only). The other blocks are schematics with
junction areas and estimated wire loads, so signoff marks every row of
`signoff/duiquant.toml` "on the schematic". The Status column below is
signoff's, except that a row whose bench holds the extracted quantizer says
so, the model rows say that their parameters come from transistor block runs
at the same corner, and the edge-spread row takes its status from
`signoff/quantizer.toml`, which judges the extracted core alone. Every limit
is the specification's except the last row's, a power budget of the
project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Retiming latch output edge spread, overdrive 2 to 300 mV past the trip point, both signs (extracted) | at most 100 | 13 | ps | ss | 2 | 13 | met, extracted quantizer |
| Comparator input offset, untrimmed, standard deviation over mismatch (reported) | no limit | 6.0332 | mV | tt, sigma of 16 samples | 6.0332 | 6.0332 | measured, extracted quantizer (stretch) |
| First amplifier DC gain in its integrator network (schematic) | at least 60 | 68.657 | dB | ss temp=-40 | 68.657 | 71.198 | met on the schematic |
| First amplifier gain-bandwidth in its integrator network (schematic) | at least 3 | 5.0396 | MHz | ss temp=-40 | 5.0396 | 9.625 | met on the schematic |
| First integrator differential loop phase margin (schematic) | at least 50 | 80.38 | deg | ss temp=-40 | 80.38 | 89.041 | met on the schematic |
| First amplifier, lower phase margin of its two common-mode loops (schematic) | at least 45 | 85.701 | deg | ss temp=-40 | 85.701 | 94.24 | met on the schematic |
| Second integrator differential loop phase margin (schematic) | at least 45 | 90.626 | deg | ff temp=-40 | 90.626 | 99.584 | met on the schematic |
| Second amplifier, lower phase margin of its two common-mode loops (schematic) | at least 45 | 69.979 | deg | ff temp=85 | 69.979 | 83.284 | met on the schematic |
| First integrator with its resistors, input-referred noise 1 Hz to 4 kHz, estimated from .noise (schematic) | at most 25 | 23.338 | uV | ss temp=85 | 20.972 | 23.338 | met on the schematic |
| Bias settling after a 100 us supply ramp from 0 V (schematic) | at most 20 | 0.75 | us | ss temp=-40 | 0.07 | 0.75 | met on the schematic |
| Bitstream mean against a quarter-scale DC input, typical corner over mismatch (transistors) | at most 1 | 0.16971 | %FS | tt sample 2 | 0.034209 | 0.16971 | met, transistors with the extracted quantizer |
| Bitstream mean against a quarter-scale DC input (transistors) | at most 2 | 0.015986 | %FS | tt | 0.008039 | 0.015986 | met, transistors with the extracted quantizer |
| Supply power with reference current, typical (transistors) | at most 160 | 42.435 | uW | tt | 42.435 | 42.435 | met, transistors with the extracted quantizer |
| Supply power with reference current, typical, stretch goal (transistors) | at most 100 | 42.435 | uW | tt | 42.435 | 42.435 | met, transistors with the extracted quantizer (stretch) |
| SNDR at -6 dBFS and 1 kHz in 4 kHz (model) | at least 74 | 80.309 | dB | ss temp=85 | 80.309 | 81.622 | met, model from transistor block runs |
| Model against transistors, bitstream mean for a quarter-scale DC input (model and transistors) | at most 1 | 0.022411 | %FS | tt | 0.017071 | 0.022411 | met, model from transistor block runs |
| Dynamic range in 4 kHz, stretch goal (model) | at least 82 | 85.569 | dB | ss | 85.569 | 86.156 | met, model from transistor block runs (stretch) |
| Supply power with reference current, typical, low-power budget (transistors) | at most 45 | 42.435 | uW | tt | 42.435 | 42.435 | met, transistors with the extracted quantizer |

The model's figures come from the model bench, which at each corner runs the
amplifier, noise, quantizer and DAC step decks and the whole modulator on
transistors, fits the model's parameters to them and runs the model
(`duiquant/model.py`). Its least SNDR is 80.3 dB at ss and 85 C. The dynamic
range is full scale over the input level at which the model's SNDR reaches
0 dB, read between the two sweep points around it. Every modulator run had
no late DOUT edge. The drawn quantizer core measures 29.6 um x 23.2 um
(686.57 um2). The datasheet, `doc/datasheet.rst`, gives the figures by
corner, the supply current of each block, the VREF current, the typical
performance plots and the layout.

Outside CI, `make modulator-sine` on commit c1b3723, on the circuits before
the power work of the design notes' section 12, ran the whole circuit on
transistors, with the extracted quantizer, at tt with a -6 dBFS, 1 kHz sine
over 8192 bits and read 83.4 dB SNDR in 4 kHz with the spectral rule of that
day. The model without its noise read 80.9 dB on the same record, with the
in-band floor within 0.3 dB (design notes, section 11.4). The crossings that
the specification's ranges allow were run once on commit 2ceea91 with `make
-k crossings`, and every row held at each of them (design notes, sections
10 and 11).

## 3. Use

A fresh machine needs two commands. The first runs the whole circuit on
transistors at the typical corner, and the second runs what CI runs.

```
make modulator
make check
```

`make check` runs the Python tests, draws the quantizer core from
`layout/quantizer.tcl` into `build/layout/`, then runs `signoff run` whole on
`signoff/duiquant.toml` and `signoff/quantizer.toml`, and prints the open
items of `signoff/pending`. The other targets are listed below.

| Target           | Runs                                                              |
|------------------|-------------------------------------------------------------------|
| `amp`            | both amplifier benches at every corner and temperature            |
| `quant-delay`    | the latch edge spread at every corner                             |
| `layout`         | the quantizer core drawn in Magic                                 |
| `layout-quant`   | the drawing, then its DRC, LVS and extraction through signoff     |
| `layout-png`     | `doc/quantizer_layout.png` from the drawn core                    |
| `power`          | the supply current of each block in the running loop, and the VREF current, at tt |
| `modulator-sine` | the whole circuit at tt, -6 dBFS and 1 kHz, 8192 bits (about 90 CPU-minutes) |
| `model-sndr`     | the model bench at ss, -40 and 85 C, with its block runs          |
| `crossings`      | each block's shortest bench at the three crossings (`runs/crossings.toml`); run it with `make -k`, because the modulator at ff_low_hot reads over the tt-only power_low row |
| `records`        | the datasheet's records from a whole sign-off run (`RUN="..."` names it) |
| `datasheet`      | `doc/characteristics.rst` and the plots in `doc/plots/` from `doc/records/` |

Every target runs `signoff` with the project's Python environment,
`build/venv`, first on PATH, because the model bench and the modulator
bench's script import numpy and scipy from it. To run signoff by hand, build
that environment once and put it first on PATH in the same way, for example

```
make build/venv/done
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/duiquant.toml model --corner ss
```

Without it the model bench stops with "No module named 'scipy'".

The project needs the following tools of the machine, which it does not build:
`signoff` (the sign-off command, which runs the benches at every corner and
holds each figure to the specification's limits), ngspice, Magic, netgen,
KLayout, and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on
the pending list, and is not a sign-off. The Python packages (numpy, scipy and
pytest, pinned in `requirements.txt`, and matplotlib for `make datasheet`,
pinned in `doc/requirements.txt`) are installed by make into `build/venv`,
each in the version named, with none replaced.

## 4. Files

| Folder      | Content                                                       |
|-------------|---------------------------------------------------------------|
| `circuits/` | one SPICE subcircuit a file: leaf cells, integrators, modulator |
| `benches/`  | ngspice testbenches, one per figure group                     |
| `layout/`   | Magic script of the quantizer core and its picture generator  |
| `duiquant/` | behavioural model, its block runs, measurement code (bitstream, edge timing, spectrum) and record readers |
| `tests/`    | pytest tests, generated cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`  | sign-off configurations, locked limits and the pending list   |
| `runs/`     | configurations of the runs outside CI (crossings, sine, power) |
| `doc/`      | datasheet, design review, design notes, plots, records and their generators |
