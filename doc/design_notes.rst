duiquant design notes
=====================

1. Conventions
--------------

Every schematic is simulated with the junction areas of its MOSFETs (ad, as,
pd and ps) and with estimated wire loads. The wire loads are plain capacitors
named ``cw_<net>`` and are the only ideal elements in the circuits. They follow
one rule.

==========================================================  ========
Net                                                         Load
==========================================================  ========
Internal signal net of a leaf cell                          2 fF
Net between sub-blocks of a leaf cell (comparator to latch)  5 fF
Net between blocks at the integrator and modulator level    10 fF
Supply                                                      none
==========================================================  ========

The sky130 device models that signoff loads stop at a channel length of
20.2 um, so longer devices are drawn as series stacks of 20 um devices.

2. Design failures
------------------

Each entry gives what failed, its cause and the fix.

2.1 Bias
~~~~~~~~

The first start-up pull-up had its gate on ground. pfet_01v8 has a threshold
near 1.0 V here, so the pull-up stayed in strong inversion and drew 150 to
480 nA. At ff and -40 C it matched the sense transistor and held the start node
at 0.84 V, so the start-up never went quiet. The pull-up is now gated by nbias,
which makes it an inverter on nbias, and its stack is 60 um long.

With the kick transistor between pbias and nbias, the reference stayed at
0.05 uA at ss, -40 C and 1.62 V. The kick tied the two diodes in series across
the supply, and they need about 2.0 V at the operating point. The kick's source
now sits on ground.

A 120 um degeneration resistor gave 2.56 uA at ib1 at tt. It is 150 um long now,
which gives 2.01 uA.

Measures written inside the control section printed their own ``name = value``
lines, which signoff read as figures. The start-up bench now finds the settling
time with a plain vector search.

2.2 Amplifiers
~~~~~~~~~~~~~~

The first input pair (64/1 um) with 3.2/16 um loads gave about 7.9 uV of
flicker noise at the input of ota1, over the 6.9 uV allowance. The flicker of
a load referred to the input falls with the square of its length, so the pair
grew to 192 um2 a side and each load became a stack of two 20 um devices. The
amplifier now gives 4.0 uV at its input.

The first first-stage CMFB fed a PMOS sense pair into long NMOS diodes. At
tt and 85 C those diodes needed about 1.15 V, which pushed the sense pair into
triode. The first-stage output sat 150 mV above the replica and the amplifier
output fell to 40 mV. The sense pair is now NMOS and drives the whole PMOS
tail, with every load on a fixed bias.

In the second version only half of the tail was under the loop, and the
sense-pair tails were mirrored from the short replica with 0.16 V across
them. The output current ran from 3.0 to 5.1 uA. The whole tail is now under
the loop, and the sense-pair tails come from ibias units through an L = 4 um
diode.

A 1 um replica against 2 um output fingers gave 28% too much output current.
The replica is now one output finger.

The output current with four fingers a side took ota1 to 23 to 25 uA. Three
fingers bring it to about 21 uA at typical.

Above about 5 MHz C1 feeds the virtual ground straight through to the output,
so the gain levels off near 0 dB and its 0 dB crossing read 47 to 105 MHz.
The gain-bandwidth product is read as ten times the frequency at which the
gain falls through 20 dB, well inside the single-pole slope.

2.3 Quantizer
~~~~~~~~~~~~~

With L = 4 um the delay chain put the delayed clock 41 ns after CLK at tt,
against a 15 ns aim, because the PMOS drive was weaker than estimated. L is
now 2.3 um, which gives 15.2 ns.

The first edge-spread reading at tt was 1.9 ns, and all of it was numerical.
With default tolerances and 2 ns steps the delayed clock wandered from edge
to edge. The bench now sets trtol=1 and reltol=1e-4, which holds the delayed
clock to about 2 ps.

In the ngspice control language ``>`` and ``|`` are redirection and pipe, so
``let decision = q > qb`` wrote a file. The benches use ``gt``, ``lt`` and
``or``. Vectors made after one transient are lost at the next, so every vector
that must persist is declared before the first analysis.

2.4 Whole-circuit numerics
~~~~~~~~~~~~~~~~~~~~~~~~~~

At the default tolerances (trapezoidal, reltol 1e-3, trtol 7, 5 ns maximum
step) the modulator deck crossed a latch edge in a single step of up to
1.4 ns. The Q and QB crossing wandered over 2.06 ns after CLK and its mean
came out 0.8 ns early, 14.85 ns against 15.67 ns with tighter settings
(section 6.1). Over the 4096-bit sine of the design review the same steps let
the latch flip back at precharge seven times. With steps that resolve the
edge, \|Q - QB\| dips by only 40 mV at precharge at tt and 34 mV at ss, so the
latch itself holds and the flips came from the numerics. Both modulator decks
now take their settings from one include, chosen as in section 6.

