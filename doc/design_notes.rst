duiquant design notes
=====================

1. Conventions
--------------

Every schematic is simulated with the junction areas of its MOSFETs (ad, as,
pd and ps) and with estimated wire loads. The wire loads are plain capacitors
named ``cw_<net>`` and are the only ideal elements in the circuits. They follow
the rule below. The quantizer is drawn, so its files carry no wire loads and
every bench simulates its extracted netlist (section 6).

=============================================================  ========
Net                                                            Load
=============================================================  ========
Internal signal net of a schematic leaf cell                   2 fF
Net between blocks at the integrator and modulator level       10 fF
Supply                                                         none
=============================================================  ========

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
2.5 Amplifier benches and margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run named in this subsection and in sections 8 to 10 was made on
2026-12-22. A crossing run ``crossing/BENCH@CROSSING`` is the make target of
that name, which calls ``signoff sim runs/crossings.toml BENCH --corner
CROSSING --at temp=T --samples 0 -j 1`` with the crossing's own temperature
T.

In ``signoff sim signoff/duiquant.toml amp1 --corner tt --samples 8`` on the
first-cut ota1, sample 6 read out_range_v = 0.27 V against 0.77 to 0.79 V in
the other seven. The range was right and its reading was wrong. Every point
of the output sweep needs gmin stepping, and at 0.1725 V both gmin and source
stepping failed, so ngspice took the point from its transient operating
point, which ends before the 1 F servo capacitor settles. The virtual
grounds' common mode sat 27 mV off there, which no DC solution allows, and
the incremental gain read 14 000 against about 2 800. That spike became the
peak against which the 20 dB points were read, so the lower end was taken
only 6 dB below the true gain and the upper end at the false point itself.
The bench now reads the 20 dB points against the small-signal DC gain of its
own AC run, takes the first such point on either side of the balanced one,
and fails a sweep in which the virtual grounds' common mode moves by more
than 1 mV. The sweep tolerances are reltol=1e-6, vntol=1e-9 and abstol=1e-14,
which gave the same gain curve as before and no false point. The reference is
the AC gain because the gain read from the sweep also dips by about 25 %
within 0.1 V of balance, where the AC gain does not. With the fix the eight
samples read 0.774 to 0.794 V (same command, first-cut ota1). amp2 had the
same reading and has the same fix.

At ``crossing/amp1@ss_low_cold`` the bench printed a first-stage
common-mode margin of 451.9 degrees. With that loop broken at its port pair,
the rest of the amplifier has a pair of right-half-plane poles near 18 kHz,
so the unwrapped phase rises by 180 degrees and reaches 271.9 degrees at the
1.74 MHz crossing. The Nyquist plot circles -1 twice counter-clockwise, which
those two poles require, so the closed loop is stable with 91.9 degrees of
margin. Each margin is now folded into (-180, 180] degrees. The deck of that
run, rerun in ngspice with a 20 nA step into cm1x in place of the AC
analyses, settled to 2 % within 0.26 us with 1.6 % overshoot.

At ff and 85 C the upper device of each first-stage load ran in triode
(VDS 0.42 V against VDSAT 0.46 V, from an operating point of the amp1 deck
at that corner), which cut the first stage's gain and left 61.4 dB in CI.
Each load is now eight units wide instead of four, with the reference
doubled to match. The upper device then runs with VDS 0.47 V against VDSAT
0.33 V, its output conductance falls from 2.3 to 0.27 uS, and the DC gain at
ff and 85 C is 69.0 dB. In strong inversion a load's flicker current depends
on its length and current and hardly on its width, so the noise moved little
(section 8).

ota1's gain-bandwidth was 3.69 MHz at ss and -40 C in CI, 1.8 dB over its
limit. The Miller capacitor is now 1.3 pF instead of 1.7 pF, which gives
4.77 MHz there. The differential margin fell from 94.1 to 88.1 degrees at
that corner and stays above 82 degrees everywhere.

The start-up kick with its source moved back to nbias, the failure of
section 2.1, no longer fails the start-up row. In a fault run with that
patch (``signoff run signoff/duiquant.toml --only faults``, stopped once
the patched copy had run), the reference settled 1.80 us after the ramp at
ss and -40 C and reached half its current only as the supply reached
1.62 V. The core described in section 2.1 stayed at 0.05 uA. The present
core, with its 150 um degeneration and the nbias-gated pull-up, starts
through the two diodes in series once the supply nears its final value,
only more slowly. The same deck with the ramp ending at 1.58 V and 1.55 V,
run in ngspice outside signoff, settled 5.2 us and 14.9 us after the ramp.
The planted circuit fault on the bias is now the kick with its drain and
gate swapped, which leaves the reference off at -40 C at every corner.
``signoff run signoff/duiquant.toml --only faults -j 2`` reports it caught
by the start-up row, with 60 us at tt and -40 C and three of six runs
outside.

The start-up bench used to print an error and quit when the reference did
not start, which voids the run, so such a bias left the row in error rather
than failed and a planted fault there could not be caught. A reference that
does not start now fails the row with settle_us = 60, the time left in the
run after the ramp, as a lower bound. A reference still settling in the last
20 us of the run now fails the row with its late time rather than voiding
the run.

At ``crossing/startup@ff_high_hot`` signoff took settle_us = 0.01 as a
figure missing its unit prefix and left the row not measured. Settling is
counted from the end of the ramp, so a few nanoseconds is a true reading,
and the bench entry now lists settle_us as printed.

2.6 Whole-circuit numerics
~~~~~~~~~~~~~~~~~~~~~~~~~~

At the default tolerances (trapezoidal, reltol 1e-3, trtol 7, 5 ns maximum
step) the modulator deck crossed a latch edge in a single step of up to
1.4 ns. The Q and QB crossing wandered over 2.06 ns after CLK and its mean
came out 0.8 ns early, 14.85 ns against 15.67 ns with tighter settings
(section 7.1). Over the 4096-bit sine of the design review the same steps let
the latch flip back at precharge seven times. With steps that resolve the
edge, \|Q - QB\| dips by only 40 mV at precharge at tt and 34 mV at ss, so the
latch itself holds and the flips came from the numerics. Both modulator decks
now take their settings from one include, chosen as in section 7.

The first choice, reltol 3e-4 with trtol 1, resolved the edges on the DC
bench but read 78.4 dB SNDR on the sine, against 82.3 dB at reltol 1e-4 on the
same deck. The in-band floor rose by 4 dB, most of it in the lower half of
the band, where the shaped quantization noise is lowest. The loop filter's
virtual grounds are solved only to reltol at each step, and that error is
integrated like input noise. The decks now run at reltol 1e-4 (section 7.2).

Signoff runs ngspice with numdgt=10, so wrdata wrote time to ten digits,
0.1 ps at 0.33 ms and 1 ps over a sine record. Two rows 1e-14 s apart came
out with equal times, and the bench's reader refused the table. The decks set
numdgt=15 before wrdata.

2.7 Model bench
~~~~~~~~~~~~~~~

The first block runs of the model bench stopped at ss and -40 C with
"Fatal: Pclm = -0.00102 is not positive" in a device of the bias cell. An
ngspice started from a command bench gets none of the start-up settings that
signoff gives its own decks, among them ng_nomodcheck, which lets the kit's
models through that check. duiquant.blocks now writes a .spiceinit with
those settings into the run folder and points ngspice at it.

At ss the zero-input run of the quantizer gave Q high on its first edge and
low on the next two. The first edge follows the supply ramp with no earlier
decision in the latch, so the model takes the outcome of the later edges,
and the block runs fail if those two disagree (section 11.1).

2.8 Amplifiers at lower power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifiers were brought down to the power budget of section 12. Every
current named here was read from the power_split bench, a transient of the
whole circuit with each block on its own supply, and every margin from the
amplifier benches at the corners and crossings of section 8.

In ota1 a first version let one common-mode pair steer both the tail and
the output sources' diode. With the tail path closed the output-source
loop never reached 0 dB (-61 dB at DC and -4.8 dB at its peak near 3 MHz, tt
and -40 C), because both paths had comparable bandwidth, so the second
common-mode loop could not be read at all. The first-stage loop now holds
the summed current of the two output devices, read by one output finger on
each side, and the output loop is unchanged.

A 6 um finger of xmfix against a diode of 4 um fingers gave 0.246 uA instead
of 0.33 uA, because the two widths fall in different bins of the kit's
model. The tail fell to 3.9 uA and the gain-bandwidth to 4.6 MHz at tt and
-40 C. Every mirror now uses its diode's finger width.

With the ib1 sink still at two units while ota1 was sized for one, ota1 drew
30.7 uA at tt and -40 C. The sink is one unit.

Thirty output fingers in weak inversion lowered n1 from 0.608 to 0.478 V at
tt and 85 C. At ff and 85 C the upper device of each first-stage load went
into triode (VDS 0.334 V against VDSAT 0.341 V) and the DC gain fell to
62.3 dB. Output fingers of l = 2 um recovered only 13 mV. Twelve load units a
side, against eight, give VDS 0.356 V against VDSAT 0.281 V and 68.0 dB, with
no change of noise.

With the sense mirror xmc to xmx at 3 to 1, the first-stage common-mode
return ratio lay flat near 0 dB from 3 to 10 MHz, where the Miller effect
fades above the output pole, so its crossing moved to 6.7 to 9.7 MHz with 67
to 73 degrees of margin. At 3 to 2 the loop gain halves, and a single
crossing at 1.0 to 1.8 MHz keeps at least 85.8 degrees.

The output stage drew 9.52 uA in the first cut of this loop, then 7.70 uA,
and 7.21 uA with 28 fingers a side, against a budget of 7.7 uA. The 3 to 2
sense mirror brought it to 7.42 uA.

In ota2 a pair-tail diode of one w = 2 um device against w = 1 um tails
shifted the ratio through the kit's narrow-width term, so the first-stage
loop held n1 13 mV below vrep. At tt and -40 C the output stage ran at
0.72 uA a side and the output common mode at 0.924 V. Built of 1 um units
the diode holds n1 within 3.3 mV of vrep, with 0.93 uA and 0.907 V.

The halved output device has 1/gm of 54 kOhm at tt and -40 C and 73 kOhm at
ss and -40 C, above the 49 kOhm zero resistor, so the zero moved into the
right half-plane. The margin fell to 74.1 degrees at tt and -40 C and to
63.6 degrees at ss_low_cold. The resistor is 100 kOhm now.

With every reference branch at one unit ota2 drew 5.87 uA in the loop, over
its 5.7 uA. The mirrors ran 5 to 8 % above their diode's current because of
their larger VDS, and the four reference branches alone took 1.1 uA. The load
and pair-tail references now run at half a unit through two units in series.
Halving the replica too lowered vrep by 67 mV and left the pair tails
0.106 V at ss and -40 C, so the replica stays at one unit.

With a 1 pF Miller capacitor ota2's gain-bandwidth fell to 1.52 MHz at ss and
-40 C, as planned, and the model's dynamic range (by the rule of that day)
fell from 85.8 to 81.9 dB, under the stretch limit. The same model with the
earlier amp2 parameters gave 84.3 dB and with the earlier Rd2 delay 84.4 dB,
so the slower amplifier and the longer delay both cost it. A 0.5 pF
capacitor gives 2.95 MHz at no extra current. The Rd2 delay grew 4.8 times,
not 4, because of the wire loads at its 13 joints.

