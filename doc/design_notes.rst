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
