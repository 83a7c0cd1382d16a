duiquant datasheet
==================

1. Description
--------------

duiquant is a second-order, single-bit, continuous-time delta-sigma modulator
for the battery telemetry channel of a power-management chip, on SKY130 at
1.8 V. It converts a 4 kHz band at a 1.024 MHz clock (OSR 128), and its full
scale is set by the reference pin.

The loop filter is a chain of two active-RC integrators with distributed
feedback (CIFB). Each integrator is built from res_high_po resistors,
cap_mim_m3_1 capacitors and a two-stage Miller amplifier with a long-channel
pfet_01v8_lvt input pair. ota2 has common-mode feedback on each stage. ota1
has one common-mode loop around both stages, which trims part of its
first-stage tail, while its output stage runs on a fixed mirror of the bias
current, so that its current holds over mismatch (section 9). A StrongARM
comparator decides on the rising clock edge, and a retiming latch clocked from
an inverter delay chain takes its decision about 15 ns later. The resistor DAC
switches on that delayed edge, so its timing does not depend on how long the
comparator took to regenerate. The DAC is driven by scaled inverters powered
from VREF, which swing each feedback node between ground and 1.2 V.

The first amplifier is chopped at fs/16 by default, which removes its input
offset from the DC error, and a power-down pin stops the whole block
(section 5).

::

    INP ─R1─┬──────────┐         ┌─R2─┬──────────┐         ┌────────────── quantizer ───────────────┐
    INN ─R1─┤ ota1 + C1├── x1 ───┤    │ ota2 + C2├── x2 ───┤ StrongARM ─► retiming latch ─► q, qb   ├──┐
            │          │         │    │          │         │ CLK ─► buffer ─► delay chain ─┘        │  │
    dp/dn ─Rd1─────────┘  dp/dn ─Rd2──┘          │         └────────────────────────────────────────┘  │
       ▲                                                                                               │
       └────────────────── dac_driver (inverters on VREF, 0 V or 1.2 V), DOUT buffer ◄─────────────────┘

The loop passives are listed below, each value a side of the differential
path. Every resistor is res_high_po of 0.35 um width in series segments, so
that its distributed capacitance to the substrate is simulated. R1 and Rd1
are four segments of 300 um, and R2 and Rd2 are nine and fourteen segments
of one 171 um unit, so that their ratio is a ratio of counts.

=======  ==========  ==================================
Element  Value       Role
=======  ==========  ==================================
R1       1.2 MOhm    input resistor
Rd1      1.2 MOhm    first DAC resistor
C1       3.3 pF      first integrating capacitor
R2       1.54 MOhm   second integrator input resistor
Rd2      2.40 MOhm   second DAC resistor
C2       1.75 pF     second integrating capacitor
=======  ==========  ==================================

The circuit is made of the leaf cells listed below. Only the quantizer core is
drawn. The other cells are schematics simulated with the junction areas of
their devices and estimated wire loads.

============  ===========================================================  =========
Cell          Content                                                      Netlist
============  ===========================================================  =========
ota1          first integrator amplifier, two-stage Miller, chopped        schematic
ota2          second integrator amplifier, two-stage Miller                schematic
bias          constant-gm reference, sink currents and VCMO                schematic
quantizer     clock buffer, comparator, delay chain, retiming latch        extracted
dac_driver    DAC switches on VREF and the DOUT buffer                     schematic
chop_divider  fs/16 chopper clock and quantizer clock gate                  schematic
============  ===========================================================  =========

2. Pins
-------

The block has the pins listed below. Clock, reference and input come from the
system, each through its own source impedance.

====  =========  ======================================================
Pin   Direction  Description
====  =========  ======================================================
VDD   supply     1.8 V supply
VSS   ground     substrate and ground
VREF  supply     1.2 V DAC reference, the DAC's only supply
CLK   input      1.024 MHz clock, 1.8 V CMOS, 50 % duty
INP   input      positive input
INN   input      negative input
DOUT  output     bitstream, 1.8 V CMOS, 1 means the DAC feeds back +FS
CHOP  input      1 chops the first amplifier at fs/16, 0 runs it unchopped
PD    input      1 powers the block down and holds DOUT low, 0 runs it
====  =========  ======================================================

3. Operating conditions
-----------------------

The block is specified over the conditions listed below.

