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
 INP ─R1─┬──────────┐         ┌─R2─┬──────────┐        ┌──────────── quantizer ─────────────┐
 INN ─R1─┤ ota1 + C1├── x1 ───┤    │ ota2 + C2├── x2 ──┤ StrongARM ─► retiming latch ─► q, qb├─┐
         │          │         │    │          │        │ CLK ─► buffer ─► delay chain ──┘    │ │
  dp/dn ─Rd1────────┘  dp/dn ─Rd2──┘          │        └─────────────────────────────────────┘ │
     ▲                                                                                         │
     └──────────── dac_driver (inverters on VREF, 0 V or 1.2 V) ◄────────────────────────────┘─► DOUT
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

RESULTS

## 3. Use

A fresh machine needs two commands. The first runs the whole circuit on
transistors at the typical corner, and the second runs what CI runs.

```
make modulator
make check
```

`make check` runs the Python tests, then `signoff run signoff/duiquant.toml`
whole, and prints the open items of `signoff/pending`. Other targets are
`make amp` (both amplifier benches at every corner) and `make quant-delay`
(the latch edge spread at every corner).

The project needs the following tools of the machine, which it does not build:
`signoff` (the sign-off command, which runs the benches at every corner and
holds each figure to the specification's limits), ngspice, and the sky130A PDK
under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every failure on the pending list, and is not a
sign-off. The Python packages (numpy, scipy and pytest, pinned in
`requirements.txt`) are installed by make into `build/venv`, each in the
version named, with none replaced.

## 4. Files

| Folder      | Content                                                       |
|-------------|---------------------------------------------------------------|
| `circuits/` | one SPICE subcircuit a file: leaf cells, integrators, modulator |
| `benches/`  | ngspice testbenches, one per figure group                     |
| `duiquant/` | measurement code (bitstream sampling, sinc3 mean, power)      |
| `tests/`    | pytest tests, with generated cases in `tests/cases/`          |
| `signoff/`  | sign-off configuration, locked limits and the pending list    |
| `doc/`      | design review and design notes                                |