The first choice, reltol 3e-4 with trtol 1, resolved the edges on the DC
bench but read 78.4 dB SNDR on the sine, against 82.3 dB at reltol 1e-4 on the
same deck. The in-band floor rose by 4 dB, most of it in the lower half of
the band, where the shaped quantization noise is lowest. The loop filter's
virtual grounds are solved only to reltol at each step, and that error is
integrated like input noise. The decks now run at reltol 1e-4 (section 6.2).

Signoff runs ngspice with numdgt=10, so wrdata wrote time to ten digits,
0.1 ps at 0.33 ms and 1 ps over a sine record. Two rows 1e-14 s apart came
out with equal times, and the bench's reader refused the table. The decks set
numdgt=15 before wrdata.

3. Noise of the first amplifier
-------------------------------

The input-referred noise of the first integrator is an estimate from .noise
on the schematic, integrated from 1 Hz to 4 kHz. At ss and 85 C it is
23.4 uVrms, of which the input and DAC resistors give 21.9 uVrms and ota1
gives 8.1 uVrms (4.0 uV at its own input). The contributors of ota1 at that
corner are listed below, referred to the integrator input, from
``signoff sim signoff/duiquant.toml noise --corner ss``.

====================  ======================  ===================
Device                Role                    Noise (uVrms each)
====================  ======================  ===================
xm1p, xm1n            input pair              4.75
xm3pa, xm3na          first-stage load, top   2.69
xm3pb, xm3nb          first-stage load, foot  1.43
xm7p, xm7n            output NMOS             0.95
xm8p, xm8n            output PMOS             0.18
all others            tail, CMFB, bias        under 0.001
====================  ======================  ===================

The tail and both CMFB loops carry only common-mode noise, which the
differential output rejects.

4. Zero-input decisions
-----------------------

A decision that arrives after the delayed edge would leave the retiming latch
to resolve on its own. The quantizer was run at its trip point plus 0 uV and
plus 10 uV from a supply ramp, with
``signoff sim signoff/duiquant.toml quant_delay --corner tt,ss --at
oneoff_uv=0,10``. On all three edges of every case the comparator outputs had
reached the rails before the delayed edge, and Q and QB were complementary
before CLK fell. The trip point is found to about 12 nV, so the case that the
design review feared needs an input below what the bisection resolves and
does not appear in this schematic.

5. Known weak points of the first cut
-------------------------------------

The first amplifier's DC gain is 61.4 dB at ff and 85 C, only 1.4 dB above
the limit, in the CI run of 2026-12-22 on commit d56c48a. Its output current
rises with temperature, because the bias is a constant-gm reference whose
current moves from -26% at ss and -40 C to +31% at ff and 85 C.

The comparator offset of one mismatch sample moved from 1.12 mV to 0.52 mV
when the bench clock edge went from 0.5 ns to 2 ns, so the latch devices'
mismatch and the comparator clock's rise time both enter the offset. The
offset row is reported only.

6. Whole-circuit numerics
-------------------------

Both modulator decks, the quarter-scale DC bench in CI and the sine bench
outside it, take their transient settings from one include,
``benches/modulator_numerics.spice``. They run trapezoidal integration at
reltol = 1e-4 and trtol = 1 with a 20 ns maximum step. The clock source's
corners are the only breakpoints. The delayed clock's edges come 15 to 21 ns
after those of CLK and move with the corner, so the step control finds them
through trtol = 1 rather than at a fixed breakpoint. No extra breakpoint was
tried.

Both benches print the figures below besides their rows. Q and QB are the
modulator nets q and qb. The window is the 384-period sinc3 window on the DC
bench and the 8192-bit record on the sine bench.

=====================  ==================================================================
Figure                 Meaning
=====================  ==================================================================
late_edges             DOUT edges more than 100 ns after the preceding rising CLK edge,
                       over the settled run. Any late edge is an error that fails the run.
loop_edge_spread_ps    Greatest minus least delay of the Q and QB crossing after CLK,
                       both directions together, over the window
dout_rise_spread_ps    The same for DOUT's rising edges alone
dout_fall_spread_ps    The same for DOUT's falling edges alone
latch_step_ps          Longest time step that holds a Q and QB crossing
precharge_margin_v     Least \|Q - QB\| in the 60 ns after each falling CLK edge
=====================  ==================================================================

DOUT's rising edges come 170 ps after its falling ones at tt because of the
buffer, and that offset does not depend on the input, so each direction is
timed on its own.