=====================================  ======  ======  ======  ======
Parameter                              Min     Typ     Max     Unit
=====================================  ======  ======  ======  ======
Supply voltage VDD                     1.62    1.80    1.98    V
Ambient temperature                    -40     27      85      C
Reference voltage VREF                         1.2             V
Clock frequency                                1.024           MHz
Input common mode                              0.9             V
Full scale, differential peak                  ±1.2            V
Signal band                                    4               kHz
=====================================  ======  ======  ======  ======

The source impedances that the whole-circuit testbenches assume are listed
below. There is no trim, so every offset in section 4 is untrimmed.

=====  ==========================================================
Pin    Source in the testbenches
=====  ==========================================================
VDD    ramp from 0 V in 10 us through 2 Ohm
VREF   ramp from 0 V in 10 us through 20 Ohm, with 1 nF at the pin
CLK    1.8 V pulse with 1 ns edges through 1 kOhm
INP    through 1 kOhm
INN    through 1 kOhm
DOUT   20 fF load
CHOP   1.8 V from 1 kOhm, high from the supply ramp on
PD     1.8 V from 1 kOhm, high through the ramp, low 5 us after it
=====  ==========================================================

4. Electrical characteristics
-----------------------------

The figures below are those of the CI run of commit 8fc8c52 on 2026-12-24
(``bash .ci/run`` on a fresh clone with an empty HOME), which ran ``signoff
run`` whole on the modulator's configuration and on the quantizer core's
configuration at every corner. Both ended SIGNOFF PASS, with the seven
planted faults of that commit caught. Each row gives its limit, the figure
at each corner and where the figure comes from. Every limit is the
specification's except the rows of the project's own: the low-power budget
of 45 uW, the first amplifier's gain and phase margin over mismatch, and
the rows of the modes. The sources are listed below.

=================================  ===================================================
Source                             Meaning
=================================  ===================================================
schematic                          the block's schematic, with junction areas and
                                   estimated wire loads
extracted                          the quantizer core's extracted netlist alone
                                   (capacitance only)
transistors, extracted quantizer   the whole circuit or the quantizer bench, with the
                                   extracted quantizer core and every other block
                                   on its schematic
model                              the behavioural model, with parameters from block
                                   runs at the same corner
=================================  ===================================================

Mismatch is simulated with fixed seeds, at the typical corner, and for
the first amplifier's gain and phase margin also at ss and -40 C, where
each of 16 samples must hold. The comparator offset is the standard
deviation over 16 samples and is reported without a limit. The typical
bitstream-mean row must hold on each of its four samples.

.. include:: characteristics.rst

The supply current at tt is split by block below, from a transient of the
whole circuit with every block on its own supply and the quarter-scale DC
input of the modulator bench, averaged over 128 settled periods (``make
power`` on commit 2ceea91, duiquant design notes, section 12).

=================================  ==========  ==========
Block                              Current     Power
=================================  ==========  ==========
ota1                               16.65 uA    29.98 uW
ota2                               5.24 uA     9.43 uW
bias core and VCMO divider         0.73 uA     1.31 uW
quantizer                          0.53 uA     0.96 uW
DAC driver and DOUT buffer         0.02 uA     0.04 uW
VREF                               0.59 uA     0.71 uW
Total                                          42.43 uW
=================================  ==========  ==========

The split above was taken before the modes were added, and ``make power``
was not run on the present circuits. The chop divider draws about 0.12 uA
at tt on its own bench, and the DAC driver's gates add about 0.04 uA. ota1
with its present output stage draws 15.98 uA at tt in the power split of
commit fe717c9 (``signoff sim runs/power.toml power_split --corner tt``),
and the whole circuit's supply power at tt is 41.49 uW in the CI run of
commit 8fc8c52.

VREF is the DAC's only supply. It carries a DC current through the DAC
resistors and a charge at each DAC transition, listed below from the
reference bench (``signoff sim runs/power.toml vref``, commit 7218966,
whose quantizer, DAC driver and loop passives are those of 2ceea91),
which holds one copy of the quantizer and DAC at one decision and toggles
another every period. A reference source must supply these while holding
the pin within the error that the application allows.

======  ==========  ====================
Corner  DC current  Charge a transition
======  ==========  ====================
tt      0.563 uA    82.8 fC
ss      0.526 uA    94.1 fC
ff      0.618 uA    71.7 fC
======  ==========  ====================

5. Modes
--------

5.1 Chopping
~~~~~~~~~~~~