The first CI run of these circuits (``bash .ci/run`` on a fresh clone of
commit 91c927f, empty HOME) ended SIGNOFF PASS on both configurations but
took 33.5 minutes, over the 30-minute aim. The modulator deck at tt took
500 s of CPU against about 290 s before. Writing each 1 um finger of the
amplifiers' loads as its own device had raised the circuit from 148 to 198
MOSFETs (the extracted quantizer's 65 included), and every instance costs
about the same per time point.
A 60 us stretch of that deck, run alone in ngspice, took 50.5 s as built,
35.4 s with each load of both amplifiers written as one device, and 42.6 s
with ota1's loads as three 4 um fingers a level and side. ota1's loads are
now such fingers, each its own device, with an eight-high stack of the same
finger as their reference, which brings the circuit to 168 MOSFETs. That
stack gave the loads about 5 % more than
twelve times its current, and the tail carries it. The output stage, whose
current is that of xmref less the tail's share, then fell from 7.28 to
6.76 uA, which took ota1's least differential margin to 64.9 degrees at
ss_low_cold. A tail mirror of 17 to 1 instead of 16 to 1 restores 7.25 uA
and 70.9 degrees. The modulator deck at tt now takes 366 s with a second
run beside it. The KLU solver took a further 10 % off the same deck, with
the same mean and power, but it was not adopted, because the corners and
mismatch samples were not run with it.

The noise deck's contributor loop failed on ``$load$finger.msky...``,
because ngspice reads a dot as part of a variable name. Each foreach word
carries the whole model suffix.

2.9 Measurement code
~~~~~~~~~~~~~~~~~~~~

signoff runs ngspice in its HSPICE compatibility mode. A plain ngspice run
of the same deck drew other mismatch values (one quant_offset sample read
1.19 mV instead of -4.75 mV), and a ``.spiceinit`` with ``set
ngbehavior=hsa`` reproduces signoff exactly.

The first redrawn overdrive plot gave each corner its own colour only, and
ss stayed hidden under ss at -40 C, whose records are identical. Each later
curve is now drawn finer than the one before.

3. Noise of the first amplifier
-------------------------------

The input-referred noise of the first integrator is an estimate from .noise
on the schematic, integrated from 1 Hz to 4 kHz. At ss and 85 C it is
23.34 uVrms, of which the input and DAC resistors give 21.92 uVrms and ota1
gives 7.97 uVrms (3.98 uV at its own input). The contributors of ota1 at that
corner are listed below, referred to the integrator input, from ``signoff sim
signoff/duiquant.toml amp1 amp2 noise startup --corner tt,ss,ff -j 2`` on
commit 2ceea91 (the circuits of section 12) on 2026-12-23. Before that change the
total was 23.41 uVrms with 8.17 uVrms from ota1.

====================  ======================  ===================
Device                Role                    Noise (uVrms each)
====================  ======================  ===================
xm1p, xm1n            input pair              4.70
xm3pa, xm3na          first-stage load, top   2.66
xm3pb, xm3nb          first-stage load, foot  1.59
xm7p, xm7n            output NMOS             0.22
xm8p, xm8n            output PMOS             0.08
all others            tail, CMFB, bias        under 0.001
====================  ======================  ===================

Each load is printed as the root sum of its three fingers.

The tail and both CMFB loops carry only common-mode noise, which the
differential output rejects.

4. Zero-input decisions
-----------------------

A decision that arrives after the delayed edge would leave the retiming latch
to resolve on its own. The quantizer was run at its trip point plus 0 uV and
plus 10 uV from a supply ramp, with ``signoff sim signoff/duiquant.toml
quant_delay --corner tt,ss --at oneoff_uv=0,10``, first on the schematic and
again on the extracted core on 2026-12-22. On all three edges of every case
the comparator outputs had reached the rails before the delayed edge, and Q
and QB were complementary before CLK fell. The trip point is found to about
12 nV, so the case that the design review feared needs an input below what
the bisection resolves and appears in neither netlist. The edge_spread row
prints "not measured" in these runs, because the zero-input case prints no
spread.

5. Known weak points
--------------------

The first amplifier keeps at least 8.3 dB of gain margin and 4.5 dB of
gain-bandwidth margin at every corner, temperature and crossing (section
8). Its bias still follows the constant-gm reference, whose current
moves from -26 % at ss and -40 C to +31 % at ff and 85 C and also with the
resistor corner, so its gain-bandwidth spans 5.0 to 9.6 MHz.

ota1's output sources are a fixed mirror of the bias current, so its
output current spreads with the bias current's mismatch and the mirror
ratios: 1.82 to 2.75 uA a side over 16 samples at ss and -40 C, with 74.9
degrees of phase margin and 70.82 dB least (section 14.1). ota1 has one
common-mode loop around both stages, where the specification asks for one
on each stage; the pending list holds it. No mismatch run was made at the
crossings.

ota2's common-mode margin is 69.9 degrees at ff and 85 C, down from 82.0
degrees before the current was halved (section 8).

With ff transistors and high resistors at 85 C the noise is 24.00 uV, only
1.00 uV inside the limit, and no CI corner covers that case (section 10).
The resistors give most of it.

At ss, 1.62 V and -40 C with the passives low, the first amplifier before
section 14.1, with its first-stage common-mode loop broken, had
right-half-plane poles, and its stability rested on the closed-loop step
of section 2.5. The crossings were not run on the present ota1.

The typical bitstream-mean row rests on ota1's untrimmed offset, 0.128 %FS
a sigma with the resistors (section 9), 0.38 %FS at three sigma.
Chopped, one 384-period window's DC reading at quarter scale carries a
part of up to about 0.1 %FS that follows the state of the loop, and the
readings spread by about 0.06 %FS a sigma at each temperature over 8
samples (section 14.6). The dc_mean_chopped row's four readings, 0.092 %FS
worst against 0.15, have less margin than they show; the pending list
holds the reading as dc_mean_window. At tt and -40 C the wake-up rule
refused 3 of 8 samples (wake_settled_band).

The delayed clock arrives 9.1 times the slowest 2 mV decision after CLK at
ss, the least margin of every corner and crossing, with the extracted core's
slowest decision at 2.29 ns.

Every point of the amplifier benches' output sweep needs gmin stepping.
The bench fails a sweep that lands on a false point, so such a point shows
as an error and never as a wrong range.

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
elements. Device sizes are unchanged. The comparator tail is drawn as two
1 um fingers mirrored about the axis, and the schematic writes each of
them, and each 1 um finger of the input pair, as its own device.

The input pair is one row of ten fingers, 1 um by 0.3 um, at a 0.59 um
pitch. The order is dummy, inp inp, inn inn, inn inn, inp inp, dummy
(ABBA, each letter two fingers that share a drain), so the row ends are
tail. The dummies have gate, source and drain on tail, which LVS drops as
shorted. dip and din swap tracks at the axis, so each spends half its
length beside the gate contacts.

The drawn cell is listed below, from ``make layout-quant`` on 2026-12-22
(``signoff extract signoff/quantizer.toml quantizer``, then ``signoff run
signoff/quantizer.toml --only drc,lvs,pex``), and LVS again on commit
c2b43f6 on 2026-12-23, after the schematic came to write each finger as a
device. Antenna rules were not run.

=============================  ==========================================
Quantity                       Value
=============================  ==========================================
Size                           29.6 um x 23.2 um (area_um2 686.57)
DRC                            no marker (kit's KLayout deck, Magic full)
LVS                            63 devices and 7 ports match (56 while
                               the schematic wrote the pair as one
                               device a side)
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

The kit's mismatch model applies its narrow-width factor to an instance's
total width. Until commit c2b43f6 the schematic wrote each side of the
comparator pair as one w = 4 nf = 4 device, which draws the mismatch of a
4 um device, while the layout draws, and the extraction returns, four 1 um
devices a side. The kit's formula gives a threshold sigma of 10.6 mV for a
1 by 0.3 um finger and 4.0 mV for the w = 4 nf = 4 device, so the pair's
expected offset sigma rose from 5.6 to 7.5 mV when the schematic came to
write each finger as its own device. The earlier statement that the
extracted offset was about 1.4 times the schematic's compared these unlike
netlists, and the layout itself adds little.

The trip point of ``quant_offset`` at tt is listed below, from ``signoff sim
signoff/duiquant.toml quant_offset --corner tt --samples 32 -j 2`` on the
extracted core and with ``--schematic`` on the schematic, each also with
``--seed 2``, on commit c2b43f6 on 2026-12-23. The first 16 samples of the
earlier schematic reproduce the 3.61 mV and those of the extracted core the
6.03 mV of the CI runs.

=============================  ==========  ===================  ==============
Case (tt, 32 samples a draw)   Extracted   Schematic, a device  Schematic, one
                                           a finger             device a side
=============================  ==========  ===================  ==============
Sigma, seed 1                  8.27 mV     5.44 mV              4.76 mV
Sigma, seed 2                  8.22 mV     6.62 mV              not run
Sigma, both draws              8.32 mV     6.08 mV              not run
Mean, both draws               +1.60 mV    -1.42 mV             +0.48 mV
Largest, both draws            +24.24 mV   -18.70 mV            +11.13 mV
=============================  ==========  ===================  ==============

The schematic still reads lower than the extracted core over these draws,
and the draws are the reason. In every run the offset follows the pair's
threshold difference with a slope of 0.88 to 0.99, and over 200 seeds that
difference has a sigma of 7.35 mV on the schematic and 7.41 mV extracted,
while the 32-sample sets happened to draw 5.13 and 6.65 mV on the schematic
against 7.76 and 8.03 mV extracted. About 7.7 mV (schematic) and 8.1 mV
(extracted) are therefore expected. Thirty-two samples leave the sigma
uncertain by about 13 %. In the loop the quantizer's offset is shaped like
its quantization error, and the offset row is reported only.

The nominal trip point of the extracted core, from ``signoff sim
signoff/duiquant.toml quant_offset --corner ss --samples 0`` and ``--corner
ff --samples 0`` on 2026-12-22, is -0.009 mV at ss and +0.918 mV at ff, and
the schematic's nominal trip point is 0.000 mV at every corner.

The planted layout fault (tests/faults/latch_clock_undelayed.patch) lands
the latch's metal4 clock strap on the clk_buf riser. ``signoff run
signoff/quantizer.toml --only faults`` on 2026-12-22 reported it caught
twice: by LVS, and by the extracted edge_spread row at 173 to 1499 ps.
With ``signoff sim signoff/duiquant.toml amp2 --corner tt`` on the same
day the amplifier bench ran clean with the extracted quantizer as its
load (phase margin 107.9 and 113.8 degrees).
7. Whole-circuit numerics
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

7.1 Settings tried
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

7.2 Choice
~~~~~~~~~~

A setting resolves the edges when it crosses the latch edge in steps of tens
of picoseconds and adds less than 10 ps, a tenth of the specification's
edge-spread limit, to the spread of the tightest trapezoidal setting
(reltol 1e-4, trtol 1) at tt and at ss. The defaults add 2.06 ns and
reltol 1e-3 with trtol 1 adds 33 ps at tt. reltol 1e-4 with the default trtol
adds 27 ps at ss. reltol 3e-4 with trtol 1 and a 20 ns step resolves the
edges at both corners and was the first choice, but its sine run read 4 dB
more in-band noise than the same run at reltol 1e-4 (section 7.4), so it
does not resolve the loop filter. Of the settings at reltol 1e-4 and trtol 1,
the 20 ns maximum step gave the same edges as 5 ns with the fewest time
points, 478 a period against 615, which is the cost that does not depend on
the machine's load. Gear takes 777 points a period at the same tolerances
for no better spread.

At the chosen setting the DC bench takes 289 to 298 s of CPU at tt and 309
to 392 s at ss, against 143 s at the defaults. It was not run at ff.

7.3 Spectral measurement
~~~~~~~~~~~~~~~~~~~~~~~~

SNDR is read by ``duiquant.spectrum``, which states its window and bin rules
in the module and serves the model and the transistor benches alike. The
window is a periodic 4-term Blackman-Harris. A tone takes its nearest bin and
4 bins each side, DC takes bins 0 to 3, harmonics are folded into the band and
counted as distortion with their signs, and the floor under each lobe is the
median of the 32 nearest noise bins over the median of as many exponential
variates. A 1 kHz tone at 1.024 MHz is coherent in any record of 1024 times a
power of two bits.

Until commit fb5fab9 the floor under each lobe was the mean of its 8 nearest
noise bins, and a distortion below the floor was clipped at zero. A spur
beside a lobe was then counted twice, once among the noise bins and once in
the floor under the lobe, and the clip kept the copy. A sine with white noise
and a -85 dBc spur 3 to 4 bins beside the signal lobe (true SNDR 84.86 dB,
65536 points) read 82.5 to 83.3 dB, and the ideal loop at -60 dBFS read
29.96 dB, where an idle tone beside the fourth-harmonic lobe raised that
lobe's floor. A median of 32 bins hardly moves for a spur, and a harmonic
that keeps its sign makes noise and distortion together exactly the band's
power outside the DC and signal lobes. The same cases now read 84.84 to
84.89 dB and 31.63 dB, and ``tests/test_spectrum.py`` holds spurs beside the
signal lobe, beside a harmonic lobe and past the lobe of a weak tone, each
within 0.3 dB of the true SNDR over eight seeds. A first version that counted
a harmonic below the floor as noise at its own power read SNR 0.43 dB high
on 8192-point noise records and failed the short-record test, so the sign
is kept instead. Where no harmonic stands above the noise, SNDR can
therefore read a little above SNR (31.63 against 31.47 dB at -60 dBFS).

The SNDR column below was read again with the present rule, and the 65536
point figure is unchanged. The earlier rule gave 81.5 +- 1.0 dB at 8192 bits
and 81.9 +- 0.6 dB at 16384 bits.

The record lengths that were weighed for the sine bench are listed below.
The SNDR column is the mean and standard deviation over 40 record positions
of an ideal loop with NTF (1 - 1/z)^2 at -6 dBFS, read by the same code with
the command that follows the table. The CPU column scales the run of
section 7.4.

=====  =========  ===========  ===============  ==============  ===============
Bits   1 kHz bin  Noise bins   Harmonics read   SNDR (dB)       CPU at tt
=====  =========  ===========  ===============  ==============  ===============
4096   4          refused      none             none            about 45 min
8192   8          11           3rd              81.9 +- 1.3     88 min
16384  16         29           2nd to 4th       82.3 +- 0.6     about 175 min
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
SNDR to about 1.3 dB, which separates a sound run from one broken by its
numerics (44 dB in the design review, 78.4 dB at reltol 3e-4) and shows a
loss of a few dB against the ideal loop. 16384 bits would double the run to halve
the scatter. At 8192 bits the second and fourth harmonics touch the
signal and third-harmonic lobes, so they stay among the noise bins and count
in SNDR without a figure of their own.

7.4 Sine run
~~~~~~~~~~~~

The whole circuit was run at tt with a -6 dBFS (0.6 V differential peak),
1 kHz sine by ``signoff sim runs/modulator_sine.toml modulator_sine --corner
tt --samples 0 -j 1 --out build/numerics-runs/NAME`` on 2026-12-22, with the
sine deck of commit c84f65d (later commits change only its comments) and the
include set as listed. These two runs were made on the first-cut ota1 and
the schematic quantizer, before the core was drawn. ``make modulator-sine`` makes the same run at the
committed setting. The record is the last 8192 of 8251 bits and starts at
70 us. The results of both runs
are listed below, with an ideal loop with NTF (1 - 1/z)^2 on the same 8192
clock instants for comparison. Every figure of this section was read with
the spectral rule of its day, before commit fb5fab9. The transistor records
were not kept, and the ideal loop's column reads 81.5 dB SNDR, 85.0 dB SNR,
-91.0 dBFS of noise and a third harmonic of -84.1 dBc under the present
rule (section 7.3).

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

The final circuits, with the widened ota1 of section 2.5 and the extracted
quantizer, were run once more by ``make modulator-sine`` (``signoff sim
runs/modulator_sine.toml modulator_sine --corner tt --out
build/make/modulator_sine``) on commit c1b3723 on 2026-12-22, at the chosen
setting. Its figures are listed below.

=====================  ==================
Figure                 Final circuits
=====================  ==================
SNDR                   83.4 dB
SNR                    83.4 dB
Signal                 -6.02 dBFS
In-band noise          -89.4 dBFS
late_edges             0
loop_edge_spread_ps    6.1
dout_rise_spread_ps    2.5
dout_fall_spread_ps    2.2
latch_step_ps          23
precharge_margin_v     1.796
CPU                    94 min
=====================  ==================

The whole circuit on transistors therefore reads 83.4 dB at tt, 9.4 dB above
the specification's 74 dB SNDR limit, which the model at slow-corner
parameters must still show. The extracted latch holds its edge in the loop
to 6.1 ps over 8192 periods, against 3 ps on its own bench at tt.


8. Amplifier margins
--------------------

The aim is at least 3 dB over the DC gain row (63 dB), a gain-bandwidth of at
least 4.0 MHz for ota1, and at least 10 degrees over every phase-margin row,
at every corner, temperature and crossing. The figures at the locked corners
below are from ``signoff sim signoff/duiquant.toml amp1 amp2 noise startup
--corner tt,ss,ff -j 2`` and those at the crossings from ``make -k -j 4
crossings`` (``crossing/amp1@CROSSING`` and ``crossing/amp2@CROSSING``), all
on commit 2ceea91, the circuits of section 12, on 2026-12-23.

===========  =====  =========  ========  ========  ========  ========  ========
Corner       Temp   amp1 gain  amp1 GBW  amp1 PM   amp1 CM   amp2 PM   amp2 CM
             (C)    (dB)       (MHz)     (deg)     PM (deg)  (deg)     PM (deg)
===========  =====  =========  ========  ========  ========  ========  ========
Limit               60         3         50        45        45        45
tt           -40    70.1       6.77      85.7      93.6      92.8      80.5
tt           85     70.2       7.38      86.6      92.2      96.8      76.2
ss           -40    68.7       5.04      80.4      85.7      92.9      83.3
ss           85     70.2       5.79      89.0      94.2      99.6      80.7
ff           -40    71.2       9.17      84.6      91.8      90.6      75.5
ff           85     69.2       9.62      82.3      88.4      93.3      70.0
ss_low_cold  -40    69.0       8.32      70.9      74.6      87.3      73.6
ff_low_hot   85     68.3       8.83      76.6      84.0      89.0      70.6
ff_high_hot  85     70.4       6.14      90.6      99.6      101.8     81.5
===========  =====  =========  ========  ========  ========  ========  ========

The least margins are 8.3 dB of gain (ff_low_hot) and 4.5 dB of
gain-bandwidth (ss and -40 C), 21 degrees on a differential loop (ota1 at
ss_low_cold) and 25 degrees on a common-mode loop (ota2 at ff and 85 C). Before the power work
the least were 7.6 dB, 4.0 dB, 32 degrees and 37 degrees. ota1's new
first-stage loop and its weak-inversion output stage cost 11 degrees of
differential margin at ss_low_cold, and the halved ota2 cost 12 degrees of
common-mode margin at ff and 85 C. ota2's gain-bandwidth, which has no row,
is 2.95 MHz at ss and -40 C.

9. DC offset budget
-------------------

There is no trim, so the bitstream mean carries every offset ahead of the
first integrator. ota1's input offset moves both virtual grounds, and the
loop then balances R1 against Rd1, which doubles it at the modulator input.
Full scale is the 1.2 V reference, so 1 mV there is 0.083 %FS. Offsets of
the comparator and of ota2 are divided by the DC gain of the integrators
ahead of them and do not count.

ota1's offset over 16 samples (``signoff sim signoff/duiquant.toml amp1
--corner tt --samples 16 -j 2``, signed figure input_offset_mv, on commit
2ceea91 on 2026-12-23) has a standard deviation of 0.74 mV and a largest
magnitude of 1.19 mV. Before the power work of section 12 the same 16
samples read 1.38 mV (mean -0.05 mV, largest
2.54 mV). That ota1 held the first stage's mean voltage at a replica through
a difference-difference pair, while the present one holds the output
current and has no replica. Which of its devices carried the difference was
not isolated.

The mismatch of R1 and Rd1 comes from the kit's res_high_po model, whose
body sheet resistance carries a relative sigma of 0.0206/sqrt(W L), with W
and L in um. A 0.35 by 300 um segment has 0.20 %, and the four segments of
each resistor draw independently, which gives 0.10 % a resistor. The head
term adds about 0.01 %, which is lost in the sum. A draw of 100
four-segment resistors in ngspice with the kit's mismatch switch on and
seed 1 gave 0.094 %. At a quarter-scale input R1p carries 0.30 V and R1n
none, and each Rd1 carries on average the current of its R1, so the four
resistors give 0.10 % of 0.42 V, or 0.42 mV at the input. The DAC driver's
output resistance, about 3 kOhm in the benches, adds to 1.2 MOhm, so even a
10 % mismatch of it moves the mean by under 0.01 %FS.

The budget is listed below.

==========================================  ===========  ==========
Contributor                                 Sigma (mV)   Sigma (%FS)
==========================================  ===========  ==========
ota1 input offset, doubled                  1.48         0.123
R1 and Rd1 mismatch                         0.42         0.035
Comparator and ota2                         under 0.01   under 0.001
Total                                       1.54         0.128
Three sigma                                 4.61         0.38
==========================================  ===========  ==========

The typical row allows 1 %FS on each of its four samples, which is 7.8
sigma. Before the power work the total was 0.233 %FS a sigma (2.79 mV),
and the history below belongs to that ota1. The last CI run of the first cut (``signoff run signoff/duiquant.toml`` on commit d56c48a,
first-cut ota1 with the same input pair) gave 0.0064 to 0.497 %FS over its
four samples, the worst of them 2.1 sigma out.

On the ota1 of the first sign-off the four samples read -0.337, -0.507, +0.028 and
-0.585 %FS, from the clean copy that ``signoff run signoff/duiquant.toml
--only faults -j 2`` simulates. Their decks were rerun in ngspice outside
signoff with the virtual grounds and the DAC nodes saved, as listed below.
The offset column is the mean of vgp - vgn over the window, doubled and
taken in %FS with the sign of the mean error.

======  ===========  ===========  ==========  ===================
Sample  Mean error   From ota1    Late DAC    Late edge, position
        (%FS)        (%FS)        edges       in the window
======  ===========  ===========  ==========  ===================
1       -0.337       -0.339       1           12 %
2       -0.507       -0.445       1           86 %
3       +0.028       -0.011       0
4       -0.585       -0.055       1           50 %
======  ===========  ===========  ==========  ===================

Each late edge comes about 490 ns after its period's regular DAC edge, just
after the clock falls, which is the latch flip at precharge that the design
review traced to the modulator deck's numerics. The sinc3 weight is largest
in the middle of the window, so the flip of sample 4 adds about 0.53 %FS
and those of samples 1 and 2 little. Without it the samples follow ota1's
offset within 0.07 %FS, as the budget expects.

With the numerics of section 7 and the extracted quantizer, the CI run of
2026-12-22 on commit 8716143 (``bash .ci/run`` on a fresh clone) gave the
four samples listed below, each with no late edge.

======  ==========  ======================
Sample  Mean error  Loop edge spread
        (%FS)       (ps)
======  ==========  ======================
1       0.292       15.7
2       0.435       6.3
3       0.044       28.3
4       0.005       3.8
======  ==========  ======================

The worst sample is 1.9 sigma of the budget out, and no sample carries a
flip, so the typical row's margin (0.57 %FS) is now set by ota1's offset.

On the circuits of section 12 the CI run of 2026-12-23 on commit c530990
(``bash .ci/run`` on a fresh clone) gave the four samples listed below, each
with no late edge.

======  ==========  ======================
Sample  Mean error  Loop edge spread
        (%FS)       (ps)
======  ==========  ======================
1       0.145       28.6
2       0.170       13.1
3       0.034       14.1
4       0.082       26.5
======  ==========  ======================

The worst sample is 1.3 sigma of the present budget out, and the typical
row keeps 0.83 %FS of margin.

10. Crossings
-------------

Each block's shortest bench was run once at each crossing that the
specification's ranges allow. The crossings are set in
``runs/crossings.toml``, which includes the project's configuration and adds
three corners with the locked vref and vcm. CI does not run them, and
``make -k -j 4 crossings`` reruns all twenty-two.

===========  =======  =======  ========  ======================
Crossing     Process  VDD (V)  Temp (C)  Resistors and capacitors
===========  =======  =======  ========  ======================
ss_low_cold  ss       1.62     -40       low
ff_low_hot   ff       1.62     85        low
ff_high_hot  ff       1.98     85        high
===========  =======  =======  ========  ======================

The rows' own temperature lists would override a crossing's temperature,
so every run sets it again with ``--at temp``, and signoff then prints
``temp=-40.0`` or ``temp=85.0`` after the crossing's name. signoff judges
every row of a bench at the corner that ``--corner`` names, so the power
rows, which the project sets at tt alone, are judged at the crossings too.
The modulator at ff_low_hot draws 47.5 uW, over the 45 uW of the power_low
row, and that run, and with it ``make crossings``, ends with an error. The
power figures at the crossings are shown and not held to a limit. ``make
-k`` runs the other crossings on.

The results are listed below, from ``make -k -j 4 crossings`` on commit
2ceea91, the circuits of section 12, on 2026-12-23. Every row held.

============  ===========  ===================  ==========  ======  =========================
Bench         Crossing     Figure               Limit       Status  Run
============  ===========  ===================  ==========  ======  =========================
amp1          ss_low_cold  gain 69.03 dB        60 dB min   met     crossing/amp1@ss_low_cold
amp1          ss_low_cold  GBW 8.32 MHz         3 MHz min   met     crossing/amp1@ss_low_cold
amp1          ss_low_cold  PM 70.9 deg          50 deg min  met     crossing/amp1@ss_low_cold
amp1          ss_low_cold  CM PM 74.6 deg       45 deg min  met     crossing/amp1@ss_low_cold
amp1          ff_low_hot   gain 68.34 dB        60 dB min   met     crossing/amp1@ff_low_hot
amp1          ff_low_hot   GBW 8.83 MHz         3 MHz min   met     crossing/amp1@ff_low_hot
amp1          ff_low_hot   PM 76.6 deg          50 deg min  met     crossing/amp1@ff_low_hot
amp1          ff_low_hot   CM PM 84.0 deg       45 deg min  met     crossing/amp1@ff_low_hot
amp1          ff_high_hot  gain 70.43 dB        60 dB min   met     crossing/amp1@ff_high_hot
amp1          ff_high_hot  GBW 6.14 MHz         3 MHz min   met     crossing/amp1@ff_high_hot
amp1          ff_high_hot  PM 90.6 deg          50 deg min  met     crossing/amp1@ff_high_hot
amp1          ff_high_hot  CM PM 99.6 deg       45 deg min  met     crossing/amp1@ff_high_hot
amp2          ss_low_cold  PM 87.3 deg          45 deg min  met     crossing/amp2@ss_low_cold
amp2          ss_low_cold  CM PM 73.6 deg       45 deg min  met     crossing/amp2@ss_low_cold
amp2          ff_low_hot   PM 89.0 deg          45 deg min  met     crossing/amp2@ff_low_hot
amp2          ff_low_hot   CM PM 70.6 deg       45 deg min  met     crossing/amp2@ff_low_hot
amp2          ff_high_hot  PM 101.8 deg         45 deg min  met     crossing/amp2@ff_high_hot
amp2          ff_high_hot  CM PM 81.5 deg       45 deg min  met     crossing/amp2@ff_high_hot
amp1          ss_low_cold  out_range_v 0.709 V  none        shown   crossing/amp1@ss_low_cold
amp1          ff_low_hot   out_range_v 0.708 V  none        shown   crossing/amp1@ff_low_hot
amp1          ff_high_hot  out_range_v 0.888 V  none        shown   crossing/amp1@ff_high_hot
amp2          ss_low_cold  out_range_v 0.745 V  none        shown   crossing/amp2@ss_low_cold
amp2          ff_low_hot   out_range_v 0.726 V  none        shown   crossing/amp2@ff_low_hot
amp2          ff_high_hot  out_range_v 0.904 V  none        shown   crossing/amp2@ff_high_hot
amp1          ss_low_cold  tail 111.0 mV        none        shown   crossing/amp1@ss_low_cold
amp2          ss_low_cold  tail 187.7 mV        none        shown   crossing/amp2@ss_low_cold
noise         ss_low_cold  16.54 uV             25 uV max   met     crossing/noise@ss_low_cold
noise         ff_low_hot   21.01 uV             25 uV max   met     crossing/noise@ff_low_hot
noise         ff_high_hot  24.00 uV             25 uV max   met     crossing/noise@ff_high_hot
startup       ss_low_cold  0.45 us              20 us max   met     crossing/startup@ss_low_cold
startup       ff_low_hot   0.07 us              20 us max   met     crossing/startup@ff_low_hot
startup       ff_high_hot  0.25 us              20 us max   met     crossing/startup@ff_high_hot
quant_delay   ss_low_cold  13 ps                100 ps max  met     crossing/quant_delay@ss_low_cold
quant_delay   ff_low_hot   11 ps                100 ps max  met     crossing/quant_delay@ff_low_hot
quant_delay   ff_high_hot  2 ps                 100 ps max  met     crossing/quant_delay@ff_high_hot
quant_offset  ss_low_cold  -0.009 mV            none        shown   crossing/quant_offset@ss_low_cold
quant_offset  ff_low_hot   0.336 mV             none        shown   crossing/quant_offset@ff_low_hot
quant_offset  ff_high_hot  0.918 mV             none        shown   crossing/quant_offset@ff_high_hot
modulator     ss_low_cold  0.020 %FS            2 %FS max   met     crossing/modulator@ss_low_cold
modulator     ff_low_hot   0.011 %FS            2 %FS max   met     crossing/modulator@ff_low_hot
modulator     ss_low_cold  33.4 uW              none        shown   crossing/modulator@ss_low_cold
modulator     ff_low_hot   47.5 uW              none        shown   crossing/modulator@ff_low_hot
model         ss_low_cold  SNDR 81.42 dB        74 dB min   met     crossing/model@ss_low_cold
model         ff_low_hot   SNDR 83.05 dB        74 dB min   met     crossing/model@ff_low_hot
============  ===========  ===================  ==========  ======  =========================

The output ranges at 1.62 V with the passives low are 0.71 to 0.75 V a
side, above the 0.54 and 0.48 V that the model's integrators swing at that
crossing (section 11). The tail of ota1's input pair keeps 111.0 mV at ss,
1.62 V and -40 C with the passives low, against 134.3 mV at the locked ss
corner. The noise with ff transistors and high resistors at 85 C is
24.00 uV, 1.00 uV inside the limit and above the 23.34 uV of the locked ss
corner.

The quantizer figures came out as before the power work, because the drawn
core is unchanged. The trimmed bias core settles in 0.45 us at ss_low_cold,
against 0 us before. At ss_low_cold the delayed clock arrives 20.9 ns after CLK,
9.1 times the slowest 2 mV decision (2.29 ns), and at ff_low_hot 18.4 ns,
20.9 times 0.88 ns. The modulator at these crossings had no late edge and
held the Q and QB crossing to 11.6 ps (ss_low_cold) and 6.6 ps (ff_low_hot).
The earlier table of this section, on the circuits before section 12, held
every row too, with ota1's least differential margin at 82.5 degrees and
the noise at ff_high_hot at 24.11 uV.

11. Behavioural model
---------------------

The SNDR, dynamic-range and agreement rows come from the loop model in
``duiquant/model.py``, whose equations are stated in the module. The model
bench (``duiquant.model_bench``, bench ``model`` in the sign-off
configuration) runs the block decks at its corner and temperature through
``duiquant.blocks``, with the quantizer extracted, writes their parameters to
``params.json`` and prints them, then runs the model. Each period is stepped
exactly with the matrix exponential of the two integrators. The DAC step
reaches each integrator at the latch edge plus the driver and that DAC
resistor's own delay. A period that ends with an amplifier output beyond its
range is stepped again in eight steps with the clamp at the end of each. The
model at ideal settings gives the same bitstream as a hand-integrated ideal
loop (tests/test_model.py).

11.1 Parameters
~~~~~~~~~~~~~~~

The parameters that the model took at the slow corner and at two crossings
are listed below. The ss columns come from ``make model-sndr`` and the
crossing columns from ``make crossing/model@ss_low_cold`` and ``make
crossing/model@ff_low_hot``, all on commit 2ceea91, the circuits of section
12, on 2026-12-23. Swings are a side, peak over the -6 dBFS record of 66560
periods.

=============================  ===========  ===========  ===========  ===========  ================
Parameter                      ss, -40 C    ss, 85 C     ss_low_cold  ff_low_hot   Deck
=============================  ===========  ===========  ===========  ===========  ================
R1 = Rd1                       1.282 MOhm   1.363 MOhm   0.960 MOhm   1.092 MOhm   dac_step
C1                             3.697 pF     3.697 pF     2.923 pF     2.923 pF     dac_step
R2                             1.648 MOhm   1.753 MOhm   1.234 MOhm   1.404 MOhm   dac_step
Rd2                            2.563 MOhm   2.726 MOhm   1.919 MOhm   2.184 MOhm   dac_step
C2                             1.964 pF     1.964 pF     1.547 pF     1.547 pF     dac_step
amp1 gain, GBW                 68.7 dB,     70.2 dB,     69.0 dB,     68.3 dB,     amp1
                               5.04 MHz     5.79 MHz     8.32 MHz     8.83 MHz
amp1 range (clamp)             0.712 V      0.719 V      0.709 V      0.708 V      amp1
amp2 gain, GBW                 66.5 dB,     68.6 dB,     66.9 dB,     67.9 dB,     amp2
                               2.95 MHz     3.55 MHz     4.99 MHz     5.50 MHz
amp2 range (clamp)             0.748 V      0.728 V      0.745 V      0.726 V      amp2
White floor (input)            277 nV/rtHz  348 nV/rtHz  241 nV/rtHz  312 nV/rtHz  noise
Flicker corner                 49.4 Hz      29.7 Hz      59.7 Hz      33.9 Hz      noise
Noise, deck and fit            18.85,       23.34,       16.54,       21.01,       noise
                               18.38 uV     22.66 uV     16.15 uV     20.43 uV
Comparator offset              -0.009 mV    -0.008 mV    -0.009 mV    0.336 mV     quant_offset
Regeneration time constant     277 ps       123 ps       277 ps       67 ps        quant_delay
Latch edge after CLK           21.64 ns     23.99 ns     21.64 ns     18.97 ns     quant_delay
Driver delay                   0.35 ns      0.31 ns      0.35 ns      0.19 ns      quant_delay
Rd1 delay                      9.71 ns      10.37 ns     5.26 ns      5.69 ns      dac_step
Rd2 delay                      46.4 ns      49.4 ns      26.0 ns      28.2 ns      dac_step
Zero-input outcome             0            0            0            0            quant_delay
=============================  ===========  ===========  ===========  ===========  ================

Before the power work of section 12 the ss columns read amp1 at 67.6 dB and
4.77 MHz (-40 C), amp2 at 3.18 and 3.50 MHz with R2 = 0.77 MOhm and
Rd2 = 1.2 MOhm nominal, and the noise deck 23.41 uV at 85 C.

The noise is fitted as S(f) = S_white (1 + f_corner / f) to the deck's
input-referred density from 1 Hz to 4 kHz, by least squares on its logarithm.
The fit integrates to 2 to 3 % less than the deck, so the model's thermal
noise is about 0.1 dB optimistic. The comparator's delay against overdrive
is fitted as t0 - tau ln|v|. A decision is taken as late, and replaced by the
latch's zero-input outcome, where that fit puts it after the delayed clock.
With the time constants above that happens only below about 1e-30 V, so in
practice only the first decision from reset takes the zero-input outcome.

11.2 Figures
~~~~~~~~~~~~

The model's figures at the same runs are listed below. SNDR is read on a
65536-point record at -6 dBFS and a coherent 1 kHz tone. The dynamic range
is full scale over the input level at which SNDR reaches 0 dB, interpolated
in dB between the two sweep points around it, on a sweep from -100 to
-1 dBFS.

=============================  ==========  ==========  ===========  ==========
Figure                         ss, -40 C   ss, 85 C    ss_low_cold  ff_low_hot
=============================  ==========  ==========  ===========  ==========
SNDR (limit 74 dB)             81.62 dB    80.31 dB    81.42 dB     83.05 dB
SNR                            82.74 dB    80.51 dB    82.92 dB     83.02 dB
Third harmonic                 -90.2 dBc   -90.1 dBc   -90.6 dBc    under floor
Dynamic range (stretch 82 dB)  85.57 dB    85.36 dB    85.99 dB     86.57 dB
SNDR without retiming          79.15 dB    80.54 dB    80.04 dB     83.52 dB
x1 and x2 swing                0.327,      0.323,      0.536,       0.456,
                               0.175 V     0.164 V     0.475 V      0.351 V
Clamped periods                0           0           0            0
Agreement (limit 1 %FS)        0.017 %FS   0.026 %FS   0.030 %FS    0.021 %FS
=============================  ==========  ==========  ===========  ==========

The least SNDR is 80.3 dB at ss and 85 C, 6.3 dB over the limit and 0.5 dB
above the 79.78 dB of the circuits before section 12. The first integrator's
noise is unchanged, and ota2 keeps a gain-bandwidth near 3 MHz slow and cold
(section 2.8), so the slower second integrator costs no SNDR. The SNDR of
one record moves by about 0.5 dB with small changes of the parameters. On
commit 7218966, whose ota1 had 1 um load fingers, the same run read 80.87 and
80.82 dB at -40 and 85 C. At ss_low_cold x1 swings 0.54 V a side against a
range of 0.71 V, so the clamp of design review F2 does not act at -6 dBFS.

Until commit 5a9877d the dynamic range was the mean of SNDR less the input
level over the sweep points from -70 to -30 dBFS. A one-bit loop's noise
floor falls as the level rises, so that mean read 1 to 2.8 dB above the
sweep's own 0 dB crossing (87.24 against 84.44 dB at tt on the committed
records of the first sign-off). On those same records the present rule
reads 86.15, 86.12, 85.16 and 85.86 dB at tt, ss (-40 C), ss at 85 C and ff,
where the earlier rule read 87.24, 85.78, 85.28 and 87.80 dB. The bottom of
the sweep is flat below 0 dB (at ff, -4.13 dB at -90 dBFS and -3.57 dB at
-95 dBFS), so the sweep crosses 0 dB once, between -90 and -85 dBFS.