6.1 Settings tried
~~~~~~~~~~~~~~~~~~

Each setting was run once on the DC bench with ``signoff sim
signoff/duiquant.toml modulator --corner tt --samples 0 -j 1 --out
build/numerics-runs/NAME`` on 2026-12-22, with the include set as listed, and
three of them once more at ss (``--corner ss``). CPU is the user and system
time of the whole command on a machine shared with other runs. Repeats of the
chosen setting at commit 1a5138f took 289 s at tt and 309 s at ss against the
298 s and 392 s listed, so CPU times closer than about a quarter do not rank
two settings. Time points count over a settled period. The figures were read
from each run's table by the bench's post script at commit 5416ec7.

The runs are listed below, cheapest first at each corner.

======  ======  =====  ========  ======  ===  ========  =====  ======  ====  ====
Method  reltol  trtol  Max step  Corner  CPU  Points    Latch  Q/QB    DOUT  DOUT
                                         (s)  a period  step   spread  rise  fall
                                                        (ps)   (ps)    (ps)  (ps)
======  ======  =====  ========  ======  ===  ========  =====  ======  ====  ====
trap    1e-3    7      5 ns      tt      143  252       1402   2062    2008  2060
trap    1e-3    1      5 ns      tt      201  374       48     38.5    27.2  36.9
trap    1e-4    7      5 ns      tt      224  406       38     11.4    10.9  9.0
trap    1e-4    7      20 ns     tt      227  268       39     12.7    10.3  9.6
trap    3e-4    1      20 ns     tt      229  344       30     8.3     5.1   4.1
trap    3e-4    1      5 ns      tt      262  482       28     8.9     7.3   3.5
trap    1e-4    1      20 ns     tt      298  478       23     4.9     2.3   1.5
trap    1e-4    1      10 ns     tt      313  523       23     5.0     1.9   1.5
trap    1e-4    1      5 ns      tt      352  615       23     5.3     2.4   1.5
gear    1e-4    1      5 ns      tt      465  777       16     6.9     4.1   1.3
trap    1e-4    7      20 ns     ss      190  276       62     36.9    30.6  28.4
trap    3e-4    1      20 ns     ss      237  354       43     16.5    10.2  9.1
trap    1e-4    1      20 ns     ss      392  495       33     10.0    4.9   4.6
======  ======  =====  ========  ======  ===  ========  =====  ======  ====  ====

No run had a late edge. At the defaults the design review found seven in
4096 periods, so runs of 450 us are too short to count them, and the step
that holds the latch edge stands in as the measure of that hazard. The
precharge margin was 1.759 to 1.760 V at tt and 1.586 to 1.587 V at ss in
every run but the first, which stepped over the dip and read 1.789 V. At tt
the bitstream mean of every run lay within 0.005 %FS of 25.00 %FS and the
power within 0.03 uW of 64.85 uW, so the DC rows do not depend on these
settings.

6.2 Choice
~~~~~~~~~~

A setting resolves the edges when it crosses the latch edge in steps of tens
of picoseconds and adds less than 10 ps, a tenth of the specification's
edge-spread limit, to the spread of the tightest trapezoidal setting
(reltol 1e-4, trtol 1) at tt and at ss. The defaults add 2.06 ns and
reltol 1e-3 with trtol 1 adds 33 ps at tt. reltol 1e-4 with the default trtol
adds 27 ps at ss. reltol 3e-4 with trtol 1 and a 20 ns step resolves the
edges at both corners and was the first choice, but its sine run read 4 dB
more in-band noise than the same run at reltol 1e-4 (section 6.4), so it
does not resolve the loop filter. Of the settings at reltol 1e-4 and trtol 1,
the 20 ns maximum step gave the same edges as 5 ns with the fewest time
points, 478 a period against 615, which is the cost that does not depend on
the machine's load. Gear takes 777 points a period at the same tolerances
for no better spread.

At the chosen setting the DC bench takes 289 to 298 s of CPU at tt and 309
to 392 s at ss, against 143 s at the defaults. It was not run at ff.

6.3 Spectral measurement
~~~~~~~~~~~~~~~~~~~~~~~~

SNDR is read by ``duiquant.spectrum``, which states its window and bin rules
in the module and serves the model and the transistor benches alike. The
window is a periodic 4-term Blackman-Harris. A tone takes its nearest bin and
4 bins each side, DC takes bins 0 to 3, harmonics are folded into the band and
counted as distortion, and the floor under every lobe is the mean of the 8
nearest noise bins. A 1 kHz tone at 1.024 MHz is coherent in any record of
1024 times a power of two bits.