With CHOP high, switches at the first amplifier's virtual grounds and at its
first-stage outputs, ahead of the second stage and its Miller capacitors,
swap both paths every eight clock periods, on CLK's falling edge, half a
period away from the decision and the DAC edge. The signal passes straight
through, while the first stage's offset becomes a 64 kHz square wave that C1
integrates into a triangle of a few millivolts at x1. Its harmonics lie on
multiples of 64 kHz, none of which folds into the 4 kHz band, and the sinc3
window of the DC figures has a zero on each of them. With CHOP low the
switches stay in their straight phase. The swap is driven by the chop
divider, a ripple counter of four static flip-flops in transistors, reset
while PD or the bias cell's start-up node is high, so a PD pin tied low
through the supply ramp still starts it from a known state.

The divider's timing is listed below, from the chop_divider bench of
the CI run of commit 8fc8c52 on 2026-12-24, at the worse of -40 and 85 C.

======  ==============  ================  ==============  ==============  ===============
Corner  Swap after CLK  Skew of chop_a    clk_quant       Current         Current in
        falls (ns)      and chop_b (ps)   delay (ns)      running (nA)    power-down (nA)
======  ==============  ================  ==============  ==============  ===============
tt      1.57            63                0.34            127             1.7
ss      2.62            102               0.47            108             0.35
ff      1.02            43                0.24            169             12.3
======  ==============  ================  ==============  ==============  ===============

The period is exactly 16 clock periods at every corner and temperature.

The DC error of the whole circuit for a quarter-scale input, chopped, is
listed below for the four samples of the typical bitstream-mean rows in the
CI run of commit 8fc8c52. Without mismatch it is -0.055 %FS at tt, -0.085
%FS at ss and -0.013 %FS at ff in the same run.

======  ==============
Sample  Chopped (%FS)
======  ==============
1       +0.091
2       -0.048
3       +0.033
4       +0.092
======  ==============

Each figure is the sinc3 mean of one 384-period window, and it carries a
part that depends on the state of the loop as well as the circuit's own
error: released from power-down 0.5 us later, the same dies read +0.052
(nominal), +0.122 (sample 1) and +0.012 %FS (sample 2) instead (duiquant
design notes, section 14.6). A figure here is therefore the circuit's DC
error within about 0.1 %FS.

Offset and gain error are given apart below, from the same eight mismatch
samples and the nominal circuit run at zero and at quarter-scale input at
-40, 27 and 85 C, chopped (``signoff sim signoff/duiquant.toml modulator
--corner tt --at temp=-40,27,85 --at chop_on=1 --at input_fs=0.25,0
--samples 8`` on commit 8fc8c52, outside CI; ``make offset-drift`` runs
the same with its variables set). The offset is the error at zero input,
and the gain error is the change of the error from zero to quarter-scale
input, in percent of the reading. Each cell gives the nominal circuit's
figure, then the mean and standard deviation of the samples. At -40 C
three samples' quarter-scale runs were refused by the bench's wake-up
rule, so the gain error there has five samples.

=====  ==========================  ==========================
Temp   Offset (%FS)                Gain error (% of reading)
=====  ==========================  ==========================
-40 C  -0.039; +0.024, 0.038       +0.08; +0.02, 0.08
27 C   -0.065; -0.009, 0.069       +0.04; +0.02, 0.44
85 C   +0.029; -0.038, 0.061       -0.32; +0.18, 0.26
=====  ==========================  ==========================

Neither figure follows a sample from one temperature to the next, since
each reading carries the loop's part above; the spread is alike at the
three temperatures. Unchopped, the first amplifier's input offset, 0.90 mV
a sigma over 16 samples at tt, sets the DC error (the amp1_offset row of
section 4); the 16-sample unchopped runs of ``make offset-drift`` on commit
a7bab32, before the present first amplifier, read a sigma of 0.193 %FS at
each of the three temperatures.

The first amplifier's own offsets over 16 mismatch samples at tt, from its
operating point in each static chopper phase, are listed below (the
amp1_offset rows of section 4, CI run of commit 8fc8c52). The mean of the
two phases leaves only the second stage's offset over the first stage's
gain, since no DC flows in the switches, so that figure is a lower bound of
the residual and the whole circuit's figures above are the ones to use.

==================================  ==========  ==============
Figure                              Sigma       Samples
==================================  ==========  ==============
Input offset, straight phase        0.90 mV     16 at tt
Mean of the two phases              8.1 uV      16 at tt
==================================  ==========  ==============

