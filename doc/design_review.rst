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

3. Review of the signed-off design
----------------------------------

The design as signed off was read again as a design review: its netlists,
the drawn quantizer and its extracted netlist, the model and the spectral
code, with a few runs beside CI. The findings and what covers each are
listed below. No limit was eased.

===  ========  ================================  ===================================  ==========================================
No.  Severity  Failing case                      Fix                                  Covered by
===  ========  ================================  ===================================  ==========================================
R5   serious   A sine with a -85 dBc spur 3      Each lobe's floor is the median of   ``tests/test_spectrum.py``: spurs 3 and 4
               to 4 bins beside the signal lobe  its 32 nearest noise bins, and       bins beside the signal lobe, beside an
               (true SNDR 84.86 dB) read 82.5    harmonics keep their sign, so a      empty harmonic lobe and beside a -80 dBc
               to 83.3 dB, because each lobe's   spur beside a lobe is counted once.  third harmonic, and a -60 dBFS tone with a
               floor was the mean of its 8                                            spur past its lobe, each within 0.3 dB of
               nearest noise bins and the                                             the true SNDR over eight seeds (84.84
               distortion was clipped at zero.                                        to 84.89 dB for the case of the review).
               The ideal loop at -60 dBFS read                                        The ideal loop at -60 dBFS reads 31.63 dB
               29.96 dB.                                                              (design notes, section 7.3).
R6   serious   dr_db, the mean of SNDR less the  dr_db is full scale over the level   ``tests/test_model.py``: a sweep with a
               level from -70 to -30 dBFS, read  at which SNDR reaches 0 dB,          known crossing, one that never reaches
               1 to 2.8 dB above the sweep's     interpolated between the two sweep   0 dB and seven garbled sweeps, which must
               own 0 dB crossing, because the    points around it. The model's sweep  fail. The model bench at every corner in
               floor of a one-bit loop falls as  runs down to -100 dBFS.              CI. ``make model-sndr`` on commit 2ceea91
               the level rises.                                                       reads 85.57 and 85.36 dB at ss, -40 and
                                                                                      85 C (design notes, section 11.2).
R7   serious   The schematic wrote each          Each 1 um finger of the pair and of  quant_offset over 32 samples at tt, two
               comparator input device as one    the tail is its own device, as       draws: 8.32 mV sigma extracted and 6.08 mV
               w=4 nf=4 device. The kit's        drawn, and so is every narrow        on the schematic, against about 8.1 and
               mismatch model takes its          finger of a matched device in ota1   7.7 mV expected from 200 seeds (design
               narrow-width factor from the      and ota2.                            notes, section 6). LVS matches 63 devices
               instance's total width, so the                                         and 7 ports.
               schematic read 3.61 mV offset
               sigma against 6.03 mV extracted
               over 16 samples.
R8   serious   The quantizer's input tracks are  Swap inp and inn at the axis, a vdd  Open. Covered when the quantizer is
               uneven: inn carries 1175 aF to    neighbour on both, the clock riser   redrawn with the other blocks.
               vdd against 429 aF on inp, and    off the inp stub, and the pair in
               clk_buf couples 78 aF into inp    two rows with a dummy at each end.
               against 19 aF into inn. The
               one-row pair puts inp alone
               beside the dummies.
R9   minor     ota1's output stage drew 3.9      The first-stage loop of ota1 holds   ``make power`` on commit 2ceea91: ota1's
               to 4.1 uA a side in the loop,     the summed output current.           output stage draws 7.25 uA in the loop
               against its comments' 1 uA a      integrator1 has cw_cmfb1 and         (design notes, section 12). The datasheet,
               finger. integrator1 lacked the    cw_cmfb2. R2 and Rd2 are nine and    sections 3 and 4, the overdrive plot and
               cw_cmfb1 and cw_cmfb2 wire        fourteen segments of one 171 um      the README.
               loads. R2 and Rd2 used different  unit. The datasheet gives the VREF
               segments. The datasheet gave      current and the bench source
               neither the VREF current nor the  impedances, and the overdrive plot
               source impedances, and its        draws every corner. The README says
               overdrive plot hid ss and         how to run signoff by hand.
               omitted ff. signoff typed by
               hand stopped with "No module
               named 'scipy'".