Without retiming, the DAC would switch at the comparator's own decision,
which in the model moves with the overdrive by the fitted curve. At ss and
-40 C, where the 2 mV decision takes 2.3 ns, the model loses 2.5 dB, and
1.4 dB at ss_low_cold. At ss and 85 C the two read within 0.3 dB. At
ff_low_hot, where the comparator is fastest, the retimed loop reads 0.5 dB
less, because its fixed edge comes 25 to 35 ns after CLK against 6 to 13 ns
without retiming, and that extra loop delay costs more than the spread
saves. The retiming's gain is that the edge does not depend
on the input at any corner, which the edge-spread row holds.

11.3 Planted fault
~~~~~~~~~~~~~~~~~~

The fault ``ota1_pair_minimum_area`` draws the ota1 input pair as one 1 um
finger at 0.35 um length. In the fault run of the CI run of commit c530990,
on the circuits of section 12, the noise deck read 135.0 uV at ss and 85 C,
the fit put the flicker corner at 1.96 kHz, amp1's gain fell to 52.9 dB, and
the model read 71.90 dB SNDR (72.03 dB at -40 C), under the limit, with a
dynamic range of 78.7 dB. Agreement stayed at 0.013 %FS, because the DC mean
of either loop does not see the noise. On commit ac8a5fe, before section 12,
the same fault read 72.1 dB. The bias fault ``kick_drain_gate_swapped`` in the
same run left the reference off at -40 C, and the start-up row read 60 us at
three of its six runs.