5.2 Power-down
~~~~~~~~~~~~~~

With PD high the bias core is stopped, its start-up held off and its VCMO
divider opened. Each amplifier ties its mirror input, its tail and output
source gates to VDD and its second stage's gates to ground, so no node that
sets a current floats. The quantizer's clock is held low, DOUT is held low
and both DAC switches of each side are off, so DP and DN float. A current
remains at each input pin through the loop's resistors: at a quarter-scale
input about 20 nA, the differential input across R1, Rd1, Rd2 and R2 of both
sides, which the application's source must supply. When PD falls the bias
restarts through its start-up, the chop divider leaves reset and the loop
settles. Wake-up ends at the first clock period after which every period
holds its supply current within 2 % of the settled value and both
integrator outputs within the range that they span once settled. The DC
figures are read after it.

The settled power-down currents below come from the powerdown bench, which
holds the whole netlist in power-down 160 us after the supply ramp with
the clock held and a quarter-scale input, and reads each figure over its
last 10 us; the change since a window 50 us earlier is under 6 nA of supply
current and under 4.1 nA a pin at every corner. The figures at -40 and 85
C are those of the CI run of commit 8fc8c52, and those at 27 C of
``signoff sim signoff/duiquant.toml powerdown --at temp=27`` on commit
67eba8b, the same circuits.

======  ======  ===========  ==========  ==========  ==========
Corner  Temp    Supply (nA)  Blocks      INP (nA)    INN (nA)
                             (nA)
======  ======  ===========  ==========  ==========  ==========
tt      -40     0.29         0.11        20.57       -20.44
tt      27      3.31         0.68        19.94       -19.92
tt      85      73.3         21.6        15.77       -22.80
ss      -40     0.23         0.08        18.81       -18.43
ss      27      0.45         0.17        18.32       -17.87
ss      85      9.76         3.23        17.28       -17.75
ff      -40     0.90         0.16        23.28       -23.22
ff      27      43.9         5.37        21.40       -23.78
ff      85      534          70.3        21.52       -22.21
======  ======  ===========  ==========  ==========  ==========

Supply is VDD and VREF together, and blocks are the bias cell, both
amplifiers and the DAC driver; the rest is mostly the quantizer core (452
nA of the 534 nA at ff and 85 C). A pin current is positive into the pin.

The wake-up time is listed below, from the whole-circuit runs of the same
CI run, which start powered down and release PD 5 us after the supply
ramp.

======  ==========  ===============
Corner  Wake-up     Sinc3 reading
        (us)        (us)
======  ==========  ===============
tt      40.5        0.42
ss      45.3        2.37
ff      41.4        0.42
======  ==========  ===============

The sinc3 reading is the start of the first 382-period sinc3 window whose
mean lies within 0.1 %FS of the settled mean. It is printed beside,
because such a window weights its first periods too little to show the
loop's own settling.

6. Typical performance
----------------------

The plots below are drawn by ``doc/plots.py`` (``make datasheet``) from the
records of the CI run of commit 8fc8c52 in ``doc/records/``, which ``make
records`` copied from that run's model bench folders, and each names its run
in a footnote.

.. figure:: plots/model_spectrum.png

   Model output spectrum at ss, -6 dBFS and 1 kHz, from the ss run with the
   least SNDR (-40 C), 65536 points, 4-term Blackman-Harris window.

.. figure:: plots/model_dynamic_range.png

   Model SNDR against input amplitude at ss, with the specification's 74 dB
   limit at -6 dBFS. The dynamic range, full scale over the level at which
   SNDR reaches 0 dB, is 85.6 dB at ss.

.. figure:: plots/quantizer_overdrive.png

   Comparator decision and retimed latch edge after CLK against overdrive,
   both signs, at every corner and temperature of the model runs, from the
   block runs that feed the model, on the extracted quantizer core.

.. figure:: plots/amp1_loop.png

   Differential return ratio of the first integrator at ss, both
   temperatures.

The whole circuit on transistors, with the extracted quantizer core and
the first amplifier chopped, was run at tt with a -6 dBFS, 1 kHz sine over
8192 bits, outside CI (``make modulator-sine`` on commit 67eba8b, the
circuits of commit 8fc8c52, 184 CPU-minutes). Its figures are listed below
beside those of the unchopped run on commit c1b3723, before the power work
and the modes (duiquant design notes, sections 7.4 and 14.4). The
specification takes its SNDR row from the model at the slow corner, 80.6
dB, not from this run; on transistors, chopped, the circuit misses the
specification's 74 dB, and the cause was not separated (section 9).

