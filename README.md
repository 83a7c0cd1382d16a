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
on how long the comparator took to regenerate. ota1 is chopped at fs/16 by
default, which takes its offset out of the DC error, and a power-down pin
stops the block.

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
| CHOP | input     | 1 chops ota1 at fs/16, 0 runs it unchopped            |
| PD   | input     | 1 powers the block down and holds DOUT low, 0 runs it |

## 2. Results

The figures below are those of the CI run of 2026-12-24 on commit 8fc8c52
(`bash .ci/run` on a fresh clone with an empty HOME, 38 min 15 s, with the
sine run and six DC-error runs beside it on the machine), copied from the
`spec/table.md` files that `signoff run signoff/duiquant.toml` and `signoff
run signoff/quantizer.toml` left in `build/signoff/`. Both runs ended
SIGNOFF PASS, with every planted fault of that commit caught. The pending
list holds the parts not built yet (the drawn amplifiers and bias, the
decimator and the third-order loop), ota1's single common-mode loop, the
wake-up rule's refusals at -40 C, the single-window DC reading and the
transistor sine run's SNDR, none of them a check that CI fails. The quantizer core is drawn, and every bench
that holds it simulates its extracted netlist (capacitance only). The
other blocks are schematics with junction areas and estimated wire loads,
and signoff marks every row of `signoff/duiquant.toml` "on the schematic",
including those whose bench holds the extracted quantizer or whose figure
comes from the model. The first row is the quantizer configuration's,
judged on the extracted core alone. The rows from the low-power budget on
are the project's own, and every other limit is the specification's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Retiming latch output edge spread, overdrive 2 to 300 mV past the trip point, both signs (extracted) | at most 100 | 10 | ps | ss | 3 | 10 | met |
| Retiming latch output edge spread, overdrive 2 to 300 mV past the trip point, both signs (extracted once drawn) | at most 100 | 10 | ps | ss | 3 | 10 | met on the schematic |
| Comparator input offset, untrimmed, standard deviation over mismatch (reported) | no limit | 6.0331 | mV | tt, sigma of 16 samples | 6.0331 | 6.0331 | measured on the schematic (stretch) |
| First amplifier DC gain in its integrator network (transistors, drawn cells extracted) | at least 60 | 72.174 | dB | ff temp=85 | 72.174 | 74.038 | met on the schematic |
| First amplifier gain-bandwidth in its integrator network (transistors, drawn cells extracted) | at least 3 | 5.0338 | MHz | ss temp=-40 | 5.0338 | 9.091 | met on the schematic |
| First integrator differential loop phase margin (transistors, drawn cells extracted) | at least 50 | 79.54 | deg | ff temp=85 | 79.54 | 85.845 | met on the schematic |
| First amplifier, lower phase margin of its two common-mode loops (transistors, drawn cells extracted) | at least 45 | 70.222 | deg | ff temp=85 | 70.222 | 73.23 | met on the schematic |
| Second integrator differential loop phase margin (transistors, drawn cells extracted) | at least 45 | 90.591 | deg | ff temp=-40 | 90.591 | 99.541 | met on the schematic |
| Second amplifier, lower phase margin of its two common-mode loops (transistors, drawn cells extracted) | at least 45 | 69.922 | deg | ff temp=85 | 69.922 | 83.227 | met on the schematic |
| First integrator with its resistors, input-referred noise 1 Hz to 4 kHz, estimated from .noise (transistors, drawn cells extracted) | at most 25 | 23.405 | uV | ss temp=85 | 21.027 | 23.405 | met on the schematic |
| Bias settling after a 100 us supply ramp from 0 V (transistors, drawn cells extracted) | at most 20 | 0.75 | us | ss temp=-40 | 0.07 | 0.75 | met on the schematic |
| Bitstream mean against a quarter-scale DC input, typical corner over mismatch (transistors) | at most 1 | 0.0918 | %FS | tt sample 4 | 0.032629 | 0.0918 | met on the schematic |
| Bitstream mean against a quarter-scale DC input (transistors) | at most 2 | 0.085418 | %FS | ss | 0.013084 | 0.085418 | met on the schematic |
| Supply power with reference current, typical (transistors) | at most 160 | 41.494 | uW | tt | 41.494 | 41.494 | met on the schematic |
| Supply power with reference current, typical, stretch goal (transistors) | at most 100 | 41.494 | uW | tt | 41.494 | 41.494 | met on the schematic (stretch) |
| SNDR at -6 dBFS and 1 kHz in 4 kHz (model) | at least 74 | 80.596 | dB | ss temp=85 | 80.596 | 80.691 | met on the schematic |
| Model against transistors, bitstream mean for a quarter-scale DC input (model and transistors) | at most 1 | 0.07906 | %FS | ss | 0.0061035 | 0.07906 | met on the schematic |
| Dynamic range in 4 kHz, stretch goal (model) | at least 82 | 85.114 | dB | tt | 85.114 | 85.894 | met on the schematic (stretch) |
| Supply power with reference current, typical, low-power budget (transistors) | at most 45 | 41.494 | uW | tt | 41.494 | 41.494 | met on the schematic |
| Bitstream mean against a quarter-scale DC input, first amplifier chopped, typical corner over mismatch (transistors) | at most 0.15 | 0.0918 | %FS | tt sample 4 | 0.032629 | 0.0918 | met on the schematic |
| Wake-up from PD falling until the supply current and both integrators hold their settled values (transistors) | at most 100 | 45.34 | us | ss | 40.457 | 45.34 | met on the schematic |
| Chopper phase edges after CLK falls, the later of the two phases (transistors) | at most 100 | 2.6225 | ns | ss temp=-40 | 0.96168 | 2.6225 | met on the schematic |
| Chopper period in clock periods (transistors) | at least 16, at most 16 | 16 | clocks | tt temp=-40 | 16 | 16 | met on the schematic |
| First amplifier input offset, unchopped, standard deviation over mismatch (reported) | no limit | 0.89997 | mV | tt, sigma of 16 samples | 0.89997 | 0.89997 | measured on the schematic (stretch) |
| First amplifier residual offset, mean of the two static chopper phases, standard deviation over mismatch (reported) | no limit | 8.1456 | uV | tt, sigma of 16 samples | 8.1456 | 8.1456 | measured on the schematic (stretch) |
| First amplifier DC gain in its integrator network, slow and cold, every mismatch sample (transistors) | at least 60 | 70.818 | dB | ss sample 13 | 70.818 | 73.365 | met on the schematic |
| First integrator differential loop phase margin, slow and cold, every mismatch sample (transistors) | at least 50 | 74.884 | deg | ss sample 13 | 74.884 | 88.958 | met on the schematic |
| Supply current from VDD and VREF together in power-down, settled (transistors) | at most 1 | 0.53442 | uA | ff temp=85 | 0.00022635 | 0.53442 | met on the schematic |
| Supply current of bias, amplifiers and DAC driver in power-down, VDD and VREF together, settled (transistors) | at most 1000 | 70.336 | nA | ff temp=85 | 0.080176 | 70.336 | met on the schematic |
| Larger input pin current in power-down at a quarter-scale input, settled (transistors) | at most 100 | 23.276 | nA | ff temp=-40 | 17.748 | 23.276 | met on the schematic |