The record lengths that were weighed for the sine bench are listed below.
The SNDR column is the mean and standard deviation over 40 record positions
of an ideal loop with NTF (1 - 1/z)^2 at -6 dBFS, read by the same code with
the command that follows the table. The CPU column scales the run of
section 6.4.

=====  =========  ===========  ===============  ==============  ===============
Bits   1 kHz bin  Noise bins   Harmonics read   SNDR (dB)       CPU at tt
=====  =========  ===========  ===============  ==============  ===============
4096   4          refused      none             none            about 45 min
8192   8          11           3rd              81.5 +- 1.0     88 min
16384  16         29           2nd to 4th       81.9 +- 0.6     about 175 min
65536  64         221          2nd to 4th       82.6 +- 0.1     model only
=====  =========  ===========  ===============  ==============  ===============

::

    python3 -c "import numpy as np; from tests.cases.make_cases import ideal_loop; from duiquant import spectrum
    t = np.arange(2**17 + 70000) / 1.024e6; bits = ideal_loop(0.5 * np.sin(2 * np.pi * 1e3 * t), len(t))
    for n in (8192, 16384, 65536):
        r = [spectrum.measure_bits(bits[s:s + n], 1.024e6, 4e3, 1e3).sndr_db for s in range(1024, 1024 + 40 * 1597, 1597)]
        print(n, np.mean(r), np.std(r))"

The sine bench takes 8192 bits. At 4096 bits the 1 kHz lobe (bins 0 to 8)
lies over the DC lobe, so the code refuses the record. 8192 bits read the
SNDR to about 1 dB, which separates a sound run from one broken by its
numerics (44 dB in the design review, 78.4 dB at reltol 3e-4) and shows a
loss of a few dB against the ideal loop. 16384 bits would double the run for
0.4 dB less scatter. At 8192 bits the second and fourth harmonics touch the
signal and third-harmonic lobes, so they stay among the noise bins and count
in SNDR without a figure of their own.

6.4 Sine run
~~~~~~~~~~~~

The whole circuit was run at tt with a -6 dBFS (0.6 V differential peak),
1 kHz sine by ``signoff sim runs/modulator_sine.toml modulator_sine --corner
tt --samples 0 -j 1 --out build/numerics-runs/NAME`` on 2026-12-22, with the
sine deck of commit c84f65d (later commits change only its comments) and the
include set as listed. ``make modulator-sine`` makes the same run at the
committed setting. The record is the last 8192 of 8251 bits and starts at
70 us. The results of both runs
are listed below, with an ideal loop with NTF (1 - 1/z)^2 on the same 8192
clock instants for comparison.

=====================  ==================  ==================  ==============
Figure                 reltol 1e-4         reltol 3e-4         Ideal loop
                       (chosen)            (first choice)
=====================  ==================  ==================  ==============
SNDR                   82.3 dB             78.4 dB             81.4 dB
SNR                    82.3 dB             78.4 dB             83.5 dB
Signal                 -6.02 dBFS          -6.02 dBFS          -6.02 dBFS
In-band noise          -88.4 dBFS          -84.5 dBFS          -89.6 dBFS
Third harmonic         under the floor     under the floor     -85.6 dBc
late_edges             0                   0                   --
loop_edge_spread_ps    5.6                 10.2                --
dout_rise_spread_ps    2.7                 7.7                 --
dout_fall_spread_ps    2.4                 7.1                 --
latch_step_ps          23                  31                  --
precharge_margin_v     1.760               1.760               --
Time points            3.91 million        2.82 million        --
CPU                    88.5 min            68.6 min            --
=====================  ==================  ==================  ==============

At reltol 1e-4 the whole circuit on transistors reads 82.3 dB, within the
1 dB scatter of an 8192-bit record of the ideal loop, with no late edge in
8192 periods and each DOUT direction within 3 ps. The record at reltol 3e-4
has 4.8 dB more noise in bins 13 to 20 and 1 to 2 dB more near the band edge,
so the difference is a floor added by the numerics, not shaped quantization
noise. No run at reltol 3e-5 was made, so the remaining numerical share of
the 82.3 dB is bounded only by its agreement with the ideal loop. The ideal
column comes from the command below.

::

    python3 -c "import numpy as np; from tests.cases.make_cases import ideal_loop; from duiquant import spectrum
    t = 12e-6 + np.arange(8251) / 1.024e6; bits = ideal_loop(0.5 * np.sin(2 * np.pi * 1e3 * t), len(t))[-8192:]
    print(spectrum.figures(spectrum.measure_bits(bits, 1.024e6, 4e3, 1e3)))"