11.4 Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DC agreement row compares the sinc3 mean of the model's bitstream with
that of the transistor modulator run of the same bench, for the input that
the transistor run measured. Both go through the same sinc3 code. In the CI
run of commit e708920 the two agree within 0.03 to 0.04 %FS at every corner.

The model was also compared with the transistor sine run of section 7.4
(``make modulator-sine`` on commit c1b3723), at tt with the parameters of
the model bench's tt run in the CI run of commit e708920. ngspice's
transient is noiseless, so the model ran without its noise, over 8251
periods of which the last 8192 were read, as on transistors. The command is
given after the table.

=====================  ===============  ================
Figure                 Transistors      Model, no noise
=====================  ===============  ================
SNDR                   83.4 dB          80.9 dB
SNR                    83.4 dB          83.1 dB
Signal                 -6.02 dBFS       -6.00 dBFS
In-band noise          -89.4 dBFS       -89.1 dBFS
Third harmonic         under the floor  -84.9 dBc
=====================  ===============  ================

The in-band floors agree within 0.3 dB and the SNDRs within 2.5 dB. The
difference is the third harmonic that the model resolves and the transistor
record does not. The ideal loop on the transistor run's instants shows it at
-85.6 dBc (section 7.4), so the tone belongs to the one-bit loop at the phase
of the record, and no block parameter was found missing. With its noise, the
model reads 80.4 to 84.0 dB over five seeds on 8192 bits and 81.8 dB on its
own 65536-point record, so an 8192-bit record scatters by about 2 dB.

