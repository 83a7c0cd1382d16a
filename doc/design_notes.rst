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

2.4 Quantizer layout
~~~~~~~~~~~~~~~~~~~~

Each figure in this subsection comes from ``signoff sim
signoff/quantizer.toml quant_delay --corner tt`` on the layout of that
step, and each capacitance from its extracted netlist, on 2026-12-22.

The first extracted quantizer tripped at -14.6 mV at tt, against 0 mV for
the schematic, and its edge spread rose from 5 ps (schematic with its
estimated wire loads) to 21 ps. The channel tracks were the cause. The rp
track ran beside the comparator clock for 10 um and took 1.27 fF from
clk_buf, against 0.43 fF on rn, and in the latch sb took 0.90 fF from
clk_late against 0.40 fF on rb. The
cross-coupled tracks now lie side by side between two lines on vdd, and
each clock track reaches both sides equally. The trip point moved to
+1.95 mV and the spread to 10 ps.

The dip and din buses crossed the input pair on two tracks. The upper one
(dip) took 0.81 fF from the gate nets against 0.25 fF on din, and the
lower one (din) sat nearer the tail clock feed, which ran in metal2 under
the left half only. The tail clock now arrives in metal3 at both ends of
the tail gate from below, and dip and din swap tracks at the axis, with
din crossing over metal3. The trip point fell to +0.65 mV.

The q track of the latch ran beside comp_p and comp_n, so q carried
0.6 fF more than qb. A third line on vdd now separates the latch inputs
from q and qb, and both carry 5.91 fF.

A metal1 riser for rn ran 0.05 um beside the drain strip of its PMOS
before joining it, and a poly contact of the comparator tail sat 0.225 um
from the input pair's substrate ring, where licon.9 asks 0.235 um. Each
riser now meets its strip at the diffusion edge, and the tail moved down
by 15 nm.

A loop variable of the layout script took the name of the output folder,
so the GDS write failed, and Magic still exited with 0. The previous GDS
was checked and simulated again without notice. The make target now
deletes the GDS before the script runs and fails when it is missing
afterwards.

The first analog configuration listed dac_driver, the load in quant_delay,
as a cell without a layout. signoff then counts the edge_spread row as
judged on the schematic, which an analog configuration does not accept.
The driver is no cell of that configuration now, so the deck's own
include of its schematic is simulated and the quantizer alone is
extracted.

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

6. Quantizer layout
-------------------

The quantizer core is drawn by ``layout/quantizer.tcl``, which places the
kit's Magic device generators in rows and wires them by explicit
coordinates (``make layout`` writes ``build/layout/quantizer.gds``). Three
bands share their supply rails. The clock buffer and the delay chain form
the bottom band, with PMOS and NMOS rows and metal1 hops between
inverters. The comparator sits above it and the retiming latch on top,
both mirror images about the vertical axis. Every rail lies on a tap
strip, and the input pair has its own substrate ring tied to vss. Signals
between rows use metal2 tracks in the channel between the gate contacts.
The cross-coupled nodes (rn and rp, sb and rb) run side by side between
two lines on vdd, and comp_p and comp_n rise in metal3 at mirrored
places to the latch. The delayed clock reaches the latch over the vdd
rail in metal4 and drops at the axis.

The quantizer's schematic no longer carries wire loads, because the
extraction (capacitance only) supplies them, and LVS refuses ideal
elements. Device sizes are unchanged. The comparator tail (w = 2 um,
nf = 2) is drawn as two 1 um fingers mirrored about the axis.

The input pair is one row of ten fingers, 1 um by 0.3 um, at a 0.59 um
pitch. The order is dummy, inp inp, inn inn, inn inn, inp inp, dummy
(ABBA, each letter two fingers that share a drain), so the row ends are
tail. The dummies have gate, source and drain on tail, which LVS drops as
shorted. dip and din swap tracks at the axis, so each spends half its
length beside the gate contacts.