The specification's rows run with ota1 chopped, the default mode. The
modes, their figures and the chop divider's timing are described in the
datasheet, `doc/datasheet.rst`, section 5, which also gives the figures by
corner, the supply current of each block, the VREF current, the typical
performance plots and the layout. The CI run of commit 3925a9c, with the
same circuits and benches and the machine to itself, ended SIGNOFF PASS in
both configurations with the same figures in 28 min 30 s. CI holds seven
whole-circuit runs, the
modulator bench's at tt, ss and ff and at four mismatch samples at tt, and
no bench shares a run with another (design notes, section 14.3).

Outside CI, `make modulator-sine` on commit 67eba8b (the circuits of
8fc8c52) ran the whole circuit on transistors at tt, chopped, with a -6
dBFS, 1 kHz sine over 8192 bits in 184 CPU-minutes, and read 66.35 dB SNDR
in 4 kHz (SNR 68.97 dB, in-band noise -74.99 dBFS, third harmonic -69.8
dBc), short of the specification's 74 dB, which the specification takes
from the model (80.6 dB at ss, met). On transistors the chopped circuit
misses 74 dB at ss as well. The unchopped run on commit c1b3723, before the
power work and the modes, read 83.4 dB; the unchopped mode's SNDR on the
present circuits is not measured. The cause of the loss was not separated,
and chopping is not excluded; the pending list holds it as
`transistor_sndr` (design notes, section 14.4). The crossings were run with
`make -k crossings` on commit 2ceea91, before the modes, and not on the
present circuits.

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
| `modulator-sine` | the whole circuit at tt, chopped, -6 dBFS and 1 kHz, 8192 bits (184 CPU-minutes on commit 67eba8b, allowed 480) |
| `offset-drift`   | the whole circuit's DC error over 16 mismatch samples at -40, 27 and 85 C, chopped and unchopped, at zero and quarter-scale input, for offset and gain error apart (204 runs with the nominal ones); `DRIFT_SAMPLES`, `DRIFT_TEMPS`, `DRIFT_CHOP` and `DRIFT_INPUTS` narrow it |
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

Each bench makes its own runs in its own folder, and no run is kept for a
later command. The modulator bench runs the whole circuit at its corner or
mismatch sample; in its nominal runs it then runs the block decks and the
model's quarter-scale DC run at the same corner, one ngspice at a time, and
prints the model agreement. The model bench runs the block decks and the
model only.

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