::

    python3 -c '
    import dataclasses, json; from duiquant import bitstream, model, spectrum
    table = bitstream.read_table("build/make/modulator_sine/spec/modulator_sine/tt/modulator_sine.txt")
    bits = bitstream.sample_bits(table["time"], table["v(clk)"], table["v(dout)"], 1.8)[1][-8192:]
    loop = model.from_parameters(json.load(open("build/signoff/duiquant/spec/model/tt/params.json")))
    quiet = dataclasses.replace(loop, noise_white_v2_hz=0.0)
    for case in (bits, model.simulate(quiet, [model.sine(loop, -6.0)], 8251)[-8192:, 0]):
        print(spectrum.figures(spectrum.measure(case, 1.024e6, 4e3, 1e3)))'

12. Power
---------

The supply power at typical was brought from 64.7 uW to 42.4 uW, under the
45 uW of the project's power_low row, with every row that was met still met.
Each block's current is read from the power_split bench, a transient of the
whole circuit with every block on its own supply, averaged over 128 settled
periods with the quarter-scale DC input of the modulator bench. ``make
power`` runs it with the reference bench at tt. The split before the change
comes from commit 3d94d43 (the signed-off circuits with the bench added) and
after it from commit 2ceea91 (``make power``), both ``signoff sim
runs/power.toml power_split --corner tt`` on 2026-12-23. The budget is the plan's.

=====================================  ======  ======  ======  ======  ======
Item                                   Before  Before  After   After   Budget
                                       (uA)    (uW)    (uA)    (uW)    (uA)
=====================================  ======  ======  ======  ======  ======
ota1 input pair tail                   6.61    11.90   7.54    13.57   6.6
ota1 output stage, both sides          7.97    14.34   7.25    13.05   7.7
ota1 bias and CMFB, ib1 sink included  7.46    13.43   1.86    3.36    2.5
ota2, all branches                     11.36   20.45   5.24    9.43    5.7
bias core and VCMO divider             1.48    2.67    0.73    1.31    0.8
quantizer                              0.54    0.98    0.53    0.96
DAC driver, DOUT buffer                0.03    0.05    0.02    0.04
VREF (DAC resistors, switching)        0.77    0.92    0.59    0.71    0.6
Total                                          64.74           42.43
=====================================  ======  ======  ======  ======  ======

In the first-stage loop of the earlier ota1 the output stage drew 3.3 uA a
side at its operating point and about 4 uA in the running loop, because the
loop held the mean gate voltage of two near-exponential output devices, so a
differential swing on n1 raised their summed current. The present loop holds
that summed current itself, read by one output finger on each side against
a reference, so it draws 7.25 uA in the loop. On commit a340d01, with 1 um
load fingers, it drew 7.28 uA in the loop and 7.14 uA at the operating point
of the amp1 deck. The output stage has 28 fingers a side in weak inversion, so each sense
finger draws a 28th of its side. This loop also takes the place of the
replica, vbn and the difference-difference pair, and ota1 takes 0.25 uA from
the bias cell instead of 2 uA. The tail runs 14 % over its budget. It
carries the loads' current, which the eight-high reference of section 2.8
sets about 5 % above twelve times the reference, and it holds the
gain-bandwidth at ss and -40 C and the noise at ss and 85 C at or better
than before (5.04 MHz and 23.34 uV).

ota2 runs at half its current on the same topology. Its references run at
half a unit through two units in series, the replica stays at one unit
(section 2.8), and its Miller capacitor is 0.5 pF, which keeps the
gain-bandwidth at 2.95 MHz at ss and -40 C. The second integrator takes
R2 = 1.54 MOhm (nine segments of 171 um), Rd2 = 2.40 MOhm (fourteen of the
same segment) and C2 = 1.75 pF a side, which keeps Ts/(R2 C2) and
Ts/(Rd2 C2) and makes Rd2/R2 a ratio of counts, 14/9, 0.18 % from 2.4/1.54.
ota2's output common-mode sense resistors are 2.4 MOhm a side, so its output
sources keep about 80 % of their current in the loop. A copy of the
power_split deck on commit ddfd635 (the earlier ota1) read 0.93 uA at worst
against 1.15 uA of output PMOS at tt, and 1.86 against 2.36 uA before.

The bias core runs at 0.25 uA a branch with a 292 um degeneration resistor,
and the VCMO divider at 0.2 uA with 4.5 MOhm a side. Both sinks are one unit
of the core's diode, 0.25 uA each.

The reference current at tt, from the vref bench of ``make power`` on commit
2ceea91, is listed below with the other corners of ``signoff sim
runs/power.toml vref --corner ss,ff`` on commit 7218966, whose quantizer,
DAC driver and loop passives are the same. The held copy gives the DC current
through the DAC resistors, and the difference from a copy whose DAC toggles
every period gives the charge of one transition.

======  ==========  ===============
Corner  DC (uA)     Charge (fC a
                    transition)
======  ==========  ===============
tt      0.563       82.8
ss      0.526       94.1
ff      0.618       71.7
======  ==========  ===============

Before the change the same bench read 0.750 uA and 58.4 fC at tt (commit
e02449d). The DC current fell with the doubled Rd2. The charge rose because
Rd2 is twice as long, with twice the distributed capacitance to the
substrate, and has 13 joints with wire loads against 3.

13. Modes
---------

The modulator has two mode pins, CHOP and PD. CHOP chops ota1 at fs/16,
and PD powers the whole block down. Every whole-circuit run starts powered
down, so the power-down current and the wake-up time come from the corner
runs that CI makes anyway. The figures of sections 13.1 to 13.4 come from
``signoff sim`` runs of single benches on the circuits of commit 3d5d704
(before it, in the working tree, with the same cells), and the whole-circuit
runs there used a 430 us transient where the committed bench runs 440 us.

13.1 Chopper
~~~~~~~~~~~~

ota1 has four NMOS switches (nfet_01v8_lvt) between the virtual grounds and
the pair's gates, and four between the first stage's drains and the second
stage's gates, ahead of the Miller capacitors. chop_a high is the straight
phase, chop_b high the crossed one. The input switches are 2 um wide, 3.9
kOhm at ss and -40 C against the pair's 408 fF. At 1 um (10.8 kOhm) they took
6.3 degrees of phase margin at that corner, at 2 um 2.8 degrees. The output
switches carry no DC and are 1 um wide, 2.1 kOhm at the same corner.

The amp1 and noise benches run with the switches static, once in each phase,
and print each row's figure as the worse phase. Both phases gave the same
figures at every nominal corner. The worst figures of amp1 are 68.66 dB,
5.03 MHz, 77.6 and 85.7 degrees, all at ss and -40 C (80.4 degrees without
the switches). The switches add 0.04 uV to the noise at ss and 85 C (23.38
against 23.34 uV).

Three things failed on the way.

- Tight tolerances set before amp1's operating point made every later AC
  analysis start from true gmin stepping. The operating point and the AC
  runs now use the default tolerances and only the output sweep the tight
  ones.
- A const vector shadows a plot vector of the same name, so a ``let`` in the
  second phase's pass wrote into the first phase's copy. Every copy now
  carries the phase as a suffix.
- amp1 now takes 125 to 152 s a corner against 47 s. Each of the 201 points
  of the output sweep already needed gmin stepping before the change, about
  45 s a sweep, and with the switches dynamic gmin stepping fails there and
  true gmin stepping takes 70 s. Running the sweep in both phases doubles
  it. The cause lies in ota1 with its own network and was not found.

