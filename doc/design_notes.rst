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