===  ========  ================================  ===================================  ==========================================

4. Review of the plan beyond the specification
----------------------------------------------

The plan's later sections (power, modes, drawn blocks, decimator and the
third-order loop) were reviewed by reading, with a few short runs of the
kit's models and of the model. D1, D2, D4 and D6 are closed by the modes
(design notes, section 13); D2 was reopened by R12 and closed again by the
settled power-down of section 14.2 of the design notes. D3 stays open until
the decimator is built.

===  ========  ================================  ===================================  ==========================================
No.  Severity  Failing case                      Fix                                  Covered by
===  ========  ================================  ===================================  ==========================================
D1   serious   In power-down the bias start-up   PD holds the start node low through  The pd_current and pd_current_blocks rows
               fires, because nbias is low, and  its own NMOS and opens the pull-up   at every corner at both ends of the
               the bias cell draws 14.2 uA.      stack and the VCMO divider.          temperature range, read settled from the
                                                                                      powerdown bench, in CI. The planted fault
                                                                                      startup_armed_in_power_down reads 23.1 uA
                                                                                      (CI run of commit 8fc8c52).
D2   serious   In power-down the latch holds     Separate PMOS and NMOS gate drives   Reopened by R12, since the pins still
               its bit, so VREF pushes 125 nA    in each DAC inverter, both off in    carried about 120 nA through ota1's
               into INN and INP sources 375 nA   power-down, so DP and DN float.      output stage. Closed on the
               into the grounded side.                                                pd_pin_current row at every corner, -40
                                                                                      and 85 C, in the CI run of commit
                                                                                      8fc8c52: 23.3 nA worst (design notes,
                                                                                      section 14.2).
D3   serious   A half-band cannot correct the    A plain half-band, then a three-tap  Open. Covered by the decimator's bench,
               CIC's droop: lifting 4 kHz by     corrector at 16 kS/s, and a          when the decimator is built.
               0.67 dB forces H(12 kHz) to       fourth-order CIC for the
               -21.9 dB, and a -6 dBFS tone at   third-order loop.
               12.5 kHz aliases to -37 dBFS.
D4   serious   The mode rows as first planned    Every whole-circuit run starts in    The modulator bench: wake comes from its
               add 66 to 242 CPU-minutes to CI.  power-down, so the mode rows come    corner runs and dc_mean_chopped from its
                                                 from runs CI makes now, and the      four samples; power-down is read settled
                                                 long mismatch runs are a make        from the short powerdown bench since R12.
                                                 target.                              The CI run of commit a7bab32 took 21 min
                                                                                      55 s (design notes, section 13.7).
D5   serious   The output-stage excess is not    The budget takes every current from  The power_split bench (``make power``)
               the replica's VDS: ota1's stage   a whole-circuit transient. ota1's    reads each block's current from the
               draws 3.3 uA a side at its        first-stage loop now holds the       running loop: 42.43 uW at tt on
               operating point and about 4 uA    summed current of its output         commit 2ceea91 against 64.74 uW before
               in the running loop, because the  devices, so a swing no longer        (design notes, section 12).
               CMFB holds the mean gate voltage  raises it.
               of two near-exponential devices.
D6   minor     ota2's CMFB2 sense resistors      ota2's sense resistors are 2.4 MOhm  amp2 at every corner in CI and at the
               must double with R2 and Rd2. A    a side. The chop divider is reset    crossings: at least 70.0 degrees of
               PD pin tied low through the       while PD or the bias start node is   common-mode margin (design notes,
               supply ramp would leave the chop  high.                                section 8). The chop_divider bench, whose
               divider without a reset.                                               start pulse follows a ramp with PD low,
                                                                                      and the chop_period row in CI.