The offset over 16 mismatch samples is read from a separate short bench,
``amp1_offset``, which runs only the operating point in both phases (3 s
against 130 s for amp1). The mean of the two phases' signed input offsets
cancels the first stage's offset and leaves the second stage's divided by
the first stage's gain. The switches carry no DC there, so their charge
injection, clock feedthrough and the settling after each swap do not show,
and the static figure is a lower bound of the residual. The chopped whole
circuit carries all of them (section 13.5).

13.2 Chop divider
~~~~~~~~~~~~~~~~~

The divider is a ripple counter of four static master-slave toggle
flip-flops with clocked feedback, 90 MOSFETs in all with the clock gate,
the reset and the output drivers. The first stage toggles on CLK's falling
edge, so chop_a and chop_b swap every eight periods, 1.0 to 2.6 ns after the
falling edge, half a period away from the decision. The reset holds every
stage while PD is high, while the bias cell's start node is high (section
13.3) or while CHOP is low, and the clock of every later stage is then
frozen, so each reset device pulls a node that nothing drives. The cell
also gates the quantizer's clock, which is held low in power-down.

The following failed on the way.

- Times read back alone near 50 us keep seven digits, so skews came out on a
  10 ps grid. Every delay is now a trig/targ measure.
- At ff and 85 C a pfet_01v8 of L = 0.15 um leaks about 50 nA/um off, and
  the first cut drew 364 nA in power-down. Every PMOS of the cell has L =
  0.18 um, which gives 12.3 nA.
- A 1 um clock PMOS in the gate gave clk_quant 0.22 ns rise and 0.35 ns fall
  at tt. 3 um gives 0.26 and 0.30 ns.
- With minimum-length master pass gates a stage toggled twice at ff when 20
  fF was added on one of its clock nodes. Master gates of L = 0.5 um hold to
  40 fF there.
- A start pulse shorter than half a clock period did not reset the first
  stage's slave. An NMOS on that node makes the reset asynchronous.

A leaner cell was tried because of CPU time (section 13.4). Without the
output drivers it has 86 devices and twice the skew between chop_a and
chop_b (213 against 102 ps at ss and -40 C), and every static flip-flop with
fewer than 16 devices either has a race on the master's hold loop or writes
against a weak keeper. The 90-device cell was kept.

13.3 Power-down
~~~~~~~~~~~~~~~

In the bias cell PD pulls nbias low through its own NMOS, which stops the
core, holds the start node low through another, and opens the start-up's
pull-up stack and the VCMO divider with a PMOS each. Without the last three
the start-up fires whenever nbias is low, and the cell draws about 14 uA.
The start node is a port now, because it also resets the chop divider.
Each DAC switch in the DAC driver has its own gate, a NAND2 of q and pdb on
the PMOS and a NOR2 of q and pd on the NMOS, so that PD turns both off and
dp and dn float. The two NANDs share their footer and the two NORs their
header. DOUT is the inverse of the dp PMOS gate, so it is held low in
power-down.

The following failed on the way.

- The startup bench read ``v(xdut.start)``, which is a port of the cell now,
  and gave no value. It reads ``v(start)``.
- At ff and 85 C the first cut drew 688 nA in power-down, 219 nA of it in the
  DAC driver's minimum-length PMOS and 46 nA in the divider switch. Every
  PMOS that is off with the full supply across it in power-down has L =
  0.25 um now, and the two cells draw 0.44 nA together.
- With 1 um NAND pull-downs dp rose in 200 ps and fell in 172 ps at tt. 1.5
  um pull-downs and a 2.5 um header keep rise and fall within 25 ps at
  every corner.
- A 2/0.15 um divider switch lowered vcmo by 0.18 mV and leaked 45 nA at ff.
  4/0.25 um lowers it by 0.13 mV and leaks under 0.3 nA.

The DAC delay after the latch fell from 0.23 to 0.06 ns at tt, because q and
qb now drive small gates. The latch edge spread stays at 3, 10 and 3 ps at
tt, ss and ff on the quant_delay bench.

The powerdown bench holds the bias cell, both amplifiers in their
integrators and the DAC driver in power-down after a supply ramp. The
current in power-down, VDD and VREF together, is listed below (``signoff sim
signoff/duiquant.toml powerdown``). Most of it is the leakage of the
amplifiers' pfet_01v8_lvt devices, whose gates sit at their sources once
the bias stops.

======  ======  ==========  ==========  ==========  ==========
Corner  Temp    Total (nA)  ota1 (nA)   ota2 (nA)   INP (nA)
======  ======  ==========  ==========  ==========  ==========
tt      27      18.3        12.8        5.3         125
ss      -40     0.18        0.07        0.08        84
ss      85      29.4        20.9        8.3         130
ff      85      393         287         105         177
ff      -40     7.9         4.9         2.9         116
======  ======  ==========  ==========  ==========  ==========

The input pins still carry 40 to 180 nA in power-down. dp and dn float, but
a path runs from each pin through R1, Rd1, the floating DAC node and Rd2 to
R2 and x1, where ota1's output NMOS sinks it, because its gate sits near 1 V
with the first stage's tail leaking into it.

13.4 CPU time of the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The modes took the whole circuit from 168 to 286 MOSFETs, 90 of them in the
chop divider, and one tt run of the modulator bench from 5.8 to 12.4
minutes. The time points stayed nearly the same (236,000 against 204,000),
so the time follows the device count. A 90 us copy of the tt deck took 132 s
as it stands and 85 s with the divider replaced by four devices, with the
same number of time points. The same copy took 108 s with ``.option
bypass=1``, but its bits differed from 69 us on and x1 by up to 7 mV before
that, so bypass was not taken. With ``.option klu`` it took 109 s and gave the
same bits over the whole run, with x1 within 0.04 mV. The modulator decks
use KLU now, which no .noise deck includes. PD falls at 15 us and the run
ends at 440 us, 50 us after PD falls, against 450 us before. One tt run
then took 10.0 minutes (430 us).

13.5 Wake-up
~~~~~~~~~~~~

Wake-up ends at the first period after which every period holds its
supply current within 2 % of the settled value and both integrator outputs
within the range that they span in the settled window, the last 384
periods. A sinc3 window weights its first periods too little to show the
loop's own settling (design review, D9), and its reading is printed beside
as wake_sinc3_us. At tt the two read 19.9 and 0.42 us, at ss 26.8 and 0.42
us, at ff 34.6 and 0.42 us (modulator bench, 430 us run). In the settled
window one period's supply current departs from the settled mean by at most
0.8 % at tt. The DC mean window starts 40 us after PD falls in a 430 us run
and 50 us in the 440 us run of the bench, and the bench fails if it starts
before wake-up ends.

The whole circuit at the three corners (430 us run) read the figures below.

======  ==========  ==========  ==========  ==========  ==========  ==========
Corner  Mean error  Power       PD current  INP in PD   INN in PD   Wake-up
        (%FS)       (uW)        (uA)        (nA)        (nA)        (us)
======  ==========  ==========  ==========  ==========  ==========  ==========
tt      0.058       42.70       0.062       225         114         19.9
ss      0.049       25.65       0.0013      183         83          26.8
ff      0.024       66.46       0.923       297         218         34.6
======  ==========  ==========  ==========  ==========  ==========  ==========

In the 440 us run of CI (commit ded140d) the wake-up reads 19.9, 26.8 and
50.2 us at tt, ss and ff. At ff the supply current is settled from 13 us on,
and the periods that fail after it are those in which x1 or x2 lies just
outside the range that the 384 settled periods span, the last of them
48.3 us (x1) and 49.2 us (x2) after PD falls, 1 us ahead of the DC window.
The rule's settled range comes from a finite window of a chaotic loop, so
an excursion of the states shortly before the window sets the figure, and
the ff run passed the bench's check that the window starts after wake-up
by 0.0004 us. A rule with a margin on the settled range, or a longer run,
would remove that hazard. Neither was tried in this step.

At ff and 85 C the power-down current is 0.923 uA, 8 % inside the project's
1 uA row. The blocks of the powerdown bench give 0.39 uA of it, and the
quantizer core, whose minimum-length PMOS cannot be redrawn in this step,
and the divider most of the rest.

13.6 DC error with chopping
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The four mismatch samples of the typical bitstream-mean rows read the
signed errors below, chopped in the CI run of commit ded140d and unchopped
with the same seeds in ``signoff sim signoff/duiquant.toml modulator
--corner tt --at chop_on=0 --samples 4`` on the same commit. The nominal
circuit read +0.058 %FS chopped (CI) and +0.012 %FS unchopped.

======  ==============  ==============
Sample  Chopped (%FS)   Unchopped (%FS)
======  ==============  ==============
1       -0.008          -0.072
2       -0.006          -0.046
3       +0.027          +0.198
4       -0.030          +0.168
======  ==============  ==============

The worst chopped sample is 0.030 %FS against the dc_mean_chopped row's
0.15 %FS, and the worst unchopped one 0.198 %FS. The unchopped sample 2
woke up in 47.3 us, 2.7 us ahead of its DC window.

``make offset-drift`` on commit a7bab32 ran the whole set, 16 samples and
the nominal circuit at -40, 27 and 85 C, chopped and unchopped, 102
whole-circuit runs eight side by side in 2 h 51 min, and every run gave a
figure. Each cell below gives the mean, the standard deviation and the
largest magnitude of the 16 samples' signed errors, in %FS, as
``duiquant.drift`` printed them.

=====  ========================  ========================
Temp   Chopped (%FS)             Unchopped (%FS)
=====  ========================  ========================
-40 C  +0.000, 0.039, 0.095      -0.060, 0.193, 0.348
27 C   +0.013, 0.035, 0.063      -0.056, 0.194, 0.341
85 C   +0.035, 0.066, 0.122      -0.055, 0.193, 0.338
=====  ========================  ========================

The first four samples at 27 C read as in the table above, in both
modes. The worst chopped sample is 0.122 %FS at 85 C, inside the 0.15 %FS
of the dc_mean_chopped row, which is judged at 27 C; the worst unchopped
one is 0.348 %FS at -40 C. Chopping divides the spread by five at 27 C and by three at 85 C.
The unchopped error keeps its size over temperature sample by sample, as
an input offset would, while the chopped residual grows at 85 C with a
sign that follows the sample; its cause was not looked into. The nominal
circuit read +0.062, +0.058 and +0.020 %FS chopped and +0.010, +0.012 and
+0.018 %FS unchopped at -40, 27 and 85 C.

13.7 CI time
~~~~~~~~~~~~

The store that this section describes was removed in section 14.3.

The CI run of commit ded140d took 48 min 42 s, of which the modulator's
specification rows took 2042 s and its planted faults 756 s, against 25 min
29 s for commit c530990. Throughout it, one or two whole-circuit runs of
section 13.6 shared the machine's eight cores with it. CI then held eleven
whole-circuit runs in its specification rows and two in the model fault.

Two changes take whole-circuit runs out of CI. The model bench and the
modulator bench simulated the same deck at tt, ss and ff, each on its own.
Both benches now compose the deck in the same way and run it through
``duiquant.store``, which keeps one run for each hash of the deck with its
included files read in place, the simulator's start-up file and ngspice's
version. The second bench to reach a run waits for the first and takes its
files. In ``signoff sim signoff/duiquant.toml modulator model --corner tt
--at temp=27 --samples 0`` on commit 1585dce the whole circuit was
simulated once, and the two benches read the figures of the CI run of
ded140d (mean error 0.057662 %FS, power 42.698 uW, model agreement
0.0640869 %FS). The first key took in the comment lines of the cell file,
whose first line names the bench, so the two benches never met on a key;
comments and blank lines are now left out of it. A bench that signoff stops
at its time limit leaves its ngspice running, and the next bench that
takes the key's lock clears the folder and simulates anew beside it. The
run is then made twice but its result is not mixed, and ngspice is not yet
tied to its bench's process. The planted fault ``ota1_pair_minimum_area`` was aimed at
the sndr row, whose rerun holds two whole-circuit model runs at ss. It is
now aimed at the noise row, which the pair's area sets directly. On a
patched copy the noise deck read 116 to 135 uV against the 25 uV limit at
the three corners, in 16 s.

This machine runs the whole circuit about 1.8 times as slowly as the one
of section 13.4, where a 90 us copy took 132 s. A 60 us copy of the tt deck
took 158 s here with one other run beside it, 187 s with two and 314 s with
seven. In the first CI run of
this step (commit 67faad4) the whole-circuit runs took 36 to 39 minutes
each with seven side by side, and the run at ss passed the bench's
40-minute allowance and was stopped, so that run was abandoned. The
modulator and model benches now allow 120 minutes, because a bench that
waits for another's run counts that wait too.