================================  ================  ================
Figure                            Chopped, present  Unchopped,
                                  circuits          c1b3723
================================  ================  ================
SNDR in 4 kHz                     66.35 dB          83.4 dB
SNR in 4 kHz                      68.97 dB          83.4 dB
Signal                            -6.02 dBFS        -6.02 dBFS
In-band noise                     -74.99 dBFS       -89.4 dBFS
Third harmonic                    -69.8 dBc         under the floor
Late DOUT edges                   0                 0
Q and QB crossing spread          3.2 ps            6.1 ps
================================  ================  ================

7. Quantizer layout
-------------------

The quantizer core is drawn with the kit's Magic device generators, placed in
rows and wired by explicit coordinates. The clock buffer and the delay chain
form the bottom band, the comparator sits above them and the retiming latch
on top, both mirrored about the vertical axis. The comparator input pair is
one row of ten 1 um by 0.3 um fingers in the order dummy, inp inp, inn inn,
inn inn, inp inp, dummy (ABBA, each letter two fingers sharing a drain), with
its own substrate ring. The input buses swap tracks at the axis, so each
spends half its length beside the gate contacts.

.. figure:: quantizer_layout.png

   The quantizer core, 29.6 um x 23.2 um, drawn by ``make layout`` and
   pictured by ``make layout-png``.

The drawn cell is summarized below (duiquant design notes, section 6). Its
area is 686.57 um2 in the CI run. Antenna rules were not run.

=============================  ==========================================
Quantity                       Value
=============================  ==========================================
Size                           29.6 um x 23.2 um
DRC                            no marker
LVS                            63 devices and 7 ports match
Extracted wiring               119.6 fF, capacitance only
Transistors after extraction   65
=============================  ==========================================

The timing of the extracted core at each corner is listed below, from the
quantizer bench on the extracted netlist. The latch edge is the mean over
the bench's twelve overdrives, and the margin is the delay of the delayed
clock over the slowest comparator decision.

======  ================  =============  ==================  ======  ==========
Corner  Latch edge after  Delayed clock  Slowest decision    Margin  Trip point
        CLK (ns)          (ns)           (ns)                        (mV)
======  ================  =============  ==================  ======  ==========
tt      15.86             15.36          0.82                18.8    +0.76
ss      21.64             20.87          2.29                9.1     +0.22
ff      13.11             12.72          0.54                23.6    +1.34
======  ================  =============  ==================  ======  ==========

8. Crossings
------------

Beyond the three corners of section 4, each block's shortest bench was run
once, outside CI, at the crossings that the specification's ranges allow
(``make -k -j 4 crossings`` on commit 2ceea91, duiquant design notes, section
10). The crossings are listed below.

===========  =======  =======  ========  ========================
Crossing     Process  VDD (V)  Temp (C)  Resistors and capacitors
===========  =======  =======  ========  ========================
ss_low_cold  ss       1.62     -40       low
ff_low_hot   ff       1.62     85        low
ff_high_hot  ff       1.98     85        high
===========  =======  =======  ========  ========================

Every row held at every crossing. The figures are listed below, with the
extracted quantizer core in every bench that holds it. The modulator and the
model were not run at ff_high_hot. At ss_low_cold the model's integrators
swing 0.54 V and 0.48 V a side at -6 dBFS, inside the amplifiers' ranges, so
no period is clamped (duiquant design notes, section 11).

=========================================  ===========  ===========  ==========  ===========  =====
Figure                                     Limit        ss_low_cold  ff_low_hot  ff_high_hot  Unit
=========================================  ===========  ===========  ==========  ===========  =====
First amplifier DC gain                    at least 60  69.03        68.34       70.43        dB
First amplifier gain-bandwidth             at least 3   8.32         8.83        6.14         MHz
First integrator phase margin              at least 50  70.9         76.6        90.6         deg
First amplifier common-mode phase margin   at least 45  74.6         84.0        99.6         deg
Second integrator phase margin             at least 45  87.3         89.0        101.8        deg
Second amplifier common-mode phase margin  at least 45  73.6         70.6        81.5         deg
First amplifier output range, a side       none         0.709        0.708       0.888        V
Second amplifier output range, a side      none         0.745        0.726       0.904        V
Input-referred noise                       at most 25   16.54        21.01       24.00        uV
Bias settling                              at most 20   0.45         0.07        0.25         us
Latch edge spread                          at most 100  13           11          2            ps
Comparator trip point, no mismatch         none         -0.009       0.336       0.918        mV
Bitstream mean error                       at most 2    0.020        0.011                    %FS
Supply power                               none         33.4         47.5                     uW
Model SNDR, -6 dBFS                        at least 74  81.42        83.05                    dB
Model dynamic range                        at least 82  85.99        86.57                    dB
=========================================  ===========  ===========  ==========  ===========  =====