D9   serious   A sinc3 window puts 0.07 % of     Wake-up ends at the first period     The wake row at every corner in CI, with
               its weight on its first 20        after which every period holds its   the sinc3 reading printed beside it
               periods, so a wake-up read from   supply current within 2 % and both   (19.9 against 0.42 us at tt, design
               windows near the settled mean     integrators inside their settled     notes, section 13.5). The bench fails if
               misses the loop's settling.       range. The DC window starts after.   the DC window starts before wake-up ends.
===  ========  ================================  ===================================  ==========================================

5. Review of the two modes
--------------------------

The modes as landed were read again as a design review on a fresh clone of
commit a39a94c: CI, the netlists, a power-down run held 300 us, and 16
mismatch samples of amp1 and amp2 at ss and -40 C. The findings and what
covers each are listed below. No limit was eased.

===  ========  ================================  ===================================  ==========================================
No.  Severity  Failing case                      Fix                                  Covered by
===  ========  ================================  ===================================  ==========================================
R10  serious   Again on the chopped ota1: at ss  The output sources are a fixed       Rows amp1_gain_mismatch and
               and -40 C, 16 samples of amp1     mirror of the bias current, and one  amp1_pm_mismatch in the CI run of commit
               gave the output stage 0.22 to     common-mode loop trims part of the   8fc8c52: 70.82 to 73.36 dB and 74.9 to
               3.39 uA a side; sample 7 read     first-stage tail. Rows               89.0 degrees, output current 1.82 to 2.75
               55.1 dB and -78.9 degrees of      amp1_gain_mismatch and               uA a side (design notes, section 14.1).
               phase margin.                     amp1_pm_mismatch: 60 dB and 50
                                                 degrees in each of 16 samples at ss
                                                 and -40 C, on amp1's deck without
                                                 its output sweep.
R12  serious   Held 300 us in power-down at tt,  PD ties every amplifier's mirror     pd_current, pd_current_blocks and
               INP and INN carried 121 and 118   input, tail and output-source gates  pd_pin_current at every corner, -40 and 85
               nA through ota1's output NMOS,    to VDD and its n1 to ground. A deck  C, in the CI run of commit 8fc8c52: 0.534
               whose gate floated near 1 V. At   of the whole netlist holds PD 160    uA, 70.3 nA and 23.3 nA worst; 19.9 nA a
               ff and 85 C the settled circuit   us with the clock held, solves with  pin at tt and 27 C. The planted fault
               drew 1.11 uA, which CI read as    Sparse and reads two windows 50 us   ota1_output_gates_floating_in_power_down
               0.92 uA within 5 us of the ramp.  apart. New row pd_pin_current, the   reads 181.9 nA (design notes, section
                                                 larger magnitude of I(INP) and       14.2).
                                                 I(INN), at most 100 nA.
R13  serious   duiquant.store kept               The store is removed. The modulator  tests/test_modulator_bench.py; no file
               whole-circuit runs under          bench runs the whole circuit, and    reads build/store. The CI run of commit
               build/store by a hash of their    in nominal runs the block decks and  8fc8c52 holds seven whole-circuit runs,
               deck, handed them between the     the model's DC run, one ngspice at   with the agreement at 0.079 %FS worst
               modulator and model benches and   a time in its own process group;     (design notes, section 14.3).
               served them to later commands.    the model bench runs no whole
                                                 circuit.