Looser step control was tried on the 60 us copy to cut the time points. A
clock period holds about 530 of them: 154 within 15 ns of the rising edge,
90 at the delayed edge, 224 around the falling edge, where the comparator
resets and the divider toggles, and 64 across the quiet stretches. trtol
2, 4 and 7 cut the Newton iterations by 16, 29 and 38 % and reltol 2e-4 by
17 %, with the same 44 bits, but x1 at the clock edges moved by up to 8.4,
22.1, 50.3 and 2.7 mV against the present settings. ``xmu=0.3`` saved
nothing and moved the DOUT edges by 35 ps. None was taken, because the
largest saving falls far short of the factor of two that the 30-minute aim
needs on this machine, and the edge timing is what the bench must hold.

The CI run of commit 74113f8 took 93 min 32 s and ended SIGNOFF PASS in
both configurations, with 201 tests passed and nothing pending. Its
specification rows took 4692 s and its planted faults 608 s. It held eight
whole-circuit runs, the modulator bench's at tt, ss and ff and at four
mismatch samples, which the model bench shared at its own corners, and the
model bench's at ss and 85 C, against thirteen before. Every figure
matched the CI run of ded140d. Eight whole-circuit runs of section 13.6
ran beside it at the lowest priority and took the cores that it left idle.

The 30-minute aim was read as missed from that run, but its whole-circuit
runs had shared the cores with eight more. The third attempt, commit
a7bab32, made two changes. The powerdown bench solves with Sparse: with KLU,
Newton lost convergence on the nodes that float in power-down, the time
step alternated between 20 and 0.3 ns at about 45 iterations a step, and
the bench took 256 s at tt and 85 C, against 8 s with Sparse and the same
figures within 1e-4 relative (pd_current_blocks 393.119 nA at ff and 85 C
in ``signoff sim signoff/duiquant.toml powerdown``, against 393.118 in CI).
The planted fault startup_armed_in_power_down, aimed at that bench, had
taken 601 s of the faults' 608 s. And ``make check`` gives the modulator's
configuration one job slot more than cores, so that the model's own whole
circuit at ss and 85 C starts beside the modulator bench's seven instead of
after them.

The amp1 bench spends half its time (50 of 96 s, alone, at tt and 27 C) in
the output-range sweep, whose 402 points each took dynamic gmin stepping,
about 700 Newton iterations a point, alike with the present tolerances,
with ngspice's default ones, with a 1 Ohm servo resistor and without the
quantizer load. The cause was not found, and the sweep stands.

The CI run of commit a7bab32, with nothing else on the machine, took 21 min
55 s and ended SIGNOFF PASS in both configurations, with 201 tests passed
in 45 s, the modulator's specification rows in 1140 s and its faults in
53 s. Its eight whole-circuit runs took 709 to 817 s each, eight side by
side with the model bench's block decks. Every row's figure and every
model record matched the CI run of 74113f8 except pd_current_blocks, which
moved in its sixth digit with Sparse. The share of each change in the
time saved against 93.5 minutes was not measured apart, and whether this
session's machine differs from that run's was not checked.

14. Mismatch, settled power-down and benches of their own
---------------------------------------------------------

This step mends the faults that the review of the modes found (design
review, section 5): ota1's output stage over mismatch, the current that
power-down left through the input pins, the runs that two benches shared,
the model that no circuit fault reached and the chopped DC error at 85 C.

14.1 ota1 over mismatch
~~~~~~~~~~~~~~~~~~~~~~~

What failed: at ss and -40 C over 16 mismatch samples of amp1 on commit
a39a94c, ota1's output stage carried 0.22 to 3.39 uA a side (sigma 0.69 uA),
and sample 7 read 55.1 dB of DC gain and a phase margin of -78.9 degrees.

Cause: the output current was the sense fingers' copy of I(xmref) - I(xmx),
about 0.39 less 0.30 uA of weak-inversion current, so every mirror error
reached the output stage about four times over.

Fix: the output PMOS sources (xm8p, xm8n) are a fixed mirror of the bias
current, through a sink xmsb that copies xmx and a diode xmdb of one
source finger, so the output current is a product of mirror ratios. One
common-mode loop compares the outputs' mean with vcmo and trims part of
the first-stage tail (xmtrim beside the fixed xmtail, about 70 % of the
loads' current), which moves n1 against the fixed sources. The bias group
is drawn at L = 4 um and the output and tail mirrors in regular-VT PMOS,
which spread about half as much as low-VT at the same area. The device
count fell from 55 to 53 instances. The rows amp1_gain_mismatch and
amp1_pm_mismatch hold 60 dB and 50 degrees in each of 16 samples at ss and
-40 C, on amp1_mismatch, amp1's small-signal deck without its output sweep
(both include ``benches/amp1_small_signal.spice``, so a sample is the same
die in both).

In the CI run of commit 8fc8c52, and with 32 samples on commit fe717c9
(``signoff sim signoff/duiquant.toml amp1_mismatch --corner ss --samples
32``, the same circuit):

=========================  ==================  ==================
Figure, ss and -40 C       16 samples (CI)     32 samples
=========================  ==================  ==================
Output current a side      1.82 to 2.75 uA     1.86 to 2.84 uA
DC gain                    70.82 to 73.36 dB   70.82 to 73.69 dB
Phase margin               74.9 to 89.0 deg    74.9 to 90.6 deg
Common-mode phase margin   66.9 to 72.8 deg
=========================  ==================  ==================

Before the change, 16 samples at the same seeds gave 0.22 to 3.39 uA a
side (sigma 0.69 uA), against a sigma of 0.25 uA after it on fe717c9.
Every sample clears the aim of 63 dB and 60 degrees. The rest of the
spread is the bias current's own mismatch (8.6 % a sigma) and the mirror
ratios' (4.4 %). At the nominal corners in the same CI run ota1 keeps at
least 72.17 dB, 5.03 MHz, 79.5 degrees and 70.2 degrees of common-mode
margin (against 68.66 dB, 5.03 MHz, 77.6 and 85.7 degrees in the CI run of
a7bab32), and the noise at ss and 85 C is 23.41 uV against 23.38 uV. Its
output range is 0.739 V least, and it draws 15.98 uA at tt in the power
split of fe717c9 (7.18 uA tail, 7.09 uA output stage, 1.71 uA bias and
loop), against 16.65 uA on commit 2ceea91. amp2 over the same 16 seeds on
fe717c9 keeps 70.4 to 109.1 degrees, 63.88 dB least and 2.70 to 4.57 uA of
supply current.

Attempts that failed on the way, on the same bench:

- The whole tail from the loop's diode: common-mode margin 50.9 degrees
  least, because the loop then set the whole first-stage current.
- A fixed tail of w = 64 um left too much to the trim; w = 88 um, about
  70 % of the loads' current, was kept.
- 0.2 pF across the sense resistors, and xmref alone at L = 4 um, were
  tried and not kept; their figures were not recorded.
- Doubling the sink and the diode raised the overhead to 2.01 uA against
  1.71 uA.

The specification asks for common-mode feedback on each stage, and ota1
now has one loop around both. Two second loops were tried on the circuit
of fe717c9 and read by their return ratio with the first loop closed: a
trim of the output sources from the sensing pair's other drain (one and
two fingers a side) peaked at -26 dB and never crossed 0 dB, and a loop
from sense fingers onto a second tail trim gave -31 dB at DC and -10 dB at
its peak. With the first loop closed, a second loop sees the first one
correct what it senses. The single loop stays, and the pending list holds
``ota1_cmfb_each_stage`` with this reason.

14.2 Settled power-down
~~~~~~~~~~~~~~~~~~~~~~~

What failed: held 300 us in power-down at tt, INP and INN carried 121 and
118 nA, and at ff and 85 C the settled circuit drew 1.11 uA against the 1 uA
row, which CI had read as 0.92 uA 1 to 5 us after the supply ramp.

Cause: with the bias stopped, ota1's first-stage outputs floated to about
1 V through the leaking tail, its output NMOS conducted, and each pin's
current ran through R1, Rd1, the floating DAC node, Rd2 and R2 into x1. The
floating nodes settle through megohms, with time constants of 20 to 26 us,
so a reading within 5 us of the ramp was taken while capacitors charged.

Fix: ota1 and ota2 take PD. A small inverter in each makes pdb, and in
power-down PMOS ties pull the mirror input (ibias), the tail trim's gate
and the gate of the fixed tail and output sources to VDD, and NMOS ties of
L = 0.5 um pull the second stage's gates n1 to ground, so that no node that
sets a current floats (xoff_* in each cell).
``benches/powerdown.sp`` wires every block of the top level on its own 0 V
source, as ``circuits/modulator.spice`` does (a test compares the two
wirings), holds PD for 160 us after the ramp with the clock held, solves with
Sparse, and reads every figure over 160 to 170 us, with each figure's
change since 110 to 120 us printed as its drift. pd_current and
pd_current_blocks are read from it now, and the new row pd_pin_current
holds max(\|I(INP)\|, \|I(INN)\|) to 100 nA, at every corner at -40 and 85
C. The whole-circuit runs keep their short power-down for wake-up, and
their power-down figures are printed as pd_unsettled_* and judged by no
row.

At 27 C on commit 67eba8b (``signoff sim signoff/duiquant.toml powerdown
--at temp=27``) the settled figures are:

======  ===========  ==========  ==========  ==========
Corner  Total (nA)   Blocks      INP (nA)    INN (nA)
                                 (nA)
======  ===========  ==========  ==========  ==========
tt      3.31         0.68        19.94       -19.92
ss      0.45         0.17        18.32       -17.87
ff      43.9         5.37        21.40       -23.78
======  ===========  ==========  ==========  ==========

The 20 nA a pin is the network's own differential path at quarter scale,
0.3 V across R1, Rd1, Rd2 and R2 of both sides, which no gating removes.
Each pin's drift between the two windows is under 0.8 nA.

14.3 Benches that share no run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed: ``duiquant.store`` (section 13.7) kept each whole-circuit run
under build/store by a hash of its deck, handed it from the modulator bench
to the model bench and back, and served it to later commands on the same
checkout, where benches are to share no result and nothing is to keep a
run. A bench stopped at its limit also left its ngspice running.

Fix: the store and its tests are removed. The modulator bench runs the
whole circuit at its corner or sample. In its nominal runs (SIGNOFF_SEED
empty) it then runs the block decks and the model's quarter-scale DC run at
the same corner, one ngspice at a time, and prints agreement_pct and
model_mean_pct beside mean_error_pct; in a mismatch run it does not, since
the kit draws each device's mismatch in the order in which a deck expands
its instances, so ota1 in amp1's deck and in the whole circuit are
different dies at the same seed. The model bench runs the block decks and
the model only. Every ngspice runs through ``subprocess.run`` in the
bench's own process group, which signoff kills when the bench ends or
passes its limit, and a SIGTERM handler stops a running one on the way out.
CI holds seven whole-circuit runs (tt, ss, ff and four samples at tt)
against eight, and the block decks run once more at each nominal corner.
The modulator bench allows 60 minutes a run and the model bench 20.

The CI run of commit 8fc8c52 (``bash .ci/run`` on a fresh clone with an
empty HOME) took 38 min 15 s and ended SIGNOFF PASS in both
configurations, with 263 tests passed in 50 s, the modulator's
specification rows in 1727 s and its faults in 458 s. It did not have the
machine to itself: the sine run of section 14.4 ran beside it at a higher
priority and six runs of section 14.6 at a lower one, so its times are not
comparable with the 21 min 55 s of the CI run of a7bab32, which had the
machine alone, or the 22 min 40 s of the review's run of a39a94c. No CPU
time was recorded for each bench; the wall time of each run folder, from
its files' times, was:

==================================  =====================  =====================
Run                                 a7bab32 (alone)        8fc8c52 (loaded)
==================================  =====================  =====================
Whole circuit, tt, ss and ff        709 to 817 s, shared   1088 to 1210 s
                                    with the model bench