The drawn cell is listed below, from ``make layout-quant`` on 2026-12-22
(``signoff extract signoff/quantizer.toml quantizer``, then ``signoff run
signoff/quantizer.toml --only drc,lvs,pex``). Antenna rules were not run.

=============================  ==========================================
Quantity                       Value
=============================  ==========================================
Size                           29.6 um x 23.2 um (area_um2 686.57)
DRC                            no marker (kit's KLayout deck, Magic full)
LVS                            56 devices and 7 ports match
Extracted wiring               119.6 fF (wiring_fF), capacitance only
Transistors after extraction   65 (input pair in eight fingers, two
                               dummies, tail in two fingers)
=============================  ==========================================

The extracted figures of ``quant_delay`` are listed below against the
schematic, which now has no wire loads. Each comes from ``signoff sim
signoff/quantizer.toml quant_delay --corner C`` (extracted) or the same
command with ``--schematic``, one corner a run, on 2026-12-22. The margin
is clk_late_ns over decision_max_ns.

======  =========  ===========  ==========  =============  ======  =========
Corner  Netlist    spread (ps)  delay (ns)  clk_late (ns)  margin  trip (mV)
======  =========  ===========  ==========  =============  ======  =========
tt      extracted  3            15.86       15.36          18.8    +0.76
tt      schematic  10           14.02       13.66          28.9    0.00
ss      extracted  13           21.64       20.87          9.1     +0.22
ss      schematic  13           18.86       18.32          15.5    0.00
ff      extracted  2            13.11       12.72          23.6    +1.34
ff      schematic  10           11.68       11.39          36.8    0.00
======  =========  ===========  ==========  =============  ======  =========

The wiring slows the comparator. decision_max_ns rises from 0.47, 1.18 and
0.31 ns (tt, ss, ff, schematic) to 0.82, 2.29 and 0.54 ns, and its own
spread from 162, 690 and 90 ps to 306, 1437 and 170 ps. The latch edge
still holds within 13 ps, and the delayed clock still arrives at least
9 times the slowest decision time after CLK. The quantizer draws 0.56 uA
at tt, against 0.42 uA for the schematic.

The trip point of ``quant_offset`` on the extracted core is listed below,
from ``signoff sim signoff/duiquant.toml quant_offset --corner tt`` (the
row's 16 mismatch samples, and again with ``--seed 2``) and ``--corner ss
--samples 0`` and ``--corner ff --samples 0`` (nominal), on 2026-12-22.
The schematic sigmas come from the same tt commands with
``--schematic``. No schematic quant_offset was run at ss or ff, and the
schematic's nominal trip point there is the trip_mv of the quant_delay
runs above.

=======================  =========  =========
Case                     Extracted  Schematic
=======================  =========  =========
tt, sigma of 16 samples  6.03 mV    3.61 mV
tt, sigma, --seed 2      9.21 mV    6.80 mV
ss, nominal              -0.009 mV  0.000 mV
ff, nominal              +0.918 mV  0.000 mV
=======================  =========  =========

Sixteen samples leave the sigma uncertain by about 20 %. Over both draws
(32 samples) it is 7.8 mV extracted and 5.5 mV on the schematic, with
means of +2.8 mV and +0.3 mV. The nominal trip point of the extracted
core lies within 1.4 mV at every corner. In the loop the quantizer's
offset is shaped like its quantization error, and the offset row is
reported only.

The planted layout fault (tests/faults/latch_clock_undelayed.patch) lands
the latch's metal4 clock strap on the clk_buf riser. ``signoff run
signoff/quantizer.toml --only faults`` on 2026-12-22 reported it caught
twice: by LVS, and by the extracted edge_spread row at 173 to 1499 ps.
With ``signoff sim signoff/duiquant.toml amp2 --corner tt`` on the same
day the amplifier bench ran clean with the extracted quantizer as its
load (phase margin 107.9 and 113.8 degrees).