R14  serious   Every planted circuit fault       Planted fault                        The fault run of the CI run of commit
               failed a transistor row only.     second_integrator_capacitor_tenth:   8fc8c52: the model reads 56.4 and 57.5 dB
                                                 C2 drawn a tenth of its width. The   at ss, -40 and 85 C (design notes, section
                                                 model takes C2 and ota2's output     14.5).
                                                 range from block decks at the
                                                 corner.
R15  minor     The chopped DC error had a sigma  One run per hypothesis, each in the  make offset-drift over 8 samples at -40,
               of 0.066 %FS at 85 C against      design notes, section 14.6. The      27 and 85 C, zero and quarter-scale input,
               0.035 at 27 C over 16 samples,    growth at 85 C is not the            on commit 8fc8c52; the chop_residual bench
               its cause not looked into; the    circuit's: with the present ota1     over 16 samples; signoff/pending
               pending list lacked the parts     the spread is alike at -40, 27 and   (dc_mean_window) (design notes, section
               still to be built.                85 C, and one die's reading moves    14.6).
                                                 by up to 0.11 %FS when PD falls 0.5
                                                 us later. The pending list names
                                                 the parts still to be built and the
                                                 single-window reading.
===  ========  ================================  ===================================  ==========================================

6. Review of the repair plan
----------------------------

The plan for the findings of section 5 was read against the netlists, the
benches and their code, with hand estimates and no circuit simulation. Its
findings were fixed in the plan before the work, and what covers each is
listed below.

===  ========  ================================  ===================================  ==========================================
No.  Severity  Failing case                      Fix                                  Covered by
===  ========  ================================  ===================================  ==========================================
D12  serious   In power-down x1's common mode    Power-down is held 160 us after the  The powerdown bench in the CI run of
               settles through about 6.3 MOhm a  ramp and read over 160 to 170 us,    commit 8fc8c52: drift under 6 nA of supply
               side into C1 and the Miller       with each figure's change since 110  current and 4.1 nA a pin at every corner
               capacitors, 21 to 26 us, so a 4   to 120 us printed as its drift.      (design notes, section 14.2).
               us window hides part of the
               current still to come.
D13  serious   Holding power-down in the         A short deck of the whole netlist    The powerdown bench: 18 to 27 s a run in
               whole-circuit runs, under KLU,    with Sparse and the clock held, at   the CI run of commit 8fc8c52. Under KLU
               would take CI past 30 minutes.    every corner at -40 and 85 C; the    the same deck stopped with "timestep too
                                                 whole-circuit runs keep their short  small".
                                                 power-down for wake-up.
D14  serious   Block decks and the model in      Block decks and the model's DC run   tests/test_modulator_bench.py. In the CI
               every whole-circuit run would     in nominal runs only, one ngspice    run of commit 8fc8c52 the block decks and
               add seven block chains, four of   at a time; the mismatch rows on      model ran after each nominal run in 247 to
               them in mismatch runs that        amp1's network without the output    301 s, and the 16 amp1_mismatch samples in
               compare different dies; 16 amp1   sweep.                               6 to 8 s each (design notes, section
               samples with the output sweep                                          14.3).
               cost 35 to 40 CPU-minutes.
D15  serious   The pin currents change sign, so  The figure is the larger magnitude   tests/test_powerdown.py
               the larger of the two could read  of the two, tested with unequal      (test_pin_figure_is_the_larger_magnitude).
               -38 nA and hide 82 nA.            values in both orders and both
                                                 signs.
D16  serious   An ngspice started in a session   Every ngspice stays in the bench's   tests/test_blocks.py
               of its own survives signoff's     process group, and SIGTERM stops a   (test_run_stays_in_the_bench_process_group).
               kill of the bench's process       running one on the way out.
               group.
===  ========  ================================  ===================================  ==========================================

7. Review of the transistor SNDR documents
------------------------------------------

===  ========  ================================  ===================================  ==========================================
No.  Severity  Failing case                      Fix                                  Covered by
===  ========  ================================  ===================================  ==========================================
R16  serious   The documents took a short        Pair withdrawn; cause not            Design notes, section 14.7; pending
               unchopped pair as showing that    separated, chopping not excluded.    list (transistor_sndr).
               chopping does not cause the
               transistor SNDR loss.
===  ========  ================================  ===================================  ==========================================
