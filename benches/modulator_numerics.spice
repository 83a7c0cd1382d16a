*-----------------------------------------------------------------------
* modulator_numerics.spice  transient settings of the modulator benches
*-----------------------------------------------------------------------

* With the default reltol and trtol the step control stepped across the
* delayed clock's edges, so DOUT edges wandered by 2 ns and the latch
* flipped back at precharge. trtol=1 holds the edges to a few ps. reltol
* stays at 1e-4 because 3e-4 raised the in-band floor of a sine by 4 dB.
* The quiet half-periods need no step below 20 ns.
.option method=trap reltol=1e-4 trtol=1
.csparam max_step = 20n

* KLU solves the same matrices about a fifth faster than the default
* sparse solver. These decks run no .noise, which KLU would break.
.option klu