9. Known limits
---------------

The weak points that the design notes keep (duiquant design notes, section 5)
are listed below.

- With ff transistors and high resistors at 85 C the noise is 24.00 uV, only
  1.00 uV inside the limit, and no CI corner covers that case. The resistors
  give most of it.
- Unchopped, the typical bitstream-mean row rests on the first amplifier's
  untrimmed offset, 0.128 %FS a sigma with the input resistors, 0.38 %FS at
  three sigma. Chopped, one 384-period window's reading at quarter scale
  carries a part of up to about 0.1 %FS that follows the state of the loop,
  beside the first integrator's chopped residual of about 0.036 %FS a sigma
  (section 5.1), so the dc_mean_chopped row's four readings, 0.092 %FS
  worst against 0.15, have less margin than they show.
- At tt and -40 C the wake-up rule refused 3 of 8 mismatch samples,
  because a period with a DAC transition draws about 2 % more supply
  current there than one without; no CI row runs at that condition.
- Settled in power-down the block draws 0.53 uA at ff and 85 C, inside the
  project's 1 uA row. 452 nA of it is leakage of the quantizer core's
  minimum-length PMOS, 12 nA the chop divider's, and the bias, amplifiers
  and DAC driver draw 70 nA.
- In power-down each input pin carries about 20 nA at a quarter-scale
  input, through the loop's resistors from one input to the other.
- The noise rows are read in each static chopper phase from .noise, so they
  keep the first stage's flicker noise that chopping moves out of the band,
  and the model takes its noise from them.
- The static residual offset of the first amplifier leaves out the
  switches' charge injection and the settling after each swap, which only
  the whole circuit carries.
- The first amplifier holds its common mode with one loop around both
  stages, which trims part of its first-stage tail, where the
  specification asks for common-mode feedback on each stage. Its output
  stage runs on a fixed mirror of the bias current, 1.82 to 2.75 uA a side
  over 16 mismatch samples at ss and -40 C. No mismatch run was made at the
  crossings.
- The second amplifier's common-mode phase margin is 69.9 degrees at ff and
  85 C, against 82.0 degrees before its current was halved.
- The comparator offset also depends on the rise time of the clock, so the
  offset row is reported only. The extracted core and the schematic, which
  now writes each finger of the pair as its own device, expect about 8.1
  and 7.7 mV a sigma.
- The delayed clock arrives 9.1 times the slowest 2 mV decision after CLK at
  ss, the least margin of every corner and crossing.
- The crossings were not run on the present first amplifier.
- The first amplifier's bias follows the constant-gm reference, so its
  gain-bandwidth spans 5.0 to 9.6 MHz over the corners.
- The model's SNDR at -6 dBFS is lowest at ss and 85 C, where the noise of
  the input and DAC resistors is largest, and one record's SNDR moves by
  about 0.5 dB with small changes of the parameters. The model leaves out
  the noise of the second integrator and of the comparator, which the loop
  shapes, and its noise fit reads 2 to 3 % under the noise deck (``make
  model-sndr`` on commit 2ceea91, duiquant design notes, section 11).

- On transistors at tt, chopped, the sine run reads 66.35 dB SNDR, against
  the specification's 74 dB that the model meets (section 6). Its in-band
  noise is 14.4 dB above that of the unchopped run before the power work,
  and odd harmonics appear. On transistors the chopped circuit misses 74 dB
  at ss as well (duiquant design notes, section 14.7). The cause of the loss
  was not separated, and chopping is not excluded.

The following parts are not measured.

- The unchopped mode's SNDR on the present circuits is not measured.
- Mismatch is simulated at tt only, and for the first amplifier's gain and
  phase margin at ss and -40 C, so the other figures' spread at ss and ff is
  not known.
- Only the quantizer core is drawn and extracted, with capacitance only.
  Antenna rules were not run on it.