Block decks and model DC run after  (in the model bench)   247 to 301 s
a nominal whole circuit
Whole circuit, each of 4 samples    709 to 817 s           1123 to 1195 s
Model bench, each of 5 runs         (shared runs)          269 to 420 s
Faults                              53 s                   458 s
==================================  =====================  =====================

The faults take longer because second_integrator_capacitor_tenth reruns
the model bench at ss, -40 and 85 C (456 s).

The CI run of commit 3925a9c (the same circuits and benches, with the
documents of this section), with the machine to itself, took 28 min 30 s
and ended SIGNOFF PASS in both configurations with every figure as in the
run of 8fc8c52: 263 tests in 35 s, the specification rows in 1163 s and the
faults in 454 s. Its seven whole-circuit runs took 693 to 755 s each
(against 709 to 817 s for eight at a7bab32), and the block decks and model
after each nominal run 201 to 226 s. The 30-minute aim holds with 1.5
minutes to spare, against 21 min 55 s before, the difference being the
model fault's rerun and the block decks that now run after each nominal
whole circuit instead of sharing its run.

14.4 CPU time of the sine run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed: ``make modulator-sine`` took 94 CPU-minutes at tt on commit
c1b3723, and on commit a39a94c its 8192-bit run was stopped at its
240-minute limit, beside five other simulations.

The sine deck was stopped at 70 and at 270 us on both commits (tt, the
same deck, ``rusage`` in the log) and the stretch between compared:

==============================  ==============  ==============
70 to 270 us at tt              c1b3723         a39a94c
==============================  ==============  ==============
MOSFETs                         148             286
CPU                             182 s           390 s
Time points                     125,000         149,000
Newton iterations               405,000         490,000
Iterations a time point         3.24            3.29
CPU an iteration                0.31 ms         0.56 ms
Time points a clock period      447             527
==============================  ==============  ==============

Cause: the cost follows the device count. The chop divider (90 MOSFETs),
the DAC driver's gates and ota1's chopper doubled the devices and raised
the cost of an iteration by 1.8 times; the divider's toggling in the
falling-edge window added about 44 points a period (182 to 226 in that
window), 20 % more points in all. About 27 % of steps were rejected on
both commits, and no stretch around the chop edges stood out. KLU, which
the decks use, took 101.8 s against 107.2 s with Sparse over the first 70
us. The rest of the threefold was the load of the machine: five other
simulations beside it. The numerics of section 7 were not loosened, and
no mend short of fewer devices was found; the divider's leaner variants
failed (section 13.2).

Fix: the run writes its analysis time (``rusage time``) to its log, and
``runs/modulator_sine.toml`` allows 480 minutes, about twice the estimate
of 262 CPU-minutes for 8.07 ms from the stretch above.

``make modulator-sine`` on commit 67eba8b (the circuits of 8fc8c52) then
finished in 11021 s of analysis time, 184 CPU-minutes, 1.96 times the 94
minutes of c1b3723, about the ratio of the device counts. It ran at a
higher priority than everything else on the machine, with CI and up to
eight other whole-circuit runs beside it.

The same run measured the chopped transistor SNDR for the first time, and
it fails the specification's number:

=========================  =================  =====================
Figure                     c1b3723,           67eba8b,
                           unchopped          chopped
=========================  =================  =====================
SNDR in 4 kHz              83.4 dB            66.35 dB
SNR in 4 kHz               83.4 dB            68.97 dB
Signal                     -6.02 dBFS         -6.02 dBFS
In-band noise              -89.4 dBFS         -74.99 dBFS
Third harmonic             under the floor    -69.8 dBc
Late DOUT edges            0                  0
Q and QB crossing spread   6.1 ps             3.2 ps
=========================  =================  =====================

The in-band noise is 14.4 dB higher and odd harmonics appear (a plain
Blackman transform of the same 8192 bits puts the fifth near -68 dBc as
well). In that transform the noise is flat from 0 to 8 kHz, at -91 dB a
125 Hz bin, and rises at about 40 dB a decade above it (-81 dB from 8 to
16 kHz, -68 dB from 16 to 32 kHz), so a white floor that the loop does not
shape sets the band. A transient carries no device noise, so the floor is
the circuit's own deterministic behaviour.

The cause of the loss was not separated, and chopping is not excluded.
The unchopped mode's SNDR on the present circuits is not measured, and the
changes between c1b3723 and now, chopping, the lower-power amplifiers of
section 12, the modes' devices and ota1's present output stage, were not
run apart. On transistors the chopped circuit misses 74 dB at ss as well
(section 14.7). The pending list holds it as transistor_sndr.

14.5 A circuit fault that the model catches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed: every planted circuit fault failed a transistor row only,
since the pair-area fault was aimed at the noise row.

Fix: ``second_integrator_capacitor_tenth`` draws C2 a tenth of its width, a
slipped decimal point. The second integrator's gain rises tenfold, and the
model, which takes C2 from the DAC step deck and ota2's output range from
the amp2 deck at the corner, reads 57.2 and 58.1 dB at ss, -40 and 85 C
against the 74 dB sndr row, with x2 clamped in 9409 and 10844 of 65536
periods. ota2's Miller capacitor was tried first, at three, ten, twenty and a
hundred times its size; with ota2's gain-bandwidth at a tenth of its value
the model still read 74.75 and 76.3 dB at ss, -40 and 85 C, so such a slip
passes the row. The noise entry
``ota1_pair_minimum_area`` stays.

14.6 Chopped DC error over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What was seen: ``make offset-drift`` on commit a7bab32 gave the chopped
error a sigma of 0.066 %FS at 85 C against 0.035 %FS at 27 C over 16
samples, with a sign that followed the sample (section 13.6).

Each hypothesis had a run of its own:

- The second stage's offset over a first-stage gain that falls when hot:
  the mean of the two static chopper phases, amp1_offset over 16 samples
  at tt on commit a39a94c, has a sigma of 21.1, 20.2 and 23.2 uV at -40,
  27 and 85 C, about 0.002 %FS. Refuted.
- The R1 to Rd1 ratio's gain error at quarter scale: the two resistors are
  the same material at the same temperature, so their ratio does not move
  with it, and sample 1 of a39a94c read -0.072 %FS unchopped at 27 C and
  -0.071 at 85 C. It cannot make the error grow when hot. Refuted.
- Junction leakage at the virtual grounds and the switches' charge: the
  chop_residual bench (``runs/chop_residual.toml``) holds integrator1 with
  its chopper, the chop divider and the DAC driver, drives the DAC with the
  loop's 16-period quarter-scale pattern, and servoes the input so that x1
  holds; the mean of x1 over whole chop periods is the first integrator's
  DC error. Over 16 samples on commit a39a94c it read the same figure at 27
  and 85 C in every sample, within 0.004 %FS (sigma about 0.035 %FS). No
  part of integrator1 grows when hot. Refuted.
- A chopped offset turned into a DC error by the loop itself: the model,
  with a +-2 mV offset swapped at fs/16, gave the same mean as without it.
  Refuted for the ideal loop.
- The measurement window: in 1.3 ms runs of samples 1 and 2 at 85 C
  (commit 67eba8b, ``signoff sim signoff/duiquant.toml modulator --corner
  tt --at temp=85 --samples 2`` with the run lengthened in a copy), the
  sinc3 mean of successive 384-period windows moved from -0.007 to +0.020
  and from +0.028 to +0.011 %FS, so one window's reading carries a part
  that depends on where the loop's pattern stands.

On the present circuits (commit 8fc8c52) two more runs decided it.
``signoff sim signoff/duiquant.toml modulator --corner tt --at
temp=-40,27,85 --at chop_on=1 --at input_fs=0.25,0 --samples 8`` (the
offset-drift target narrowed) gave the signed chopped errors below, in
%FS. Three runs at -40 C and quarter scale were refused by the bench's
wake-up rule (pending list, wake_settled_band); their sinc3 means, read
from their tables by hand, are given in brackets.

=====  ====  ========  ========  ========  ========  ========  ========  ========  ========
Input  Temp  1         2         3         4         5         6         7         8
=====  ====  ========  ========  ========  ========  ========  ========  ========  ========
0      -40   -0.035    +0.041    +0.052    +0.041    -0.030    +0.073    +0.014    +0.034
0      27    +0.051    +0.032    -0.085    -0.089    +0.070    -0.016    -0.089    +0.051
0      85    -0.058    +0.049    -0.049    -0.112    +0.049    -0.027    -0.045    -0.110
0.25   -40   -0.014    (-0.014)  (-0.113)  (+0.062)  -0.001    +0.073    -0.009    +0.030
0.25   27    +0.091    -0.048    +0.033    +0.092    -0.060    -0.028    -0.056    -0.064
0.25   85    -0.006    +0.026    -0.014    -0.003    +0.044    +0.091    -0.087    +0.005
=====  ====  ========  ========  ========  ========  ========  ========  ========  ========

At quarter scale the sigma is 0.058, 0.067 and 0.051 %FS at -40, 27 and
85 C, and at zero input 0.038, 0.069 and 0.061 %FS: with the present ota1
the spread no longer grows when hot, but it is larger at 27 C than the
0.035 %FS of a7bab32. A sample's figure does not follow it from one
temperature to the next (correlation -0.12 to +0.41 at quarter scale),
nor from zero input to quarter scale at the same temperature (-0.32 to
+0.36), so it is not a property of the die. The same bench, with PD
released 0.5 us later (``--at pd_release=15.5e-6 --samples 2`` on the same
commit), read +0.052 instead of -0.055 %FS for the nominal circuit, +0.122
instead of +0.091 for sample 1 and +0.012 instead of -0.048 for sample 2,
the same dies at the same temperature. The nominal circuit at tt and 27 C
run for 1.3 ms (``signoff sim signoff/duiquant.toml modulator --corner tt
--samples 0`` with the run lengthened in a copy, commit 67eba8b) read
-0.053 %FS in its first 384-period window, where CI reads -0.055, then
successive windows every 64 periods moved to -0.078 and back up to +0.013
%FS, and the whole 1270-bit record, with the change of x1 and x2 taken out
by a fit, gives -0.036 %FS.

The chop_residual bench over 16 samples at tt on commit 8fc8c52 reads a
mean of -0.039 and a sigma of 0.036 %FS, as on a39a94c, and holding x1 at
the loop's -0.19 V instead of 0 V moves every sample by +0.009 %FS (sigma
0.002 over 14 samples), so ota1's DC output adds a small fixed part and
no spread.

Cause: one 384-period sinc3 window of the whole loop at a quarter-scale
input carries a part that depends on the state of the loop, up to about
0.1 %FS, beside the first integrator's chopped residual of about 0.036 %FS
a sigma. The input sits 0.0002 of full scale from the rational 1/4, and
the loop's pattern drifts slowly against it, so the window's reading
depends on where the run stands. The 85 C figure of a7bab32 was such a
draw, not a mechanism of the circuit that grows when hot, and nothing of
the design was mended for it.

Not mended: the reading itself. A window several times longer, or an
estimate that takes the change of the integrators' state into account,
would separate the circuit's DC error from the loop's state, but needs
run time that CI does not have; the pending list holds it as
dc_mean_window. The offset and gain error that the datasheet gives apart
are therefore each within about 0.1 %FS of the circuit's own.

14.7 A withdrawn unchopped pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed: a short pair of sine runs at tt on the circuits of 8fc8c52,
chopped and unchopped, cut to 2048 bits and read by a least-squares fit,
was taken to show the loop worse unchopped than chopped, and the pending
list, the README, the datasheet and section 14.4 concluded that chopping
was not the cause of the transistor SNDR loss. A later pair of the whole
circuit on the same circuits, with CHOP held high and held low from the
start, read the unchopped loop better than the chopped one, and a chopped
run at ss read short of 74 dB. Those runs were made outside the project's
benches and not repeated here, so their figures are not given.

Cause: not found. ``benches/modulator_sine.sp`` has no ``chop_on``
parameter and holds its CHOP source high, so ``--at chop_on=1,0`` alone
switches nothing in that deck, and what the shortened copy changed to run
unchopped is not in the project's records.

Fix: the short pair's figures and its conclusion are withdrawn from the
four places, which now read as section 14.4 does. No circuit was changed
and no run was made for this note.
