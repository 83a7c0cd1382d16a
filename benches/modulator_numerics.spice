*-----------------------------------------------------------------------
* modulator_numerics.spice  transient settings of the modulator benches
*-----------------------------------------------------------------------

* With the default reltol and trtol the step control stepped across the
* delayed clock's edges, so DOUT edges wandered by 2 ns and the latch
* flipped back at precharge. trtol=1 with reltol=3e-4 holds them to under
* 10 ps. The quiet half-periods need no step below 20 ns.
.option method=trap reltol=3e-4 trtol=1
.csparam max_step = 20n
