duiquant design review
======================

1. Findings
-----------

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it by hand
and with a behavioural loop. Each finding below was shown by a failing case,
and the plan was fixed before the circuits were drawn. No limit was eased.

The findings, their fixes and what covers each are listed below. A run named
as ``signoff sim BENCH`` was made with ``signoff sim signoff/duiquant.toml``
on the first-cut circuits of 2026-12-22, and a run named ``crossing/BENCH@X``
is the make target of that name, run on the circuits as mended after the
review of section 2, on the same day (design notes, sections 10 and 11).

===  ========  ================================  ===================================  ==========================================
No.  Severity  Failing case                      Fix                                  Covered by
===  ========  ================================  ===================================  ==========================================
F1   serious   C1 is open at DC, so the          Inputs at vcm, DAC ends at 0.6 V     amp1, amp2 and noise at every corner print
               amplifier benches have no         through the driver resistance, a     vg_offset_mv and fail above 10 mV.
               operating point. With the DAC     DC-only servo for the operating      ``signoff sim amp1 --corner tt --at
               held at one bit the virtual       point. Gain and GBW from v(out) /    dac_held=1`` was rejected at -40 and 85 C
               grounds sit 0.6 V apart, and a    v(vg) with the network as load,      (virtual grounds 512 mV apart).
               return ratio does not give the    phase margin from the return ratio
               gain rows.                        above 100 kHz, each CMFB loop
                                                 broken at its own port pair.
F2   serious   Both integrators clip at 1.62 V   C1 = 3.3 pF, C2 = 3.5 pF,            amp1 and amp2 print out_range_v at every
               with the passives 29 % low.       R2 = 0.77 MOhm, Rd2 = 1.2 MOhm.      corner (0.69 V a side at ss, 85 C, in
                                                                                      ``signoff sim amp1 --corner ss``). At
                                                                                      1.62 V with the passives low the range is
                                                                                      0.72 V (amp1) and 0.74 V (amp2) in
                                                                                      ``crossing/amp1@ss_low_cold`` and
                                                                                      ``crossing/amp2@ss_low_cold``, against
                                                                                      swings of 0.54 and 0.51 V. The model
                                                                                      clamps each state at that range, and
                                                                                      ``make crossing/model@ss_low_cold`` at
                                                                                      -6 dBFS swings x1 and x2 by 0.53 and
                                                                                      0.46 V, never clamped, 83.5 dB SNDR
                                                                                      (design notes, section 11).
F3   serious   The noise allowance was set at    Budget at ss and 85 C, ota1 aims     The noise row at 85 C at every corner
               the nominal resistor, but the     at 5 uV at its input, pair of        (23.4 uVrms at ss). Contributor table in
               row runs at ss and 85 C.          192 um2 a side, long loads.          the design notes, section 3. With ff
                                                                                      transistors and high resistors at 85 C
                                                                                      24.11 uVrms in
                                                                                      ``crossing/noise@ff_high_hot``.
F4   minor     Tail headroom of the input pair   Pair in its own n-well tied to the   amp1 prints tail_headroom_mv (137 mV at ss,
               is tight at 1.62 V, slow and      tail, weak-inversion tail.           -40 C, in ``signoff sim amp1 --corner
               cold.                                                                  ss``), and 111.7 mV with the passives low
                                                                                      in ``crossing/amp1@ss_low_cold``.
F5   minor     The quantizer benches could run   quant_delay and quant_offset drive   Both print vcm_v at every corner (0.81 V
               at vcm = 0.9 V while the          the comparator at VDD/2 of the       at ss).
               comparator sits at VDD/2.         corner.
F6   minor     A decision after the delayed      Benches start from a supply ramp,    ``signoff sim quant_delay --corner tt,ss
               edge is lost, and a symmetric     the model applies the latch's        --at oneoff_uv=0,10``: Q and QB were
               schematic can hang at mid-rail.   zero-input behaviour.                complementary before CLK fell on every
                                                                                      edge, on the schematic and again on the
                                                                                      extracted core. The model bench reads
                                                                                      the latch's zero-input outcome at each
                                                                                      corner and applies it to any decision
                                                                                      that its delay fit puts after the
                                                                                      delayed edge (design notes, section
                                                                                      11.1).
F7   minor     The DAC resistor delay was        The plan says 42 fF and 8 ns, the    The dac_step deck of the model bench
               overstated as 30 ns.              model takes it from a step run.      steps the DAC into integrator1's and
                                                                                      integrator2's resistors: 9.70 ns at ss,
                                                                                      -40 C and 10.36 ns at ss, 85 C in
                                                                                      ``make model-sndr``, which the model
                                                                                      adds to the latch and driver delay
                                                                                      (design notes, section 11.1).
F8   minor     Smaller corrections: gain of      Plan corrected. The bitstream mean   modulator bench, sinc3 mean of 382 taps
               the first integrator, plain       is a sinc3-weighted average.         over a 384-period window, runs of 3 to
               average error, spread cost,                                            8 minutes at typical.
               run time.
===  ========  ================================  ===================================  ==========================================

2. Review of the first cut
--------------------------

The first cut was read as a design review: its netlists, benches, notes and
CI run, with a few whole-circuit runs beside CI. The findings and what covers
each are listed below. No limit was eased.

===  ========  ================================  ===================================  ==========================================
No.  Severity  Failing case                      Fix                                  Covered by
===  ========  ================================  ===================================  ==========================================
R1   serious   A 4.2 ms sine at tt, default      Modulator numerics chosen from       The modulator bench prints late_edges
               tolerances: 44 dB SNDR, 7 DOUT    recorded runs: trapezoidal, reltol   (an error when any) and
               edges of 2620 late by 505 ns      1e-4, trtol 1, 20 ns maximum step,   loop_edge_spread_ps at every corner and
               after the latch flipped back at   in one include for both modulator    sample in CI (no late edge, 3.7 to
               precharge, DOUT wandering over    decks. The latch holds (40 mV dip    28.3 ps in the CI run of commit
               2.1 ns.                           at precharge), so it is unchanged.   8716143). ``make modulator-sine`` at tt:
                                                                                      83.4 dB SNDR over 8192 bits, no late
                                                                                      edge, 6.1 ps. Settings tried in the
                                                                                      design notes, section 7.
R2   minor     ``signoff sim amp1 --corner tt    The range was right and its          The same command reads 0.774 to 0.794 V
               --samples 8`` read out_range_v    reading wrong: a sweep point taken   (design notes, section 2.5).
               = 0.27 V in sample 6.             from a transient operating point.
                                                 The 20 dB points are now read
                                                 against the AC gain, and a sweep
                                                 whose virtual grounds move is
                                                 refused.
R3   minor     amp1's DC gain had 1.4 dB of      Wider first-stage loads, out of      amp1 and amp2 at every corner in CI and
               margin at ff and 85 C, and no     triode at ff and 85 C, and a         at the crossings: at least 67.6 dB and
               crossing was run.                 1.3 pF Miller capacitor. No power    4.77 MHz (design notes, sections 8
                                                 cost, 0.04 uV more noise.            and 10).
R4   minor     The DC offset budget was not      Budget from 16 samples of amp1, the  Design notes, section 9: 0.233 %FS a
               written down.                     resistor mismatch and the modulator  sigma, 0.70 %FS at three sigma, and the
                                                 samples.                             four CI samples.
===  ========  ================================  ===================================  ==========================================
