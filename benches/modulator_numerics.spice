*-----------------------------------------------------------------------
* modulator_numerics.spice  transient settings of the modulator benches
*-----------------------------------------------------------------------

.option method=trap reltol=1e-4 trtol=1
.csparam max_step = 5n
